#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import sys
import tomllib

import offset_summary
from offset_summary import SummaryError, figure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = os.path.join(ROOT, "build", "signoff", "hual", "spec")
CONFIG = os.path.join(ROOT, "signoff", "hual.toml")
OUT = os.path.join(ROOT, "doc")

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
WAVEFORM = "regeneration.txt"
WAVEFORM_COLUMNS = ["time", "dab", "v(ph2)", "v(ph2d)", "v(vddp)"]

# the bench's growth threshold, and how far the waveform's own crossings may
# sit from the bench's measures before the file is taken for another run's
GROW_V = 0.03
CROSSING_TOLERANCE_S = 5e-12

# the run ends 8.3 ns after the 5th cycle's PH2 edge, so that window is shorter
WINDOW_BEFORE_S = 1e-9
WINDOW_AFTER_S = 10e-9

# decision of the 3rd cycle against the 5th, as the tres bench names them
DECISIONS = (
    {"cycle": 3, "edge": "tp3", "grow": "tg3", "full": "td3", "tres": "tres_up_ns"},
    {"cycle": 5, "edge": "tp5", "grow": "tg5", "full": "td5", "tres": "tres_dn_ns"},
)


def show(path):
    return os.path.relpath(path)


# values.csv and table.md

def read_values(spec):
    if not os.path.isdir(spec):
        raise SummaryError(f"{spec} is not a folder")
    path = os.path.join(spec, "values.csv")
    if not os.path.isfile(path):
        raise SummaryError(f"{path} is missing")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise SummaryError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise SummaryError(f"{path} line {number}: {len(line)} fields, not {len(VALUES_HEADER)}")
        name, where, text, unit, _ = line
        try:
            value = float(text)
        except ValueError:
            raise SummaryError(f"{path} line {number}: {name} = {text!r} is not a number")
        if not math.isfinite(value):
            raise SummaryError(f"{path} line {number}: {name} = {text}")
        rows.append({"row": name, "where": where, "value": value, "unit": unit})
    return rows


def rows_named(rows, name, unit):
    found = [row for row in rows if row["row"] == name]
    if not found:
        raise SummaryError(f"values.csv has no row {name}")
    for row in found:
        if row["unit"] != unit:
            raise SummaryError(f"values.csv: {name} at {row['where']} is in {row['unit']!r}, not {unit}")
    return found


def offset_sigmas(rows, name="offset_sigma"):
    sigmas = {}
    for row in rows_named(rows, name, "mV"):
        match = re.fullmatch(r"(\S+), sigma of (\d+) samples", row["where"])
        if not match:
            raise SummaryError(f"values.csv: {name} at {row['where']!r}, not 'CORNER, sigma of N samples'")
        corner = match.group(1)
        if corner in sigmas:
            raise SummaryError(f"values.csv: {name} twice at {corner}")
        sigmas[corner] = {"sigma_mv": row["value"], "samples": int(match.group(2))}
    return sigmas


def spec_rows(config, seen=()):
    if not os.path.isfile(config):
        raise SummaryError(f"{config} is missing")
    with open(config, "rb") as stream:
        try:
            data = tomllib.load(stream)
        except tomllib.TOMLDecodeError as error:
            raise SummaryError(f"{config}: {error}")
    rows = list(data.get("spec", []))
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        path = os.path.join(ROOT, path)
        if path not in seen:
            rows += spec_rows(path, (*seen, config))
    return rows


def spec_about(config, name):
    found = [row for row in spec_rows(config) if row.get("name") == name]
    if len(found) != 1 or "about" not in found[0]:
        raise SummaryError(f"{config}: {len(found)} rows named {name} with an about text")
    return found[0]["about"]


def table_cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip())[1:-1]
    return [cell.strip().replace("\\|", "|") for cell in cells]


