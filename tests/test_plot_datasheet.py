import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "plot_datasheet.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import offset_summary
import plot_datasheet

ABOUT = "residual latch offset sigma, untrimmed, with mismatch, worst corner (extracted)"
STRETCH = "residual latch offset sigma, stretch goal"

# d and a part orthogonal to both 1 and d, so slope, intercept and sigma are exact
D = [-6.0, -3.0, 0.0, 3.0, 6.0]
E = [1.0, -2.0, 0.0, 2.0, -1.0]

# mean, slope, spread of each corner's samples
CORNERS = {"tt": (0.3, 0.2, 0.5), "ss": (-0.2, -0.12, 0.3), "ff": (0.1, 0.25, 0.8)}

VDD = 1.5
STEP = 20e-12
END = 120e-9
FLOOR = 1e-4
EDGES = {3: 71.7e-9, 5: 111.7e-9}


def corner_pairs(mean, slope, spread):
    return [(d, mean + slope * d + spread * e) for d, e in zip(D, E)]


def known_sigma(slope, spread):
    return math.sqrt((slope ** 2 * 90 + spread ** 2 * 10) / 4)


def offset_log(offset, d):
    return ("Circuit: * run at tt, 1.8 v, 27 c\n"
            f"offset_mv = {offset}\n"
            "memory_mv = 0\n"
            f"d_mv = {d}\n"
            "ca_ff = 18.6\n"
            "Note: Simulation executed from .control section \n")


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as out:
        out.write(text)


