import cmath
import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "stability.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import stability

GRID = [10 ** (6 + k / 40) for k in range(241)]


def two_pole(gain, p1, p2):
    return lambda f: gain / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def two_pole_margin(gain, p1, p2):
    # |T| = 1 is a quadratic in f^2
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - gain ** 2
    fu = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(fu / p1) + math.atan(fu / p2)), fu


def crossing(loop_at, lo=1e6, hi=1e12):
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(loop_at(mid)) > 1 else (lo, mid)
    return 180 + math.degrees(cmath.phase(loop_at(lo))), lo


def write_rows(path, rows):
    with open(path, "w") as out:
        for freq, values in rows:
            out.write(" ".join(f"{freq:.8e} {v.real:.8e} {v.imag:.8e}" for v in values) + " \n")


class Margin(unittest.TestCase):
    def check(self, gain, p1, p2):
        loop = [(f, two_pole(gain, p1, p2)(f)) for f in GRID]
        pm, ugf, first = stability.margin(loop)
        want_pm, want_ugf = two_pole_margin(gain, p1, p2)
        self.assertAlmostEqual(pm, want_pm, delta=0.1)
        self.assertAlmostEqual(ugf / want_ugf, 1, delta=0.005)
        self.assertAlmostEqual(first, abs(two_pole(gain, p1, p2)(1e6)), places=9)
        return pm

    def test_known_margins(self):
        self.assertAlmostEqual(self.check(100, 10e6, 1e9), 52.56, delta=0.01)
        self.assertAlmostEqual(self.check(1000, 5e6, 300e6), 14.20, delta=0.01)
        self.assertGreater(self.check(50, 20e6, 100e9), 89)

    def test_positive_feedback_fails(self):
        loop = [(f, -two_pole(100, 10e6, 1e9)(f)) for f in GRID]
        with self.assertRaisesRegex(stability.StabilityError, "not a negative feedback loop"):
            stability.margin(loop)

    def test_gain_never_falls(self):
        loop = [(f, two_pole(1e9, 10e6, 1e9)(f)) for f in GRID[:40]]
        with self.assertRaisesRegex(stability.StabilityError, "never falls below 1"):
            stability.margin(loop)

    def test_no_gain_at_start(self):
        loop = [(f, two_pole(0.5, 10e6, 1e9)(f)) for f in GRID]
        with self.assertRaisesRegex(stability.StabilityError, "not above 1"):
            stability.margin(loop)


class DoubleInjection(unittest.TestCase):
    # return side -G v(a) behind zs, load za on a
    def rows(self, gain, za, zs):
        tv, ti = [], []
        for f in GRID:
            g, a, s = gain(f), za(f), zs(f)
            va = 1 / (s / a + 1 + g)
            tv.append((f, [va, va - 1]))
            v = 1 / (1 / a + (1 + g) / s)
            ti.append((f, [v * (1 + g) / s]))
        return tv, ti

    def test_loop_gain(self):
        gain = two_pole(80, 5e6, 2e9)
        za = lambda f: 1e6 / (1 + 2j * math.pi * f * 1e6 * 20e-15)
        zs = lambda f: 40e3 + 0 * f
        tv, ti = self.rows(gain, za, zs)
        for freq, t in stability.loop_gain(tv, ti):
            want = gain(freq) * za(freq) / (za(freq) + zs(freq))
            self.assertAlmostEqual(abs(t / want), 1, places=9)
            self.assertAlmostEqual(cmath.phase(t / want), 0, places=9)

    def test_frequency_points_must_agree(self):
        tv, ti = self.rows(two_pole(80, 5e6, 2e9), lambda f: 1e6, lambda f: 1e3)
        with self.assertRaisesRegex(stability.StabilityError, "different frequency"):
            stability.loop_gain(tv, ti[1:])


class Files(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.tmp.name, "tv.dat")

    def tearDown(self):
        self.tmp.cleanup()

    def write(self, text):
        with open(self.path, "w") as out:
            out.write(text)

    def test_reads_wrdata(self):
        write_rows(self.path, [(1e6, [1 + 0j, 0.5 - 0.25j]), (1e7, [2j, -1 + 0j])])
        rows = stability.read_complex(self.path, 2)
        self.assertEqual(rows, [(1e6, [1 + 0j, 0.5 - 0.25j]), (1e7, [2j, -1 + 0j])])

    def test_garbled(self):
        good = " 1.0e+06 1.0 0.0 1.0e+06 0.5 -0.2 \n 1.0e+07 1.0 0.0 1.0e+07 0.4 -0.3 \n"
        bad = [good.replace("0.4", "0.4x"),
               good.replace(" 1.0e+07 0.4 -0.3", ""),
               good.replace("-0.3", "nan"),
               good.replace("1.0e+07 0.4", "2.0e+07 0.4"),
               good.replace("1.0e+07", "1.0e+05"),
               " 1.0e+06 1.0 0.0 1.0e+06 0.5 -0.2 \n",
               "",
               "No. of Data Rows : 241\n" + good]
        for text in bad:
            self.write(text)
            with self.assertRaises(stability.StabilityError, msg=text):
                stability.read_complex(self.path, 2)

    def test_missing(self):
        with self.assertRaisesRegex(stability.StabilityError, "missing"):
            stability.read_complex(self.path, 2)


