import math
import os
import random
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import health_cutoffs as health
from hual_model import Latch

SIGMA = 0.7


def run_rct(bits, cutoff):
    """The logic's repetition test, bit by bit."""
    last, run, failures = 0, 0, 0
    for bit in bits:
        run = run + 1 if bit == last else 1
        last = bit
        if run >= cutoff:
            failures += 1
            run = 0
    return failures


class Cutoffs(unittest.TestCase):
    # SP 800-90B's own examples: H = 1 gives 21 and 589 (window 1024)
    def test_standard_values_at_full_entropy(self):
        self.assertEqual(health.rct_cutoff(1.0), 21)
        self.assertEqual(health.apt_cutoff(1.0), 589)

    def test_lower_entropy_raises_both(self):
        self.assertEqual(health.rct_cutoff(0.5), 41)
        self.assertGreater(health.apt_cutoff(0.5), health.apt_cutoff(1.0))

    def test_cutoff_needs_entropy(self):
        with self.assertRaises(health.CutoffError):
            health.rct_cutoff(0.0)

    def test_binomial_tail(self):
        self.assertAlmostEqual(health.binomial_upper(4, 0.5, 3), 5 / 16)
        self.assertEqual(health.binomial_upper(4, 0.5, 0), 1.0)
        self.assertEqual(health.binomial_upper(4, 0.5, 5), 0.0)

    def test_critical_value_holds_alpha(self):
        cutoff = health.apt_cutoff(0.8)
        p = 2 ** -0.8
        self.assertLessEqual(health.binomial_upper(1024, p, cutoff), 2 ** -20)
        self.assertGreater(health.binomial_upper(1024, p, cutoff - 1), 2 ** -20)


class Stream(unittest.TestCase):
    def test_latches_without_memory_give_an_independent_stream(self):
        latches = [Latch(d, 0.0, SIGMA) for d in (0.3, -0.5, 0.8, 0.1)]
        found = health.stream_figures(latches)
        p_one = found["p_one"]
        product = math.prod(latch.p_one() - 0.5 for latch in latches)
        self.assertAlmostEqual(abs(p_one - 0.5), 8 * abs(product), places=9)
        self.assertAlmostEqual(found["p01"], p_one, places=9)
        self.assertAlmostEqual(found["p11"], p_one, places=9)
        self.assertAlmostEqual(found["repeat_rate"], max(p_one, 1 - p_one), places=6)

    def test_memory_raises_the_repeat_rate(self):
        offsets = (0.3, -0.5, 0.8, 0.1)
        plain = health.stream_figures([Latch(d, 0.0, SIGMA) for d in offsets])
        sticky = health.stream_figures([Latch(d, 0.2, SIGMA) for d in offsets])
        self.assertGreater(sticky["repeat_rate"], plain["repeat_rate"])
        self.assertGreater(sticky["p11"], sticky["p01"])
        self.assertLess(health.min_entropy(sticky), health.min_entropy(plain))

    def test_unbiased_latches_give_full_entropy(self):
        found = health.stream_figures([Latch(0.0, 0.0, SIGMA)] * 4)
        self.assertAlmostEqual(health.min_entropy(found), 1.0, places=9)


class Rates(unittest.TestCase):
    def test_repetition_rate_against_the_counted_test(self):
        rng = random.Random(5)
        bits = [rng.getrandbits(1) for _ in range(200000)]
        predicted = health.rct_rate(8, 0.5, 0.5) * len(bits)
        self.assertLess(abs(run_rct(bits, 8) - predicted), 4 * math.sqrt(predicted))

    def test_repetition_rate_of_a_markov_source(self):
        rng = random.Random(6)
        bit, bits = 0, []
        for _ in range(200000):
            bits.append(bit)
            bit = int(rng.random() < (0.7 if bit else 0.4))
        predicted = health.rct_rate(10, 0.4, 0.7) * len(bits)
        self.assertLess(abs(run_rct(bits, 10) - predicted), 4 * math.sqrt(predicted))

    def test_unbiased_repetition_rate_at_full_entropy(self):
        # R34: about 24 failures a second at 50 MHz for a cutoff of 21
        self.assertAlmostEqual(health.rct_rate(21, 0.5, 0.5) * 50e6, 23.84, places=1)

    def test_proportion_window_at_full_entropy(self):
        failed, length = health.apt_window(589, 0.5, 0.5)
        self.assertAlmostEqual(failed, health.binomial_upper(1023, 0.5, 588), places=12)
        self.assertAlmostEqual(length, 1024, places=3)

    def test_a_stuck_source_fails_every_cutoff_samples(self):
        self.assertAlmostEqual(health.rct_rate(20, 0.0, 0.0), 1 / 20, places=9)
        failed, length = health.apt_window(300, 0.0, 0.0)
        self.assertAlmostEqual(failed, 1.0)
        self.assertAlmostEqual(length, 300)

    def test_alarm_rate(self):
        self.assertEqual(health.alarm_rate(1e-3, 100, 1), 1e-3)
        # two failures within 100 samples: the second in the other 99
        expected = 1e-6 * (1 - math.exp(-1e-6 * 99))
        self.assertAlmostEqual(health.alarm_rate(1e-6, 100, 2) / expected, 1, places=3)
        self.assertLess(health.alarm_rate(1e-6, 100, 3), health.alarm_rate(1e-6, 100, 2))

    def test_alarm_count_meets_its_years(self):
        count = health.alarm_count_for(2 ** -20, 16384)
        per_year = health.RATE_HZ * health.YEAR_S
        self.assertLessEqual(health.alarm_rate(2 ** -20, 16384, count) * per_year * 10, 1)
        self.assertGreater(health.alarm_rate(2 ** -20, 16384, count - 1) * per_year * 10, 1)

    def test_detection_limit(self):
        p = health.detection_p(589)
        self.assertAlmostEqual(health.binomial_upper(1023, p, 588), 0.5, places=3)