class Run:
    def __init__(self, root, corners=CORNERS, tres=(7.5, 7.0)):
        self.root = root
        self.spec = os.path.join(root, "spec")
        self.run = os.path.join(self.spec, "tres", "ss")
        self.config = os.path.join(root, "hual.toml")
        self.sigmas = {corner: known_sigma(slope, spread) for corner, (_, slope, spread) in corners.items()}
        self.samples = {corner: len(D) for corner in corners}
        self.tres = dict(zip((3, 5), tres))
        self.limit = "at most 1.2"

        for corner, shape in corners.items():
            for n, (d, offset) in enumerate(corner_pairs(*shape), 1):
                write(self.sample_log(corner, n), offset_log(offset, d))
        write(os.path.join(self.spec, "offset", "tt", "run.log"), offset_log(0.4, 0.0))

        limits = os.path.join(root, "hual.limits.toml")
        write(limits, f'[[spec]]\nname = "offset_sigma"\nabout = "{ABOUT}"\nmax = 1.2\n\n'
                      f'[[spec]]\nname = "offset_sigma_stretch"\nabout = "{STRETCH}"\nmax = 0.8\n')
        write(self.config, f'include = "{limits}"\n\n[[spec]]\nname = "other"\nabout = "other"\n')
        write(os.path.join(self.run, "run.sp"), "* run at ss, 1.5 V, -40 C, res high, cap high\n")
        self.write_values()
        self.write_table()
        self.write_tres()

    def sample_log(self, corner, n):
        return os.path.join(self.spec, "offset", f"{corner}_sample_{n}", "run.log")

    def write_values(self, tres_value=None):
        lines = ["row,where,value,unit,netlist", "power_tt,tt imb_mv=1,248.5,uW,schematic"]
        for corner, sigma in self.sigmas.items():
            where = f"{corner}, sigma of {self.samples[corner]} samples"
            lines.append(f'offset_sigma,"{where}",{sigma!r},mV,schematic')
            lines.append(f'offset_sigma_stretch,"{where}",{sigma!r},mV,schematic')
        tres = max(self.tres.values()) if tres_value is None else tres_value
        lines.append(f"tres_slow,ss,{tres},ns,schematic")
        write(os.path.join(self.spec, "values.csv"), "\n".join(lines) + "\n")

    def write_table(self):
        write(os.path.join(self.spec, "table.md"),
              "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
              "|---|---|---|---|---|---|---|---|\n"
              "| median raw XOR bias \\|P(1)-0.5\\| (model) | at most 0.3 |  |  |  |  |  | not measured |\n"
              f"| {ABOUT} | {self.limit} | 1.5 | mV | ff | 1.2 | 1.5 | missed |\n"
              f"| {STRETCH} | at most 0.8 | 1.5 | mV | ff | 1.2 | 1.5 | missed (stretch) |\n")

    def full_time(self, cycle):
        tau = self.tres[cycle] * 1e-9 / math.log(0.9 * VDD / FLOOR)
        return tau, EDGES[cycle] + self.tres[cycle] * 1e-9

    def write_tres(self, shift=0.0, tres_ns=None, drop=None, short=None):
        lines = [" time dab v(ph2) v(ph2d) v(a) v(b) v(vddp)"]
        for k in range(int(round(END / STEP)) + 1):
            t = k * STEP
            dab, ph2, ph2d = FLOOR, 0.0, 0.0
            for cycle, edge in EDGES.items():
                tau, _ = self.full_time(cycle)
                if edge <= t - shift <= edge + 9e-9:
                    dab = min(FLOOR * math.exp((t - shift - edge) / tau), VDD)
                    if cycle == short:
                        dab = min(dab, 0.5 * VDD)
                if edge <= t <= edge + 9e-9:
                    ph2 = VDD
                if edge + 0.9e-9 <= t <= edge + 9e-9:
                    ph2d = VDD
            lines.append(f" {t:.10e} {dab:.10e} {ph2:.10e} {ph2d:.10e} {dab / 2:.10e} {-dab / 2:.10e} {VDD:.10e}")
        write(os.path.join(self.run, "regeneration.txt"), "\n".join(lines) + "\n")

        figures = {}
        for cycle, name in ((3, "up"), (5, "dn")):
            tau, full = self.full_time(cycle)
            figures[f"tp{cycle}"] = EDGES[cycle]
            figures[f"tg{cycle}"] = EDGES[cycle] + tau * math.log(0.03 / FLOOR)
            figures[f"td{cycle}"] = full
            figures[f"tres_{name}_ns"] = self.tres[cycle]
        figures["tres_ns"] = max(self.tres.values()) if tres_ns is None else tres_ns
        if short is not None:
            drop = f"td{short}"
        text = "".join(f"{name:<20}=  {value:.7e}\n" for name, value in figures.items()
                       if name.startswith("t") and name[2:].isdigit() and name != drop)
        text += "".join(f"{name} = {value:g}\n" for name, value in figures.items()
                        if name.endswith("_ns") and name != drop)
        write(os.path.join(self.run, "run.log"), text + "Note: Simulation executed from .control section \n")

    def collect(self, tres_run=None):
        return plot_datasheet.collect(self.spec, tres_run, self.config)