def table_limit(spec, about):
    path = os.path.join(spec, "table.md")
    if not os.path.isfile(path):
        raise SummaryError(f"{path} is missing")
    with open(path) as stream:
        rows = [table_cells(line) for line in stream if line.startswith("|")]
    limits = [row[1] for row in rows if len(row) > 1 and row[0] == about]
    if len(limits) != 1:
        raise SummaryError(f"{path}: {len(limits)} rows '{about}'")
    match = re.search(r"at most (\S+)", limits[0])
    try:
        return float(match.group(1))
    except (AttributeError, ValueError):
        raise SummaryError(f"{path}: row '{about}' has the limit {limits[0]!r}, not 'at most X'")


# offset samples

def read_offset(root, sigmas):
    corners = offset_summary.read_samples(root)
    if set(corners) != set(sigmas):
        raise SummaryError(f"{root} has the corners {sorted(corners)}, values.csv {sorted(sigmas)}")
    for corner, row in sigmas.items():
        pairs = corners[corner]
        if len(pairs) != row["samples"]:
            raise SummaryError(f"{root}: {len(pairs)} samples at {corner}, values.csv says {row['samples']}")
        measured = offset_summary.sigma([offset for _, offset in pairs])
        if not math.isclose(measured, row["sigma_mv"], rel_tol=1e-6):
            raise SummaryError(f"{root}: sigma at {corner} is {measured:.6g} mV from the logs, "
                               f"{row['sigma_mv']:.6g} mV in values.csv")
    return corners


def fit(pairs):
    row = offset_summary.regress(pairs)
    d_mean = sum(d for d, _ in pairs) / len(pairs)
    return row["slope"], row["mean_offset_mv"] - row["slope"] * d_mean


def worst_corner(sigmas):
    return max(sigmas, key=lambda corner: sigmas[corner]["sigma_mv"])


# regeneration waveform

