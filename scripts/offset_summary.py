#!/usr/bin/env python3
import math
import os
import re
import sys

USAGE = "usage: offset_summary.py FOLDER (the offset bench's runs, CORNER_sample_N/run.log)"

SLOPE_MAX = 0.12
CHARGE_MAX_AC = 14

# failing values printed by the benches (1e6 and up, also for a flip-point
# search that reached its bound)
SENTINEL = 1e5


class SummaryError(Exception):
    pass


def figure(text, name, log):
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
    if not found:
        return None
    try:
        value = float(found[-1])
    except ValueError:
        raise SummaryError(f"{log}: {name} = {found[-1]} is not a number")
    if not math.isfinite(value) or abs(value) >= SENTINEL:
        raise SummaryError(f"{log}: {name} = {found[-1]}, a failing value")
    return value


def read_sample(log):
    if not os.path.isfile(log):
        raise SummaryError(f"{log} is missing")
    with open(log, errors="replace") as stream:
        text = stream.read()
    offset, d = figure(text, "offset_mv", log), figure(text, "d_mv", log)
    if offset is None or d is None:
        raise SummaryError(f"{log} has no offset_mv or d_mv")
    ca = figure(text, "ca_ff", log)
    if ca is None or ca <= 0:
        raise SummaryError(f"{log} has no positive ca_ff")
    # a garbled memory figure fails the sample too
    figure(text, "memory_mv", log)
    return d, offset, ca


def read_runs(root):
    if not os.path.isdir(root):
        raise SummaryError(f"{root} is not a folder")
    corners = {}
    for run in sorted(os.listdir(root)):
        match = re.fullmatch(r"(.+)_sample_(\d+)", run)
        if not match or not os.path.isdir(os.path.join(root, run)):
            continue
        sample = read_sample(os.path.join(root, run, "run.log"))
        corners.setdefault(match.group(1), []).append(sample)
    if not corners:
        raise SummaryError(f"no sample runs (CORNER_sample_N) under {root}")
    return corners


def read_samples(root):
    return {corner: [(d, offset) for d, offset, _ in runs]
            for corner, runs in read_runs(root).items()}


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((x - mean) ** 2 for x in values) / (len(values) - 1))


def regress(pairs):
    n = len(pairs)
    if n < 3:
        raise SummaryError(f"{n} samples: a regression needs 3 or more")
    ds = [d for d, _ in pairs]
    offsets = [r for _, r in pairs]
    d_mean, r_mean = sum(ds) / n, sum(offsets) / n
    sxx = sum((d - d_mean) ** 2 for d in ds)
    if sxx == 0:
        raise SummaryError("every sample has the same d, so mismatch did not act")
    slope = sum((d - d_mean) * (r - r_mean) for d, r in pairs) / sxx
    left = [r - r_mean - slope * (d - d_mean) for d, r in pairs]
    return {
        "samples": n,
        "sigma_d_mv": sigma(ds),
        "sigma_offset_mv": sigma(offsets),
        "slope": slope,
        "uncorrelated_mv": math.sqrt(sum(x * x for x in left) / (n - 2)),
        "mean_offset_mv": r_mean,
    }


def summarize(root):
    rows = {}
    for corner, runs in read_runs(root).items():
        try:
            rows[corner] = regress([(d, offset) for d, offset, _ in runs])
        except SummaryError as error:
            raise SummaryError(f"{corner}: {error}")
        row = rows[corner]
        row["ca_ff"] = sum(ca for _, _, ca in runs) / len(runs)

        # the part not following d is switch charge over C_A; mV times fF is aC
        row["charge_ac"] = row["uncorrelated_mv"] * row["ca_ff"]
        row["slope_ok"] = abs(row["slope"]) <= SLOPE_MAX
        row["charge_ok"] = row["charge_ac"] <= CHARGE_MAX_AC
    return rows


def report(rows):
    lines = ["corner samples sigma_d_mv sigma_offset_mv slope uncorrelated_mv "
             "ca_ff charge_ac mean_offset_mv slope_ok charge_ok"]
    for corner, row in sorted(rows.items()):
        lines.append(
            f"{corner} {row['samples']} {row['sigma_d_mv']:.3f} "
            f"{row['sigma_offset_mv']:.3f} {row['slope']:.4f} "
            f"{row['uncorrelated_mv']:.3f} {row['ca_ff']:.2f} {row['charge_ac']:.1f} "
            f"{row['mean_offset_mv']:.3f} "
            f"{'pass' if row['slope_ok'] else 'fail'} "
            f"{'pass' if row['charge_ok'] else 'fail'}")

    slope_worst = max(rows, key=lambda c: abs(rows[c]["slope"]))
    charge_worst = max(rows, key=lambda c: rows[c]["charge_ac"])
    lines.append(f"worst slope {rows[slope_worst]['slope']:.4f} at {slope_worst} "
                 f"(budget {SLOPE_MAX:g} in magnitude), worst charge "
                 f"{rows[charge_worst]['charge_ac']:.1f} aC at {charge_worst} "
                 f"(budget {CHARGE_MAX_AC:g} aC)")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        sys.exit(USAGE)
    try:
        rows = summarize(argv[1])
    except SummaryError as error:
        sys.exit(f"offset_summary: {error}")
    print(report(rows))


if __name__ == "__main__":
    main(sys.argv)
