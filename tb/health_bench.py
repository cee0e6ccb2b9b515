#!/usr/bin/env python3
import argparse
import os
import sys

TB = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(TB)
sys.path.insert(0, TB)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import health_check
import health_cutoffs

TOPLEVEL = "hual_logic"
SOURCES = ["hual_logic.sv", "hual_health.sv", "hual_vn4w.sv"]

# lowered cutoffs: a repetition failure about every 512 samples of an unbiased
# source and a proportion failure about every 3000
LOWERED_RCT = 9
LOWERED_APT = 522

SAMPLES = {"startup": 4096, "startup_stuck": 2048, "stuck": 1024, "biased": 8192,
           "clean": 20000, "counting": 300000}
LEAD_SAMPLES = 1536
# a run of zeros inside the first window, a little longer than the repetition cutoff
BURST_AT = 500
BURST_OVER = 8
SEEDS = {"startup": 101, "startup_retry": 110, "stuck0": 102, "stuck1": 103, "biased": 104, "biased_source": 105,
         "markov": 106, "worst": 107, "unbiased": 108, "counting": 109}


def simulate(sources, work, settings, results):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = os.path.join(work, "sim_build")
    runner.build(sources=sources, hdl_toplevel=TOPLEVEL, build_dir=build, always=True,
                 timescale=("1ns", "1ps"), log_file=os.path.join(work, "build.log"))
    xml = os.path.join(work, "results.xml")
    try:
        runner.test(test_module="health_cocotb", hdl_toplevel=TOPLEVEL, build_dir=build,
                    test_dir=work, results_xml=xml, seed=1,
                    extra_env={"HEALTH_SETTINGS": settings, "HEALTH_RESULTS": results},
                    log_file=os.path.join(work, "sim.log"))
    except SystemExit as stop:
        raise health_check.CheckError(f"simulator exited with {stop.code}")
    return xml


def plan():
    found = health_cutoffs.defaults()
    slow = health_cutoffs.stream_figures(health_cutoffs.group_latches(health_cutoffs.WORST_SS))
    cutoffs = {"rct_cutoff": found["rct_cutoff"], "apt_cutoff": found["apt_cutoff"],
               "alarm_window": found["alarm_window"], "alarm_count": found["alarm_count"]}
    lowered = dict(cutoffs, rct_cutoff=LOWERED_RCT, apt_cutoff=LOWERED_APT)
    settings = {
        "defaults": cutoffs, "lowered": lowered, "samples": SAMPLES,
        "lead_samples": LEAD_SAMPLES, "seeds": SEEDS,
        "burst": {"at": BURST_AT, "samples": found["rct_cutoff"] + BURST_OVER},
        "p_biased": found["detect_p_sure"],
        "p_worst": max(found["figures"]["p_one"], 1 - found["figures"]["p_one"]),
        "markov_p01": slow["p01"], "markov_p11": slow["p11"],
    }
    return found, settings


def rates(cutoffs, p01, p11):
    rct = health_cutoffs.rct_rate(cutoffs["rct_cutoff"], p01, p11)
    apt = health_cutoffs.apt_rate(cutoffs["apt_cutoff"], p01, p11)
    alarm = health_cutoffs.alarm_rate(rct + apt, cutoffs["alarm_window"], cutoffs["alarm_count"])
    return rct, apt, alarm


def main(argv):
    parser = argparse.ArgumentParser(description="cocotb bench of the health tests")
    parser.add_argument("--rtl", default=os.path.join(ROOT, "rtl"),
                        help="folder holding " + ", ".join(SOURCES))
    args = parser.parse_args(argv[1:])

    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        print("health_bench: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    work = os.path.abspath(work)
    os.makedirs(work, exist_ok=True)
    settings_path = os.path.join(work, "health_settings.json")
    results = os.path.join(work, "health_results.txt")
    for stale in (settings_path, results):
        if os.path.exists(stale):
            os.remove(stale)

    try:
        found, settings = plan()
        health_check.write_settings(settings_path, settings)
        sources = [os.path.join(os.path.abspath(args.rtl), name) for name in SOURCES]
        xml = simulate(sources, work, settings_path, results)
        health_check.read_verdicts(xml)
        counts = health_check.read_results(results)
        samples = counts["counting"]["samples"]
        lowered = settings["lowered"]
        predicted = {"rct": health_cutoffs.rct_rate(lowered["rct_cutoff"], 0.5, 0.5) * samples,
                     "apt": health_cutoffs.apt_rate(lowered["apt_cutoff"], 0.5, 0.5) * samples}
        figures, misses = health_check.figures(counts, settings["defaults"], predicted)

        # computed rather than measured, because at the default cutoffs a failure
        # is far too rare to count in a bench of a minute
        hz = health_cutoffs.RATE_HZ
        sources = {"unbiased": (0.5, 0.5),
                   "worst": (settings["p_worst"], settings["p_worst"]),
                   "markov": (settings["markov_p01"], settings["markov_p11"])}
        for name, (p01, p11) in sources.items():
            rct, apt, alarm = rates(settings["defaults"], p01, p11)
            figures[f"{name}_failure_rate_computed_per_s"] = (rct + apt) * hz
            figures[f"{name}_alarm_rate_computed_per_s"] = alarm * hz
        bound = found["failure_bound"]
        figures["bound_alarm_rate_computed_per_s"] = health_cutoffs.alarm_rate(
            bound, settings["defaults"]["alarm_window"], settings["defaults"]["alarm_count"]) * hz
        for name in ("rct", "apt"):
            figures[f"{name}_rate_lowered_measured_per_s"] = figures[f"{name}_count"] / samples * hz
            figures[f"{name}_rate_lowered_computed_per_s"] = predicted[name] / samples * hz
    except (health_check.CheckError, health_cutoffs.CutoffError, OSError, ValueError) as error:
        print(f"health_bench: {error}", file=sys.stderr)
        print(f"health_bench: logs in {work}", file=sys.stderr)
        return 1

    print(f"# cutoffs {settings['defaults']}, lowered {lowered}")
    print(f"# sources: biased P(1) {settings['p_biased']:.4f}, worst P(1) {settings['p_worst']:.4f},"
          f" Markov P(1|0) {settings['markov_p01']:.4f} P(1|1) {settings['markov_p11']:.4f}")
    if misses:
        print(f"# missed detections: {', '.join(misses)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