def read_waveform(path):
    if not os.path.isfile(path):
        raise SummaryError(f"{path} is missing")
    with open(path) as stream:
        header = stream.readline().split()
        missing = [name for name in WAVEFORM_COLUMNS if name not in header]
        if missing:
            raise SummaryError(f"{path}: no column {', '.join(missing)}")
        columns = [[] for _ in header]
        for number, line in enumerate(stream, 2):
            fields = line.split()
            if len(fields) != len(header):
                raise SummaryError(f"{path} line {number}: {len(fields)} fields, not {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise SummaryError(f"{path} line {number}: {line.strip()!r} is not all numbers")
            if not all(math.isfinite(value) for value in values):
                raise SummaryError(f"{path} line {number}: {line.strip()!r}")
            for column, value in zip(columns, values):
                column.append(value)
    waveform = dict(zip(header, columns))
    times = waveform["time"]
    if len(times) < 2:
        raise SummaryError(f"{path}: {len(times)} points")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise SummaryError(f"{path}: time runs backwards")
    return waveform


def rising_crossing(times, values, level, start):
    for i in range(1, len(times)):
        if times[i] < start or not values[i - 1] < level <= values[i]:
            continue
        t = times[i - 1] + (level - values[i - 1]) * (times[i] - times[i - 1]) / (values[i] - values[i - 1])
        if t >= start:
            return t
    return None


def log_figures(log, names):
    if not os.path.isfile(log):
        raise SummaryError(f"{log} is missing")
    with open(log, errors="replace") as stream:
        text = stream.read()
    figures = {}
    for name in names:
        figures[name] = figure(text, name, log)
        if figures[name] is None:
            raise SummaryError(f"{log} has no {name}")
    return figures


def run_corner(run):
    deck = os.path.join(run, "run.sp")
    if not os.path.isfile(deck):
        raise SummaryError(f"{deck} is missing")
    with open(deck) as stream:
        match = re.match(r"\* run at (\w+),", stream.readline())
    if not match:
        raise SummaryError(f"{deck}: the title line names no corner")
    return match.group(1)


def slower_decision(tres_up_ns, tres_dn_ns):
    return DECISIONS[1] if tres_dn_ns > tres_up_ns else DECISIONS[0]


def read_regeneration(run, row):
    corner = run_corner(run)
    if corner != row["where"]:
        raise SummaryError(f"{run} ran at {corner}, the tres_slow row is at {row['where']}")
    log = os.path.join(run, "run.log")
    names = ["tres_ns"] + [decision[key] for decision in DECISIONS for key in ("edge", "grow", "tres")]
    figures = log_figures(log, names)
    with open(log, errors="replace") as stream:
        text = stream.read()
    path = os.path.join(run, WAVEFORM)
    waveform = read_waveform(path)
    times, dab = waveform["time"], waveform["dab"]
    full_v = 0.9 * waveform["v(vddp)"][0]

    decisions = []
    for decision in DECISIONS:
        edge = figures[decision["edge"]]
        tres_ns = figures[decision["tres"]]
        # a decision that does not reach full level within the phase has no
        # crossing measure, and its time is the phase's end
        full = figure(text, decision["full"], log)
        checks = [(decision["grow"], GROW_V)]
        if full is None:
            seen = rising_crossing(times, dab, full_v, edge)
            if seen is not None and seen <= edge + tres_ns * 1e-9 + CROSSING_TOLERANCE_S:
                raise SummaryError(f"{path}: A-B reaches full level at {seen} s, but {log} has no "
                                   f"{decision['full']}")
        else:
            if not math.isclose(tres_ns, (full - edge) * 1e9, abs_tol=1e-3):
                raise SummaryError(f"{log}: {decision['tres']} = {tres_ns:g} is not {decision['full']} - {decision['edge']}")
            figures[decision["full"]] = full
            checks.append((decision["full"], full_v))
        for key, level in checks:
            seen = rising_crossing(times, dab, level, edge)
            if seen is None or abs(seen - figures[key]) > CROSSING_TOLERANCE_S:
                raise SummaryError(f"{path}: A-B crosses {level * 1e3:g} mV at {seen} s, "
                                   f"{log} has {key} = {figures[key]:g} s")
        inside = [i for i, t in enumerate(times) if edge - WINDOW_BEFORE_S <= t <= edge + WINDOW_AFTER_S]
        if len(inside) < 10:
            raise SummaryError(f"{path} does not cover the cycle {decision['cycle']} decision")
        decisions.append({
            "cycle": decision["cycle"],
            "tres_ns": tres_ns,
            "full": full is not None,
            "time_ns": [(times[i] - edge) * 1e9 for i in inside],
            "dab_mv": [dab[i] * 1e3 for i in inside],
            "ph2": [waveform["v(ph2)"][i] for i in inside],
            "ph2d": [waveform["v(ph2d)"][i] for i in inside],
        })

    slower = slower_decision(figures["tres_up_ns"], figures["tres_dn_ns"])
    if not math.isclose(figures["tres_ns"], figures[slower["tres"]], abs_tol=1e-4):
        raise SummaryError(f"{log}: tres_ns = {figures['tres_ns']:g}, not the slower decision's "
                           f"{figures[slower['tres']]:g}, so a decision failed")
    if not math.isclose(figures["tres_ns"], row["value"], rel_tol=1e-5):
        raise SummaryError(f"{log}: tres_ns = {figures['tres_ns']:g}, values.csv has {row['value']:g}")
    return {
        "corner": corner,
        "waveform": path,
        "points": len(times),
        "full_mv": full_v * 1e3,
        "tres_ns": figures["tres_ns"],
        "slower": slower["cycle"],
        "decisions": decisions,
    }


def collect(spec, tres_run=None, config=CONFIG):
    rows = read_values(spec)
    sigmas = offset_sigmas(rows)
    limit = table_limit(spec, spec_about(config, "offset_sigma"))
    offset_root = os.path.join(spec, "offset")
    corners = read_offset(offset_root, sigmas)

    tres_rows = rows_named(rows, "tres_slow", "ns")
    if len(tres_rows) != 1 or not re.fullmatch(r"\w+", tres_rows[0]["where"]):
        raise SummaryError(f"values.csv: tres_slow at {[row['where'] for row in tres_rows]}, not one corner")
    run = tres_run or os.path.join(spec, "tres", tres_rows[0]["where"])
    return {
        "offset_root": offset_root,
        "order": [corner for corner in sigmas],
        "corners": corners,
        "fits": {corner: fit(pairs) for corner, pairs in corners.items()},
        "sigmas": sigmas,
        "worst": worst_corner(sigmas),
        "limit_mv": limit,
        "regeneration": read_regeneration(run, tres_rows[0]),
    }


# drawing

COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}


