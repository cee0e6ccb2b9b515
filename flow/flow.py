#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
CORNERS = ("slow", "fast")
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def last_count(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise ReportError(f"no {what} in the report")
    return int(found[-1])


# report readers

def route_violations(log):
    return last_count(log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "detailed-route violation count")


def antenna_violations(log):
    return last_count(log, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna check")


def worst_slack(report):
    if "No paths found" in report:
        raise ReportError("no paths in the timing report")
    slacks = []
    for line in report.splitlines():
        if "slack" not in line:
            continue
        match = re.fullmatch(rf"\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*", line)
        if not match:
            raise ReportError(f"unread slack line: {line.strip()}")
        value = float(match.group(1))
        if (value < 0) != (match.group(2) == "VIOLATED") and value != 0:
            raise ReportError(f"slack and verdict disagree: {line.strip()}")
        slacks.append(value)
    if not slacks:
        raise ReportError("no slack in the timing report")
    return min(slacks)


def clock_period(report, clock="clk"):
    match = re.search(rf"^{clock}\s+({NUMBER})\s+{NUMBER}\s+{NUMBER}\s*$", report, re.MULTILINE)
    if not match:
        raise ReportError(f"no period for clock {clock}")
    return float(match.group(1))


def derate_pct(sdc):
    # smallest early or late derate over cell and net delays
    factors = {}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        sides = [side for side in ("early", "late") if f"-{side}" in words]
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in words] or ["cell_delay", "net_delay"]
        if len(sides) != 1 or "-cell_check" in words or "-data" in words or "-clock" in words:
            raise ReportError(f"unread derate: {line.strip()}")
        try:
            factor = float(words[-1])
        except ValueError:
            raise ReportError(f"unread derate: {line.strip()}") from None
        for kind in kinds:
            factors[sides[0], kind] = factor
    margins = []
    for side in ("early", "late"):
        for kind in ("cell_delay", "net_delay"):
            if (side, kind) not in factors:
                raise ReportError(f"no {side} derate on {kind.replace('_', ' ')}s")
            factor = factors[side, kind]
            margins.append(1 - factor if side == "early" else factor - 1)
    return round(100 * min(margins), 6)


def check_annotation(report):
    counts = {}
    for name, pattern in (("unannotated", r"Found (\d+) unannotated drivers\."),
                          ("partial", r"Found (\d+) partially unannotated drivers\."),
                          ("unloaded", r"Found (\d+) drivers without load\.")):
        counts[name] = last_count(report, pattern, f"{name} driver count")
    if counts["partial"] or counts["unannotated"] != counts["unloaded"]:
        raise ReportError(f"parasitics missing on loaded nets: {counts}")


def check_setup(report):
    if report.strip():
        raise ReportError(f"check_setup: {report.strip().splitlines()[0]}")


def design_area(report):
    match = re.search(rf"^Design area ({NUMBER}) um\^2 ", report, re.MULTILINE)
    if not match:
        raise ReportError("no design area in the timing log")
    return float(match.group(1))


def total_power(report):
    match = re.search(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s", report, re.MULTILINE)
    if not match:
        raise ReportError("no total power in the power report")
    return float(match.group(4))


def corner_figures(reports):
    reports = Path(reports)
    check_setup(read(reports / "check_setup.rpt"))
    check_annotation(read(reports / "annotation.rpt"))
    return {
        "period": clock_period(read(reports / "clocks.rpt")),
        "derate": derate_pct(read(reports / "constraints.sdc")),
        "setup": worst_slack(read(reports / "setup.rpt")),
        "hold": worst_slack(read(reports / "hold.rpt")),
        "area": design_area(read(reports / "timing.log")),
        "power": total_power(read(reports / "power.rpt")),
    }


def summary(corners, route_log):
    periods = {figures["period"] for figures in corners.values()}
    if len(periods) != 1:
        raise ReportError(f"the corners disagree on the period: {sorted(periods)}")
    lines = [f"period_ns = {periods.pop():g}",
             f"derate_pct = {min(figures['derate'] for figures in corners.values()):g}"]
    for corner in CORNERS:
        lines.append(f"setup_slack_{corner}_ns = {corners[corner]['setup']:.4f}")
        lines.append(f"hold_slack_{corner}_ns = {corners[corner]['hold']:.4f}")
        lines.append(f"power_{corner}_uw = {corners[corner]['power'] * 1e6:.3f}")
    areas = {figures["area"] for figures in corners.values()}
    if len(areas) != 1:
        raise ReportError(f"the corners disagree on the area: {sorted(areas)}")
    lines.append(f"cell_area_um2 = {areas.pop():g}")
    lines.append(f"route_violations = {route_violations(route_log)}")
    lines.append(f"antenna_violations = {antenna_violations(route_log)}")
    return lines


# flow and timing runs

def run(command, log, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    if result.returncode:
        tail = read(log).splitlines()[-30:]
        raise ReportError(f"{command[0]} exited with {result.returncode}, see {log}:\n" + "\n".join(tail))


def flow_settings(work, names):
    log = work / "settings.log"
    run([str(HERE / "run_flow.sh"), str(work)] + [f"print-{name}" for name in names], log)
    settings = {}
    for line in read(log).splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            settings[name] = value.strip()
    missing = [name for name in names if not settings.get(name)]
    if missing:
        raise ReportError(f"the flow gives no {', '.join(missing)}")
    return settings


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("flow.py: set SIGNOFF_DIR to a folder for the run (signoff does)", file=sys.stderr)
        return 2
    for tool in ("make", "yosys", "openroad", "klayout"):
        if not shutil.which(tool):
            print(f"flow.py: {tool} is not on PATH", file=sys.stderr)
            return 1
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    orfs = work / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    orfs.mkdir(parents=True)

    try:
        start = time.monotonic()
        run([str(HERE / "run_flow.sh"), str(orfs)], work / "flow.log")
        print(f"flow.py: the flow took {time.monotonic() - start:.0f} s", file=sys.stderr)

        names = ["RESULTS_DIR", "LOG_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
        settings = flow_settings(orfs, names)
        results = Path(settings["RESULTS_DIR"])

        corners = {}
        for corner in CORNERS:
            libs = settings[f"{corner.upper()}_LIB_FILES"].split()
            if len(libs) != 1:
                raise ReportError(f"{corner}: expected one Liberty file, got {libs}")
            reports = work / "timing" / corner
            reports.mkdir(parents=True, exist_ok=True)
            env = dict(os.environ,
                       HUAL_ODB=str(results / "6_final.odb"),
                       HUAL_SPEF=str(results / "6_final.spef"),
                       HUAL_LIB=libs[0],
                       HUAL_SDC=str(HERE / "hual_logic.sdc"),
                       HUAL_REPORT_DIR=str(reports))
            log = reports / "timing.log"
            run(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", str(HERE / "timing.tcl")], log, env)
            if "timing reports written" not in read(log):
                raise ReportError(f"{log}: the timing script stopped early")
            corners[corner] = corner_figures(reports)

        lines = summary(corners, read(Path(settings["LOG_DIR"]) / "5_2_route.log"))
    except ReportError as error:
        print(f"flow.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
