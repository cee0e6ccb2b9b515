#!/usr/bin/env python3
"""Measured time of each bench in the last signoff run (R15): for every run
folder of a bench, from its command file's time to its log's last write.

Usage: python3 benches/bench_times.py build/signoff/hual/spec
"""
import os
import sys


def main():
    if len(sys.argv) != 2 or not os.path.isdir(sys.argv[1]):
        sys.exit("usage: bench_times.py FOLDER (a signoff run's spec folder)")
    root = sys.argv[1]
    print("bench runs cpu_s longest_s")
    found = False
    for bench in sorted(os.listdir(root)):
        path = os.path.join(root, bench)
        if not os.path.isdir(path):
            continue
        spans = []
        for run in sorted(os.listdir(path)):
            d = os.path.join(path, run)
            for start, end in (("run.log.cmd", "run.log"),
                               ("command.log.cmd", "command.log")):
                s, e = os.path.join(d, start), os.path.join(d, end)
                if os.path.exists(s) and os.path.exists(e):
                    spans.append(os.path.getmtime(e) - os.path.getmtime(s))
                    break
        if not spans:
            sys.exit(f"bench_times: no finished run under {path}")
        found = True
        print(f"{bench} {len(spans)} {sum(spans):.0f} {max(spans):.0f}")
    if not found:
        sys.exit(f"bench_times: no bench folders under {root}")


if __name__ == "__main__":
    main()