def colour(corner, index):
    return COLOURS.get(corner, f"C{index}")


def new_figure(rows=1, columns=1, **options):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    sheet, axes = plt.subplots(rows, columns, figsize=(6.4, 4.0), dpi=100, **options)
    return plt, sheet, axes


def draw_offset_vs_d(data, png):
    plt, sheet, axes = new_figure()
    for index, corner in enumerate(data["order"]):
        pairs = data["corners"][corner]
        slope, intercept = data["fits"][corner]
        ds = [d for d, _ in pairs]
        line = [min(ds), max(ds)]
        axes.plot(ds, [offset for _, offset in pairs], "o", markersize=3.5, alpha=0.7,
                  color=colour(corner, index), label=f"{corner}, slope {slope:.3f}")
        axes.plot(line, [intercept + slope * d for d in line], "-", color=colour(corner, index))
    axes.axhline(0, color="0.6", linewidth=0.8)
    axes.set_xlabel("raw trip-point difference d (mV)")
    axes.set_ylabel("residual offset (mV)")
    axes.set_title("Residual offset against raw trip-point difference")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="best", fontsize=9)
    sheet.tight_layout()
    sheet.savefig(png)
    plt.close(sheet)


def draw_histogram(data, png):
    order = data["order"]
    plt, sheet, axes = new_figure(1, len(order), sharex=True, sharey=True, squeeze=False)
    offsets = [offset for corner in order for _, offset in data["corners"][corner]]
    reach = max(max(abs(x) for x in offsets), 1.5 * data["limit_mv"])
    bins = [-reach + 2 * reach * k / 16 for k in range(17)]
    limit = data["limit_mv"]
    for index, (corner, panel) in enumerate(zip(order, axes[0])):
        sigma = data["sigmas"][corner]["sigma_mv"]
        samples = [offset for _, offset in data["corners"][corner]]
        panel.hist(samples, bins=bins, color=colour(corner, index), alpha=0.6)
        mean = sum(samples) / len(samples)
        scale = len(samples) * (bins[1] - bins[0]) / (sigma * math.sqrt(2 * math.pi))
        curve = [-reach + 2 * reach * k / 200 for k in range(201)]
        panel.plot(curve, [scale * math.exp(-0.5 * ((x - mean) / sigma) ** 2) for x in curve],
                   color="0.2", linewidth=1.2, label="normal, row sigma")
        for side in (-1, 1):
            panel.axvline(side * limit, color="black", linestyle="--", linewidth=1,
                          label=f"sigma limit {limit:g} mV" if side > 0 else None)
        worst = ", worst" if corner == data["worst"] else ""
        panel.set_title(f"{corner}: sigma {sigma:.3f} mV{worst}", fontsize=10)
        panel.set_xlabel("offset (mV)")
        panel.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("samples")
    axes[0][0].legend(loc="upper left", fontsize=8)
    sheet.suptitle("Residual offset of the mismatch samples", fontsize=10)
    sheet.tight_layout()
    sheet.savefig(png)
    plt.close(sheet)