class Case(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.root = self.tmp.name

    def tearDown(self):
        self.tmp.cleanup()

    def assertFails(self, run, pattern):
        with self.assertRaisesRegex(offset_summary.SummaryError, pattern):
            run.collect()


class KnownAnswer(Case):
    def test_slope_intercept_sigma(self):
        data = Run(self.root).collect()
        self.assertEqual(data["order"], ["tt", "ss", "ff"])
        for corner, (mean, slope, spread) in CORNERS.items():
            fitted, intercept = data["fits"][corner]
            self.assertAlmostEqual(fitted, slope, places=9)
            self.assertAlmostEqual(intercept, mean, places=9)
            self.assertAlmostEqual(data["sigmas"][corner]["sigma_mv"], known_sigma(slope, spread), places=12)
            self.assertEqual(len(data["corners"][corner]), 5)
        self.assertAlmostEqual(known_sigma(0.2, 0.5), math.sqrt(1.525), places=12)
        self.assertEqual(data["limit_mv"], 1.2)

    def test_fit_keeps_sign(self):
        slope, intercept = plot_datasheet.fit(corner_pairs(-0.5, -0.3, 0.1))
        self.assertAlmostEqual(slope, -0.3, places=9)
        self.assertAlmostEqual(intercept, -0.5, places=9)

    def test_sigma_of_the_row_must_be_the_logs(self):
        for factor in (2, 0.5):
            run = Run(self.root)
            run.sigmas["ss"] *= factor
            run.write_values()
            self.assertFails(run, "sigma at ss")

    def test_regeneration(self):
        data = Run(self.root).collect()["regeneration"]
        self.assertEqual(data["corner"], "ss")
        self.assertEqual(data["points"], 6001)
        self.assertAlmostEqual(data["full_mv"], 1350, places=9)
        self.assertEqual(data["tres_ns"], 7.5)
        self.assertEqual(data["slower"], 3)
        first = data["decisions"][0]
        self.assertEqual(first["cycle"], 3)
        self.assertAlmostEqual(first["time_ns"][0], -1.0, places=6)
        later = min(range(len(first["time_ns"])), key=lambda i: abs(first["time_ns"][i] - 0.5))
        tau_ns = 7.5 / math.log(0.9 * VDD / FLOOR)
        self.assertAlmostEqual(first["dab_mv"][later], 0.1 * math.exp(0.5 / tau_ns), places=6)
        self.assertEqual(first["ph2"][later], VDD)
        self.assertEqual(first["ph2d"][later], 0.0)

    def test_separate_tres_run(self):
        run = Run(self.root)
        other = os.path.join(self.root, "plots.tres")
        os.rename(run.run, other)
        self.assertEqual(run.collect(other)["regeneration"]["points"], 6001)
        self.assertFails(run, "run.sp is missing")


class WorstPicks(Case):
    def test_worst_sigma_both_orders(self):
        shapes = {"tt": (0, 0.1, 0.9), "ff": (0, 0.1, 0.3)}
        self.assertEqual(Run(os.path.join(self.root, "a"), shapes).collect()["worst"], "tt")
        shapes = {"tt": (0, 0.1, 0.3), "ff": (0, 0.1, 0.9)}
        self.assertEqual(Run(os.path.join(self.root, "b"), shapes).collect()["worst"], "ff")

    def test_slower_decision_both_orders(self):
        data = Run(os.path.join(self.root, "a"), tres=(7.5, 7.0)).collect()["regeneration"]
        self.assertEqual((data["slower"], data["tres_ns"]), (3, 7.5))
        data = Run(os.path.join(self.root, "b"), tres=(6.0, 7.25)).collect()["regeneration"]
        self.assertEqual((data["slower"], data["tres_ns"]), (5, 7.25))
        self.assertEqual([d["tres_ns"] for d in data["decisions"]], [6.0, 7.25])


class BadInput(Case):
    def setUp(self):
        super().setUp()
        self.run = Run(self.root)

    def values(self):
        return os.path.join(self.run.spec, "values.csv")

    def edit(self, path, old, new, count=1):
        with open(path) as stream:
            text = stream.read()
        self.assertIn(old, text)
        write(path, text.replace(old, new, count))

    def test_missing_folders_and_files(self):
        with self.assertRaisesRegex(offset_summary.SummaryError, "not a folder"):
            plot_datasheet.collect(os.path.join(self.root, "nothing"), None, self.run.config)
        os.remove(self.values())
        self.assertFails(self.run, "values.csv is missing")

    def test_garbled_values(self):
        self.edit(self.values(), ",248.5,", ",248.5uW,")
        self.assertFails(self.run, "line 2: power_tt = '248.5uW' is not a number")
        self.run.write_values()
        self.edit(self.values(), ",248.5,uW,schematic", ",248.5,uW")
        self.assertFails(self.run, "line 2: 4 fields")
        self.run.write_values()
        self.edit(self.values(), "tt, sigma of 5 samples", "tt sigma of 5")
        self.assertFails(self.run, "not 'CORNER, sigma of N samples'")
        self.run.write_values()
        self.edit(self.values(), "row,where", "name,where")
        self.assertFails(self.run, "header")

    def test_missing_rows(self):
        self.edit(self.values(), "tres_slow,", "tres_fast,")
        self.assertFails(self.run, "no row tres_slow")
        self.run.write_values()
        self.edit(self.values(), "offset_sigma,", "offset_spread,", -1)
        self.assertFails(self.run, "no row offset_sigma")

    def test_sample_count(self):
        self.run.samples["ss"] = 6
        self.run.write_values()
        self.assertFails(self.run, "5 samples at ss, values.csv says 6")
        self.run.samples["ss"] = 4
        self.run.write_values()
        self.assertFails(self.run, "5 samples at ss, values.csv says 4")

    def test_offset_logs(self):
        write(self.run.sample_log("ff", 2), "offset_mv = 0.2\n")
        self.assertFails(self.run, "ff_sample_2.*no offset_mv or d_mv")
        write(self.run.sample_log("ff", 2), offset_log("0.2mV", 1.0))
        self.assertFails(self.run, "not a number")
        os.remove(self.run.sample_log("ff", 2))
        self.assertFails(self.run, "missing")

    def test_limit(self):
        self.run.limit = "at least 1.2"
        self.run.write_table()
        self.assertFails(self.run, "not 'at most X'")
        os.remove(os.path.join(self.run.spec, "table.md"))
        self.assertFails(self.run, "table.md is missing")

    def test_config(self):
        self.edit(self.run.config, "include", "included")
        self.assertFails(self.run, "0 rows named offset_sigma")
        write(self.run.config, "include = [\n")
        self.assertFails(self.run, "hual.toml")

    def test_waveform(self):
        path = os.path.join(self.run.run, "regeneration.txt")
        self.edit(path, " 1.0000000000e-09 ", " 1.00000000OOe-09 ")
        self.assertFails(self.run, "line 52: .* is not all numbers")
        self.run.write_tres()
        self.edit(path, " 1.0000000000e-09 ", " nan ")
        self.assertFails(self.run, "line 52")
        self.run.write_tres()
        self.edit(path, " v(ph2d)", " v(ph2x)")
        self.assertFails(self.run, "no column v\\(ph2d\\)")
        os.remove(path)
        self.assertFails(self.run, "regeneration.txt is missing")

    def test_waveform_of_another_run(self):
        self.run.write_tres(shift=60e-12)
        self.assertFails(self.run, "A-B crosses 30 mV")

    def test_tres_log(self):
        self.run.write_tres(drop="td5")
        self.assertFails(self.run, "no td5")
        self.run.write_tres(tres_ns=100)
        self.assertFails(self.run, "a decision failed")
        self.run.write_tres()
        self.run.write_values(tres_value=7.4)
        self.assertFails(self.run, "values.csv has 7.4")

    def test_decision_short_of_full_level(self):
        # no td5: the decision stays under full level up to the phase's end
        self.run.write_tres(short=5)
        data = self.run.collect()
        decisions = {d["cycle"]: d["full"] for d in data["regeneration"]["decisions"]}
        self.assertEqual(decisions, {3: True, 5: False})

    def test_wrong_corner(self):
        write(os.path.join(self.run.run, "run.sp"), "* run at tt, 1.8 V, 27 C\n")
        self.assertFails(self.run, "ran at tt")


class CommandLine(Case):
    def run_script(self, *args):
        return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)

    def test_fails_loudly(self):
        run = Run(self.root)
        out = os.path.join(self.root, "doc")
        os.makedirs(out)
        os.remove(run.sample_log("tt", 4))
        done = self.run_script(run.spec, "--config", run.config, "--out", out)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("tt_sample_4", done.stderr)
        self.assertEqual(done.stdout, "")
        self.assertEqual(os.listdir(out), [])

    def test_no_output_folder(self):
        run = Run(self.root)
        done = self.run_script(run.spec, "--config", run.config, "--out", os.path.join(self.root, "doc"))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("not a folder", done.stderr)


if __name__ == "__main__":
    unittest.main()
