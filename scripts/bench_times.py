#!/usr/bin/env python3
import os
import re
import sys

USAGE = "usage: bench_times.py FOLDER (a signoff run's spec folder, BENCH/RUN/*.log)"

# ngspice's last line after a .control section, or after quit
NGSPICE_END = re.compile(r"^(Note: Simulation executed from \.control section"
                         r"|ngspice-\S+ done)\s*$", re.M)
FIGURE = re.compile(r"^\w+\s*=\s*\S+\s*$")


class TimesError(Exception):
    pass


def ended(log):
    with open(log, errors="replace") as stream:
        text = stream.read()
    if os.path.basename(log) == "run.log":
        return bool(NGSPICE_END.search(text))

    # a command or post script prints its figures last
    lines = [line for line in text.splitlines() if line.strip()]
    return bool(lines) and bool(FIGURE.match(lines[-1]))


def run_span(folder):
    """Seconds from the first command line written to the last log's end."""
    starts, ends = [], []
    for name in sorted(os.listdir(folder)):
        if not name.endswith(".log.cmd"):
            continue
        log = os.path.join(folder, name[:-len(".cmd")])
        if not os.path.isfile(log) or not ended(log):
            raise TimesError(f"{log} has no end record: the run did not finish")
        starts.append(os.path.getmtime(os.path.join(folder, name)))
        ends.append(os.path.getmtime(log))
    if not starts:
        raise TimesError(f"{folder} holds no run record (*.log.cmd)")
    span = max(ends) - min(starts)
    if span < 0:
        raise TimesError(f"{folder}: its log is older than its command "
                         f"({span:.1f} s), so the times are not this run's")
    return span


def bench_times(root):
    if not os.path.isdir(root):
        raise TimesError(f"{root} is not a folder")
    rows = []
    for bench in sorted(os.listdir(root)):
        path = os.path.join(root, bench)
        if not os.path.isdir(path):
            continue
        runs = [run for run in sorted(os.listdir(path))
                if os.path.isdir(os.path.join(path, run))]
        if not runs:
            raise TimesError(f"{path} holds no run folder")
        spans = {run: run_span(os.path.join(path, run)) for run in runs}
        longest = max(spans, key=spans.get)
        rows.append((bench, len(spans), sum(spans.values()), spans[longest], longest))
    if not rows:
        raise TimesError(f"no bench folders under {root}")
    return rows


def main(argv):
    if len(argv) != 2:
        sys.exit(USAGE)
    try:
        rows = bench_times(argv[1])
    except TimesError as error:
        sys.exit(f"bench_times: {error}")
    print("bench runs total_s longest_s longest_run")
    for bench, count, total, longest, run in rows:
        print(f"{bench} {count} {total:.1f} {longest:.1f} {run}")


if __name__ == "__main__":
    main(sys.argv)