def draw_regeneration(data, png):
    regeneration = data["regeneration"]
    plt, sheet, (top, bottom) = new_figure(2, 1, sharex=True, height_ratios=[3, 1.2])
    for decision in regeneration["decisions"]:
        slower = decision["cycle"] == regeneration["slower"]
        top.semilogy(decision["time_ns"], [max(x, 1e-4) for x in decision["dab_mv"]],
                     linewidth=2 if slower else 1,
                     label=(f"cycle {decision['cycle']}, {decision['tres_ns']:.2f} ns" if decision["full"]
                            else f"cycle {decision['cycle']}, not full by the phase's end")
                           + (" (slower)" if slower else ""))
    top.axhline(GROW_V * 1e3, color="0.5", linestyle=":", linewidth=1, label=f"{GROW_V * 1e3:g} mV")
    top.axhline(regeneration["full_mv"], color="0.3", linestyle="--", linewidth=1,
                label=f"full level {regeneration['full_mv']:.0f} mV")
    top.set_ylim(1e-2, 5e3)
    top.set_ylabel("|A-B| (mV)")
    top.set_title(f"Regeneration after a 0.2 mV imbalance at {regeneration['corner']}")
    top.grid(True, which="both", alpha=0.25)
    top.legend(loc="lower right", fontsize=8)

    shown = next(d for d in regeneration["decisions"] if d["cycle"] == regeneration["slower"])
    bottom.plot(shown["time_ns"], shown["ph2"], label="PH2")
    bottom.plot(shown["time_ns"], shown["ph2d"], label="PH2D")
    bottom.set_xlabel("time from PH2 rising at the cell (ns)")
    bottom.set_ylabel("V")
    bottom.grid(True, alpha=0.3)
    bottom.legend(loc="center right", fontsize=8)
    sheet.tight_layout()
    sheet.savefig(png)
    plt.close(sheet)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves from a signoff run")
    parser.add_argument("spec", nargs="?", default=SPEC, help="the run's spec folder")
    parser.add_argument("tres", nargs="?", help="the tres run folder at the slow corner (default SPEC/tres/CORNER)")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default=OUT)
    args = parser.parse_args(argv)
    try:
        if not os.path.isdir(args.out):
            raise SummaryError(f"{args.out} is not a folder")
        data = collect(args.spec, args.tres, args.config)
    except SummaryError as error:
        sys.exit(f"plot_datasheet: {error}")
    try:
        import matplotlib
    except ImportError:
        sys.exit("plot_datasheet: no matplotlib here; run it with build/venv/bin/python")

    order = data["order"]
    counts = ", ".join(f"{corner} {len(data['corners'][corner])}" for corner in order)
    total = sum(len(data["corners"][corner]) for corner in order)

    png = os.path.join(args.out, "offset_vs_d.png")
    draw_offset_vs_d(data, png)
    slopes = ", ".join(f"{corner} {data['fits'][corner][0]:.4f}" for corner in order)
    print(f"{show(png)}: {total} samples ({counts}) from {show(data['offset_root'])}, slope {slopes}")

    png = os.path.join(args.out, "offset_histogram.png")
    draw_histogram(data, png)
    sigmas = ", ".join(f"{corner} {data['sigmas'][corner]['sigma_mv']:.4f}" for corner in order)
    print(f"{show(png)}: {total} samples ({counts}) from {show(data['offset_root'])}, "
          f"sigma {sigmas} mV, worst {data['worst']}, limit {data['limit_mv']:g} mV")

    regeneration = data["regeneration"]
    png = os.path.join(args.out, f"regeneration_{regeneration['corner']}.png")
    draw_regeneration(data, png)
    times = ", ".join(f"cycle {d['cycle']} {d['tres_ns']:.4g} ns" for d in regeneration["decisions"])
    print(f"{show(png)}: {regeneration['points']} points from {show(regeneration['waveform'])}, "
          f"{times}, slower cycle {regeneration['slower']}")


if __name__ == "__main__":
    main()
