#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys

TB = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(TB)
BENCH = os.path.join(TB, "hual_vn4w_reset_tb.sv")
RTL = ["hual_vn4w.sv", "hual_health.sv", "hual_logic.sv"]


class ResetError(Exception):
    pass


def read_counts(text):
    """unknown_outputs from the testbench's log; it and samples exactly once."""
    counts = {}
    for name in ("samples", "unknown_outputs"):
        found = re.findall(rf"^{name} = (\S*)\s*$", text, re.M)
        if len(found) != 1 or not found[0].isdigit():
            raise ResetError(f"expected one line '{name} = N', found {found}")
        counts[name] = int(found[0])
    if counts["samples"] == 0:
        raise ResetError("the testbench sampled no outputs")
    return counts["unknown_outputs"]


def main(argv):
    parser = argparse.ArgumentParser(description="Icarus reset test of hual_vn4w and hual_logic")
    parser.add_argument("--rtl", nargs="+", default=[os.path.join(ROOT, "rtl", name) for name in RTL])
    args = parser.parse_args(argv[1:])

    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        print("vn_reset: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    os.makedirs(work, exist_ok=True)
    image = os.path.join(work, "hual_vn4w_reset.vvp")
    log = os.path.join(work, "hual_vn4w_reset.log")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"vn_reset: {tool} not found", file=sys.stderr)
            return 2

    try:
        subprocess.run(["iverilog", "-g2012", "-o", image, BENCH, *args.rtl], check=True)
        run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
        with open(log, "w") as out:
            out.write(run.stdout + run.stderr)
        if run.returncode != 0:
            raise ResetError(f"vvp exited with {run.returncode}, see {log}")
        unknown = read_counts(run.stdout)
    except (ResetError, subprocess.CalledProcessError, OSError) as error:
        print(f"vn_reset: {error}", file=sys.stderr)
        return 1

    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
