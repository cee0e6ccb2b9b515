#!/usr/bin/env python3
import argparse
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOG = os.path.join(ROOT, "doc", "design-log.md")
OUT = os.path.join(ROOT, "doc", "latch_design_space.png")

# columns of the design-space table that the plot reads
COLUMNS = {
    "candidate": "candidate",
    "current": "I_eq ss / tt (uA)",
    "tres": "tres ss (ns)",
    "noise": "noise tt / ss / ff (mV)",
    "offset": "offset ff (mV)",
    "power": "power tt (uW)",
}
NOT_RUN = "not run"

TRES_MAX_NS = 4.0
NOISE_MIN_MV = 0.6
OFFSET_MAX_MV = 1.2
CURRENT_SS_MIN_UA = 10.0


class StudyError(Exception):
    pass


def cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def numbers(text, count, where):
    if text == NOT_RUN:
        return [math.nan] * count
    parts = [part.strip() for part in text.split("/")]
    if len(parts) != count:
        raise StudyError(f"{where}: '{text}' does not hold {count} values")
    try:
        values = [float(part) for part in parts]
    except ValueError:
        raise StudyError(f"{where}: '{text}' is not a number")
    if not all(math.isfinite(value) for value in values):
        raise StudyError(f"{where}: '{text}' is not finite")
    return values


def read_table(text):
    lines = [line.strip() for line in text.splitlines()]
    start = next((i for i, line in enumerate(lines)
                  if line.startswith("|") and cells(line)[0] == COLUMNS["candidate"]), None)
    if start is None:
        raise StudyError("no design-space table (a header that starts with '| candidate |')")
    header = cells(lines[start])
    index = {}
    for key, name in COLUMNS.items():
        if name not in header:
            raise StudyError(f"the design-space table has no column '{name}'")
        index[key] = header.index(name)

    rows = []
    for number, line in enumerate(lines[start + 2:], start + 3):
        if not line.startswith("|"):
            break
        fields = cells(line)
        if len(fields) != len(header):
            raise StudyError(f"line {number}: {len(fields)} cells, not {len(header)}")
        where = f"line {number}"
        current_ss, current_tt = numbers(fields[index["current"]], 2, where)
        noise = numbers(fields[index["noise"]], 3, where)
        rows.append({
            "candidate": fields[index["candidate"]],
            "current_ss": current_ss,
            "current_tt": current_tt,
            "tres": numbers(fields[index["tres"]], 1, where)[0],
            "noise_min": min(noise),
            "offset": numbers(fields[index["offset"]], 1, where)[0],
            "power": numbers(fields[index["power"]], 1, where)[0],
        })
    if not rows:
        raise StudyError("the design-space table has no rows")
    return rows


def plot(rows, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (left, right) = plt.subplots(1, 2, figsize=(9, 3.8))

    for row in rows:
        if not math.isnan(row["current_tt"]) and not math.isnan(row["tres"]):
            left.plot(row["current_tt"], row["tres"], "o", color="tab:blue")
            left.annotate(f"{row['candidate']} ({row['current_ss']:g} uA at ss)",
                          (row["current_tt"], row["tres"]), fontsize=7,
                          xytext=(4, 3), textcoords="offset points")
    left.axhline(TRES_MAX_NS, color="tab:red", linestyle="--", linewidth=1)
    left.set_xlabel("latch current in equalization at tt (uA)")
    left.set_ylabel("tres at ss, 1.5 V, -40 C (ns)")
    left.set_title("speed against current", fontsize=9)

    for row in rows:
        if not math.isnan(row["noise_min"]) and not math.isnan(row["offset"]):
            right.plot(row["noise_min"], row["offset"], "s", color="tab:green")
            right.annotate(row["candidate"], (row["noise_min"], row["offset"]), fontsize=7,
                           xytext=(4, 3), textcoords="offset points")
    right.axvline(NOISE_MIN_MV, color="tab:red", linestyle="--", linewidth=1)
    right.axhline(OFFSET_MAX_MV, color="tab:red", linestyle="--", linewidth=1)
    right.set_xlabel("noise at -40 C, lowest corner (mV rms)")
    right.set_ylabel("offset sigma at ff (mV)")
    right.set_title("noise against offset", fontsize=9)

    for axis in (left, right):
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--log", default=LOG)
    parser.add_argument("--out", default=OUT)
    args = parser.parse_args(argv)
    try:
        with open(args.log) as stream:
            rows = read_table(stream.read())
    except (OSError, StudyError) as error:
        print(f"plot_study: {error}", file=sys.stderr)
        return 1
    plot(rows, args.out)
    print(f"wrote {os.path.relpath(args.out)} from {len(rows)} candidates")
    return 0


if __name__ == "__main__":
    sys.exit(main())