class NgspiceLoop(unittest.TestCase):
    # two VCCS poles (100 kohm, 159 fF and 1 kohm, 159 fF), then 1 kohm into a
    # (1 Gohm, 1 fF): T = G za/(za + zs)
    CIRCUIT = """* two-pole loop with a known margin
G1 n1 0 a 0 1m
R1 n1 0 100k
C1 n1 0 159.155f
G2 {second} n1 0 1m
R2 n2 0 1k
C2 n2 0 159.155f
E3 n3 0 n2 0 1
RS n3 ase 1k
RA a 0 1g
CA a 0 1f
"""

    def analytic(self, f):
        s = 2j * math.pi * f
        gain = 100 / ((1 + s * 100e3 * 159.155e-15) * (1 + s * 1e3 * 159.155e-15))
        za = 1e9 / (1 + s * 1e9 * 1e-15)
        return gain * za / (za + 1e3)

    def test_margin_from_ngspice(self):
        with tempfile.TemporaryDirectory() as folder:
            loop = stability.measure(self.CIRCUIT.format(second="0 n2"), folder)
        pm, ugf, first = stability.margin(loop)
        want_pm, want_ugf = crossing(self.analytic)
        self.assertAlmostEqual(pm, want_pm, delta=0.05)
        self.assertAlmostEqual(ugf / want_ugf, 1, delta=0.005)
        self.assertAlmostEqual(first, abs(self.analytic(1e6)), delta=0.01)
        self.assertAlmostEqual(want_pm, 52.28, delta=0.01)

    def test_sign_slip_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            loop = stability.measure(self.CIRCUIT.format(second="n2 0"), folder)
        with self.assertRaisesRegex(stability.StabilityError, "not a negative feedback loop"):
            stability.margin(loop)

    def test_deck_error_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(stability.StabilityError, "ngspice failed"):
                stability.measure(self.CIRCUIT.format(second="0 n2") + "X1 a b nosuchcell\n", folder)


class LoopBreak(unittest.TestCase):
    CELL = """.subckt hual_es VDD VSS PH1 PH1B PH2 PH2B PH2D A B Q QB
XINL DL A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.85
XSENL A PH1 DL VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
XSEDL A PH1B A VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XSXL DR PH2 A VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XSENR B PH1 DR VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
.ends hual_es
"""

    def test_left_se_moves_to_ase(self):
        text = stability.broken_copy(self.CELL)
        self.assertTrue(text.startswith(self.CELL))
        copy = text[len(self.CELL):]
        self.assertIn(".subckt hual_es_lb VDD VSS PH1 PH1B PH2 PH2B PH2D A B Q QB ASE", copy)
        self.assertIn("XSENL ASE PH1 DL VSS", copy)
        self.assertIn("XSENR B PH1 DR VSS", copy)
        self.assertIn("XSXL DR PH2 A VSS", copy)

    def test_source_side_on_a(self):
        text = stability.broken_copy(self.CELL.replace("XSENL A PH1 DL", "XSENL DL PH1 A"))
        self.assertIn("XSENL DL PH1 ASE VSS", text)

    def test_bad_cells(self):
        cases = [self.CELL.replace("XSENL A PH1 DL", "XSENL A PH2 DL"),
                 self.CELL.replace("XSXL DR PH2 A", "XSXL DR PH1 A"),
                 self.CELL.replace("PH2D A B Q QB", "PH2D B A Q QB"),
                 self.CELL.replace("hual_es", "hual_xx")]
        for text in cases:
            with self.assertRaises(stability.StabilityError, msg=text):
                stability.broken_copy(text)


class CommandLine(unittest.TestCase):
    def test_outside_signoff_fails(self):
        env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("SIGNOFF_HEADER", done.stderr)
        self.assertNotIn("pm_deg", done.stdout)


if __name__ == "__main__":
    unittest.main()
