#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys

TB = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(TB)
sys.path.insert(0, TB)

import vn_check

TESTS = ["blocks", "figure_3_7", "random_stream"]
TOPLEVEL = "hual_vn4w"


def simulate(rtl, work, table, results):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = os.path.join(work, "sim_build")
    runner.build(sources=[rtl], hdl_toplevel=TOPLEVEL, build_dir=build, always=True,
                 timescale=("1ns", "1ps"), log_file=os.path.join(work, "build.log"))

    # failing tests leave the simulator's exit status at 0, so any other
    # status is a crash, whatever the reports hold
    xml = os.path.join(work, "results.xml")
    try:
        runner.test(test_module="vn_cocotb", hdl_toplevel=TOPLEVEL, build_dir=build,
                    test_dir=work, results_xml=xml, seed=1,
                    extra_env={"VN_TABLE": table, "VN_RESULTS": results},
                    log_file=os.path.join(work, "sim.log"))
    except SystemExit as stop:
        raise vn_check.CheckError(f"simulator exited with {stop.code}")
    return xml


def main(argv):
    parser = argparse.ArgumentParser(description="cocotb bench of hual_vn4w")
    parser.add_argument("--rtl", default=os.path.join(ROOT, "rtl", "hual_vn4w.sv"))
    args = parser.parse_args(argv[1:])

    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        print("vn_bench: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    work = os.path.abspath(work)
    os.makedirs(work, exist_ok=True)
    table = os.path.join(work, "vn_table.txt")
    results = os.path.join(work, "vn_results.txt")
    for stale in (table, results):
        if os.path.exists(stale):
            os.remove(stale)

    try:
        subprocess.run([sys.executable, os.path.join(ROOT, "model", "hual_model.py"),
                        "table", table], check=True)
        exact = vn_check.read_table(table).efficiency
        xml = simulate(os.path.abspath(args.rtl), work, table, results)
        found = vn_check.read_results(results, TESTS)
        verdicts = vn_check.read_verdicts(xml, TESTS)
        failures, error_pct = vn_check.figures(found, verdicts, exact, "random_stream")
    except (vn_check.CheckError, OSError, subprocess.CalledProcessError) as error:
        print(f"vn_bench: {error}", file=sys.stderr)
        print(f"vn_bench: logs in {work}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"exe_error_pct = {error_pct:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