class Defaults(unittest.TestCase):
    def test_defaults_follow_from_the_worst_group(self):
        found = health.defaults()
        self.assertEqual(found["rct_cutoff"], health.rct_cutoff(found["entropy"]))
        self.assertEqual(found["apt_cutoff"], health.apt_cutoff(found["entropy"]))
        self.assertEqual(found["alarm_window"], 16 * 1024)
        self.assertLess(found["entropy"], 1)

    def test_the_logic_and_the_reset_test_state_the_same_defaults(self):
        found = health.defaults()
        values = [found[key] for key in ("rct_cutoff", "apt_cutoff", "alarm_window", "alarm_count")]
        with open(os.path.join(ROOT, "rtl", "hual_logic.sv")) as source:
            self.assertIn("defaults {}, {}, {} and {},".format(*values), source.read())
        with open(os.path.join(ROOT, "tb", "hual_vn4w_reset_tb.sv")) as source:
            text = source.read()
        for port, value in zip(("rct_cutoff", "apt_cutoff", "alarm_window", "alarm_count"), values):
            self.assertRegex(text, rf"\.{port}\s+\(\d+'d{value}\)")

    def test_the_worst_group_is_no_better_than_the_one_at_ss(self):
        worst = health.stream_figures(health.group_latches(health.WORST))
        slow = health.stream_figures(health.group_latches(health.WORST_SS))
        self.assertLessEqual(health.min_entropy(worst), health.min_entropy(slow))


GROUP_LINE = "group {g} 1.07E-08 9.5E-10\n"
LATCH_LINE = "latch {n} {g} {xp} {xm} {xp} {xm} {inside} 0.1 0.08 20 0 2e-9 2e-9 1\n"


class Runs(unittest.TestCase):
    def write_run(self, folder, inside=1):
        os.makedirs(folder)
        with open(os.path.join(folder, "noise.log"), "w") as out:
            out.write("vm_v = 0.7\nvn_mv = 0.65\n")
        with open(os.path.join(folder, "groups.log"), "w") as out:
            out.write("search 6 0\n")
            for g in range(3):
                out.write(GROUP_LINE.format(g=g))
            for n in range(12):
                d = 0.2 * (n % 4) + 0.5 * (n // 4)
                out.write(LATCH_LINE.format(n=n, g=n // 4, xp=d - 0.1, xm=d + 0.1,
                                            inside=inside if n == 5 else 1))

    def test_reads_groups_and_finds_the_worst(self):
        with tempfile.TemporaryDirectory() as top:
            folder = os.path.join(top, "ss_sample_1")
            self.write_run(folder)
            groups = health.read_run(folder)
            self.assertEqual(len(groups), 3)
            self.assertEqual(groups[1]["sigma"], 0.65)
            d, r = groups[1]["latches"][1]
            self.assertAlmostEqual(d, 0.7)
            self.assertAlmostEqual(r, 0.1)
            self.assertEqual(health.worst_of(groups)["run"], "ss_sample_1 group 2")

    def test_a_latch_without_flip_point_fails(self):
        with tempfile.TemporaryDirectory() as top:
            folder = os.path.join(top, "tt_sample_1")
            self.write_run(folder, inside=0)
            with self.assertRaises(health.CutoffError):
                health.read_run(folder)


if __name__ == "__main__":
    unittest.main()
