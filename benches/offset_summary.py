#!/usr/bin/env python3
"""Summarise the offset bench's mismatch samples: the raw trip-point
difference d of each sample against its residual offset, per corner.

Reads the run logs that `signoff run` (or `signoff sim`) leaves under the
given folder, one sub-folder per corner and sample (CORNER_sample_N/run.log).
Usage: python3 benches/offset_summary.py build/signoff/hual/spec/offset
"""
import collections
import math
import os
import re
import sys


def figure(text, name):
    m = re.findall(rf"^{name} = (\S+)$", text, re.M)
    if not m:
        return None
    return float(m[-1])


def main():
    if len(sys.argv) != 2 or not os.path.isdir(sys.argv[1]):
        sys.exit("usage: offset_summary.py FOLDER (the offset bench's runs)")
    root = sys.argv[1]
    data = collections.defaultdict(list)
    for run in sorted(os.listdir(root)):
        m = re.match(r"^(\w+?)_sample_(\d+)$", run)
        log = os.path.join(root, run, "run.log")
        if not m or not os.path.exists(log):
            continue
        text = open(log).read()
        off, d = figure(text, "offset_mv"), figure(text, "d_mv")
        if off is None or d is None:
            sys.exit(f"offset_summary: {log} has no offset_mv or d_mv")
        data[m.group(1)].append((d, off))
    if not data:
        sys.exit(f"offset_summary: no sample runs under {root}")

    def sigma(xs):
        mu = sum(xs) / len(xs)
        return math.sqrt(sum((x - mu) ** 2 for x in xs) / (len(xs) - 1))

    print("corner samples sigma_d_mv sigma_offset_mv ratio mean_offset_mv")
    for corner, pairs in sorted(data.items()):
        ds = [p[0] for p in pairs]
        offs = [p[1] for p in pairs]
        sd, so = sigma(ds), sigma(offs)
        print(f"{corner} {len(pairs)} {sd:.3f} {so:.3f} {so / sd:.3f} "
              f"{sum(offs) / len(offs):.3f}")


if __name__ == "__main__":
    main()
