import itertools
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from fractions import Fraction

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import hual_model as model


class Fixed:
    def __init__(self, p):
        self.p = p

    def p_one(self):
        return self.p


def latch_line(n, group, xp=-0.5, xm=0.5, yp=-0.1, ym=0.1, inside=1, t_up=5e-9, t_down=4e-9,
               right=1):
    return (f"latch {n} {group} {xp} {xm} {yp} {ym} {inside} 1.0 0.045 21.0 0.01 "
            f"{t_up} {t_down} {right}")


def groups_text(groups, **latch):
    lines = [f"group {g} 1.09e-08 8.2e-10" for g in range(groups)]
    lines += [latch_line(n, n // model.PER_GROUP, **latch) for n in range(groups * model.PER_GROUP)]
    return "\n".join(lines) + "\n"


class Statistics(unittest.TestCase):
    def test_phi(self):
        self.assertEqual(model.phi(0), 0.5)
        self.assertAlmostEqual(model.phi(1.959964), 0.975, places=6)
        self.assertAlmostEqual(model.phi(-1), 1 - model.phi(1), places=12)

    def test_sign_of_offset(self):
        # a flip point above zero needs a positive imbalance: fewer ones
        self.assertLess(model.Latch(1.0, 0, 0.6).p_one(), 0.5)
        self.assertGreater(model.Latch(-1.0, 0, 0.6).p_one(), 0.5)
        self.assertAlmostEqual(model.Latch(0.6, 0, 0.6).p_one(), model.phi(-1), places=12)

    def test_sign_of_memory(self):
        # a positive residual pushes the next decision the way of the last
        latch = model.Latch(0.0, 0.3, 0.6)
        self.assertAlmostEqual(latch.p_after(1), model.phi(0.5), places=12)
        self.assertAlmostEqual(latch.p_after(0), model.phi(-0.5), places=12)
        self.assertAlmostEqual(latch.p_one(), 0.5, places=12)

    def test_markov_stationary(self):
        latch = model.Latch(0.2, 0.1, 0.5)
        rise, stay = latch.p_after(0), latch.p_after(1)
        p = latch.p_one()
        self.assertAlmostEqual(p, (1 - p) * rise + p * stay, places=12)

    def test_noise_must_be_positive(self):
        with self.assertRaises(ValueError):
            model.Latch(0.1, 0, 0)

    def test_piling_up_against_enumeration(self):
        ps = [0.6, 0.7, 0.8, 0.9]
        self.assertAlmostEqual(model.xor_bias([Fixed(p) for p in ps]), 8 * 0.1 * 0.2 * 0.3 * 0.4,
                               places=12)
        ones = 0.0
        for bits in itertools.product((0, 1), repeat=4):
            prob = math.prod(p if b else 1 - p for p, b in zip(ps, bits))
            ones += prob if sum(bits) % 2 else 0
        self.assertAlmostEqual(model.xor_bias([Fixed(p) for p in ps]), abs(ones - 0.5), places=12)

    def test_one_fair_latch_clears_the_bias(self):
        self.assertEqual(model.xor_bias([Fixed(0.9), Fixed(0.5), Fixed(0.1), Fixed(0.99)]), 0)

    def test_median_both_orders(self):
        values = [0.4, 0.1, 0.3, 0.2]
        self.assertAlmostEqual(model.median(values), 0.25)
        self.assertAlmostEqual(model.median(values[::-1]), 0.25)
        self.assertEqual(model.median([3, 1, 2]), 2)
        for order in (values, values[::-1]):
            self.assertEqual(order[model.upper_median_index(order)], 0.3)
        with self.assertRaises(ValueError):
            model.median([])


class PostProcessor(unittest.TestCase):
    def test_exact_efficiency(self):
        self.assertEqual(model.efficiency(Fraction(1, 2)), Fraction(15, 32))
        self.assertLess(model.efficiency(Fraction(3, 4)), Fraction(15, 32))
        self.assertEqual(model.efficiency(0), 0)

    def test_tables(self):
        self.assertEqual(len(model.DIRECT), 16)
        for block, (bits, flag) in model.DIRECT.items():
            weight = block.count("1")
            self.assertEqual(len(bits), {0: 0, 1: 2, 2: 1, 3: 2, 4: 0}[weight])
            self.assertEqual(flag is not None, weight == 2)
        # each group's members get distinct codes
        for weight in range(5):
            codes = [v for b, v in model.DIRECT.items() if b.count("1") == weight]
            self.assertEqual(len(set(codes)), len(codes))
        self.assertEqual(model.WAITING[(2, 2)], "")
        self.assertEqual(sorted(v for v in model.WAITING.values() if v),
                         [format(i, "03b") for i in range(8)])

    def test_processor_waits_for_two_flags(self):
        processor = model.Processor()
        words = [processor.push(b) for b in "0011" + "1100"]
        self.assertEqual(words[3], "1")
        self.assertEqual(words[7], "0" + model.WAITING[(0, 2)])
        with self.assertRaises(ValueError):
            processor.push("x")

    def test_independent_source_gives_full_entropy(self):
        latches = [model.Latch(d, 0.0, 0.6) for d in (0.3, -0.8, 1.1, 0.2)]
        self.assertAlmostEqual(model.hmin_per_bit(model.word_distribution(latches)), 1.0, places=9)

    def test_memory_lowers_the_entropy(self):
        latches = [model.Latch(0.0, 0.4, 0.6) for _ in range(4)]
        self.assertLess(model.hmin_per_bit(model.word_distribution(latches)), 0.99)

    def test_far_flip_points_settle(self):
        # the middle group of planted fault 2 at ss: every flip point 4.5 to
        # 5.5 sigma off, so blocks that give bits are 1e-5 of all
        latches = [model.Latch(d, r, 0.628) for d, r in
                   ((2.8516, 0.0781), (3.4375, 0.0391), (2.9688, 0.0391), (3.1641, 0.0781))]
        words = model.word_distribution(latches)
        self.assertGreater(sum(words.values()), 0)
        self.assertLess(sum(words.values()), 1e-4)
        self.assertLessEqual(model.hmin_per_bit(words), 1.0)

    def test_alternating_source_settles(self):
        # a memory that flips every decision makes a chain of period 2
        latches = [model.Latch(0.0, -5.0, 0.6)] + [model.Latch(0.0, 0.0, 0.6) for _ in range(3)]
        words = model.word_distribution(latches)
        self.assertAlmostEqual(model.hmin_per_bit(words), 1.0, places=9)

    def test_stationary_of_a_known_chain(self):
        # two states, 0 -> 1 with 0.2 and 1 -> 0 with 0.6: shares 0.75 and 0.25
        moves = {0: [(0, 0.8, ""), (1, 0.2, "")], 1: [(0, 0.6, ""), (1, 0.4, "")]}
        shares = model.stationary([0, 1], moves)
        self.assertAlmostEqual(shares[0], 0.75, places=12)
        self.assertAlmostEqual(shares[1], 0.25, places=12)
        swapped = model.stationary([1, 0], moves)
        self.assertAlmostEqual(swapped[0], 0.75, places=12)

    def test_hmin_picks_the_worst_length(self):
        # one bit: 0.74 per bit; two bits, only two of four words: 0.5 per bit
        words = {"0": 0.3, "1": 0.2, "00": 0.25, "01": 0.25}
        self.assertAlmostEqual(model.hmin_per_bit(words), 0.5)
        reordered = dict(reversed(list(words.items())))
        self.assertAlmostEqual(model.hmin_per_bit(reordered), 0.5)
        with self.assertRaises(ValueError):
            model.hmin_per_bit({})


class Resolution(unittest.TestCase):
    def test_known_answer(self):
        # two e-folds before the footer, two more to the level, then the tail
        level = 200e-6
        t = model.tres_predicted(1e-9, 0.5e-9, 2e-9, level * math.exp(-4), 0.5e-9, level)
        self.assertAlmostEqual(t, 2e-9 + 1e-9 + 0.5e-9, delta=1e-15)

    def test_start_above_the_level(self):
        level = 200e-6
        t = model.tres_predicted(1e-9, 0.5e-9, 0.0, level * math.exp(1), 1e-9, level)
        self.assertAlmostEqual(t, 0.5e-9, delta=1e-15)

    def test_bad_input(self):
        with self.assertRaises(ValueError):
            model.tres_predicted(0, 1e-9, 1e-9, 1e-3, 1e-9)
        with self.assertRaises(ValueError):
            model.tres_predicted(1e-9, 1e-9, 1e-9, 1e-3, -1e-9)


class Reading(unittest.TestCase):
    def test_reads_every_latch(self):
        groups, latches = model.read_groups(groups_text(2), 2)
        self.assertEqual(len(latches), 8)
        self.assertAlmostEqual(groups[1]["footer"], 8.2e-10)
        self.assertEqual(latches[5]["group"], 1)
        self.assertAlmostEqual(latches[5]["xp"], -0.5)
        self.assertAlmostEqual(latches[5]["yp"], -0.1)
        self.assertAlmostEqual(latches[5]["ym"], 0.1)
        self.assertAlmostEqual(latches[5]["t_down"], 4e-9)

    def test_missing_latch_fails(self):
        text = groups_text(2).replace(latch_line(3, 0) + "\n", "")
        with self.assertRaises(model.ModelError):
            model.read_groups(text, 2)

    def test_garbled_lines_fail(self):
        with self.assertRaises(model.ModelError):
            model.read_groups(groups_text(1).replace("0.045", "0.0x5"), 1)
        with self.assertRaises(model.ModelError):
            model.read_groups(groups_text(1).replace("0.045 ", ""), 1)
        with self.assertRaises(model.ModelError):
            model.read_groups(groups_text(1).replace("1.09e-08 8.2e-10", "1.09e-08 nan"), 1)
        # the old line, with one pair flip point, is one field short
        old = groups_text(1).replace(" -0.1 0.1 ", " 0.0 ")
        with self.assertRaises(model.ModelError):
            model.read_groups(old, 1)

    def test_read_search(self):
        self.assertEqual(model.read_search("x\nsearch 11 0\n"), (11, 0))
        self.assertEqual(model.read_search("search 16 2\n"), (16, 2))
        for bad in ("", "search 11 0\nsearch 11 0\n", "search 11\n", "search 11 0 0\n",
                    "search 0 0\n", "search 17 0\n", "search 9.5 0\n", "search x 0\n",
                    "search 16 -1\n", "search 16 0.5\n"):
            with self.assertRaises(model.ModelError, msg=bad):
                model.read_search(bad)

    def test_read_value(self):
        self.assertEqual(model.read_value("x\nvn_mv = 0.61\n", "vn_mv"), 0.61)
        with self.assertRaises(model.ModelError):
            model.read_value("vn_mv = \n", "vn_mv")
        with self.assertRaises(model.ModelError):
            model.read_value("vn_mv = 1\nvn_mv = 2\n", "vn_mv")


class Evaluation(unittest.TestCase):
    def test_figures(self):
        groups, latches = model.read_groups(groups_text(3), 3)
        figures, biases = model.evaluate(groups, latches, 0.6, 1e-9, 0.5e-9, 1e-9)
        # flip points -0.5 after a 1 and +0.5 after a 0: d = 0, memory 0.5 mV
        self.assertAlmostEqual(figures["bias_median"], 0, places=12)
        self.assertAlmostEqual(figures["memory_median_mv"], 0.5)
        self.assertAlmostEqual(figures["offset_noise_ratio"], 0)
        self.assertLess(figures["hmin_post"], 1)
        predicted = model.tres_predicted(1e-9, 0.5e-9, 8.2e-10, 0.2e-3, 1e-9)
        self.assertAlmostEqual(figures["tres_error_pct"], abs(predicted - 5e-9) / 5e-9 * 100)

    def test_offset_sets_the_bias(self):
        groups, latches = model.read_groups(groups_text(1, xp=0.6, xm=0.6, yp=-0.5, ym=-0.1), 1)
        figures, _ = model.evaluate(groups, latches, 0.6, 1e-9, 0.5e-9, 1e-9)
        e = model.phi(-1) - 0.5
        self.assertAlmostEqual(figures["bias_median"], 8 * e ** 4, places=12)
        # the main figure takes the pair's own flip point, the mean of its flip
        # points after a 1 and after a 0 (-0.3 mV), not Q's: 0.3/(2*0.6)
        self.assertAlmostEqual(figures["offset_noise_ratio"], 0.25)
        # the pair's memory: its flip point after a 0 less that after a 1, halved
        self.assertAlmostEqual(figures["pair_memory_median_mv"], 0.2)
        self.assertAlmostEqual(figures["memory_median_mv"], 0.0)

    def test_wrong_decisions_leave_no_resolution_figure(self):
        groups, latches = model.read_groups(groups_text(1, right=0), 1)
        figures, _ = model.evaluate(groups, latches, 0.6, 1e-9, 0.5e-9, 1e-9)
        self.assertEqual(figures["tres_latches"], 0)
        self.assertEqual(figures["tres_error_pct"], 1e6)

    def test_flip_point_beyond_the_bound(self):
        groups, latches = model.read_groups(groups_text(1, inside=0), 1)
        figures, _ = model.evaluate(groups, latches, 0.6, 1e-9, 0.5e-9, 1e-9)
        self.assertAlmostEqual(figures["bias_median"], 0.5)


# known flip points (mV) of Q after a 1 and after a 0, and of the pair after a
# 1 and after a 0
FLIPS = {
    0: (-0.83, 0.77, -0.41, 0.52),    # Q's memory larger than the pair's
    1: (0.3, 0.3, 0.3, 0.3),          # Q and the pair alike
    2: (12.0, 12.0, 12.0, 12.0),      # beyond the bound
    3: (-3.0, 2.9, 1.3, -1.2),        # apart from the first trial, pair memory negative
    4: (0.5, 0.6, 1.6, 1.7),          # the pair beyond the window around Q's flip points
}


def run_search(flips, gain=0.05, lead=0.0, k=None):
    """The search's control lines on a stand-in for the group deck: each latch
    decides 1 when its trial is above the flip point that belongs to it, and
    its A-B grows in proportion to the trial's distance from the pair's
    flip point less lead, the amount by which A-B's zero falls short; k
    gives a latch's volts per mV of the calibration step (0.05 otherwise)."""
    def read(n, j):
        qp, qm, yp, ym = flips[n]
        lines = []
        for slot, flip in ((j, yp), (j + 1, ym)):
            lines += ["let k = 0", f"while k lt {model.READS}", f"let kd = k + {slot * model.READS}",
                      f"let now[kd] = {gain}*(1 + k)*(trial[{slot}] - ({flip}) + ({lead}))", "let k = k + 1", "end"]
        return lines + [f"let dq[{j}] = $tp{n} gt {qp}", f"let dq[{j + 1}] = $tm{n} gt {qm}",
                        f"let dy[{j}] = $tp{n} gt {yp}", f"let dy[{j + 1}] = $tm{n} gt {ym}"]
    lines = ["* search", "V1 a 0 1", "R1 a 0 1k", ".param " + " ".join(f"p{n}=0 m{n}=0" for n in flips),
             ".control"]
    lines += [f"set k{n}_s = {(k or {}).get(n, 0.05)}" for n in flips]
    lines += model.search(list(flips), ["op"], read)
    lines += [f'echo "found {n} $xp{n} $xm{n} $yp{n} $ym{n} $in{n}"' for n in flips]
    lines += [".endc", ".end"]
    with tempfile.TemporaryDirectory() as directory:
        path = os.path.join(directory, "search.sp")
        with open(path, "w") as out:
            out.write("\n".join(lines) + "\n")
        text = subprocess.run(["ngspice", "-b", path], cwd=directory, capture_output=True,
                              text=True, timeout=60).stdout
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "found":
            found[int(fields[1])] = [float(f) for f in fields[2:]]
    return model.read_search(text), found


@unittest.skipUnless(shutil.which("ngspice"), "needs ngspice")
class Search(unittest.TestCase):
    def test_each_flip_point_found(self):
        (runs, wide), found = run_search(FLIPS)
        half = model.SEARCH_WIDTH_MV / 2
        for n in (0, 1, 3, 4):
            *values, inside = found[n]
            self.assertEqual(inside, 1)
            for value, flip in zip(values, FLIPS[n]):
                self.assertLessEqual(abs(value - flip), half + 1e-4, msg=(n, values))
        self.assertEqual(found[2][-1], 0)
        self.assertEqual(found[2][:4], [1e6] * 4)
        self.assertEqual(wide, 1)
        self.assertLessEqual(runs, model.SEARCH_RUNS)

    def test_few_runs_when_q_and_the_pair_agree(self):
        # a linear A-B places the flip point at the first secant step
        (runs, wide), found = run_search({0: (0.3,) * 4, 1: (-0.77,) * 4})
        self.assertEqual(wide, 0)
        self.assertLessEqual(runs, 4)
        self.assertAlmostEqual(found[1][2], -0.77, delta=model.SEARCH_WIDTH_MV / 2)

    def test_a_zero_that_falls_short_still_closes(self):
        # A-B's zero 0.1 mV short of each flip point, as far from the
        # flip point the secant on the growth lands short of it
        (runs, wide), found = run_search({0: (-2.65,) * 4, 1: (0.4,) * 4}, lead=0.1)
        self.assertEqual(wide, 0)
        self.assertLessEqual(runs, 8)
        self.assertAlmostEqual(found[0][2], -2.65, delta=model.SEARCH_WIDTH_MV / 2)
        self.assertAlmostEqual(found[1][3], 0.4, delta=model.SEARCH_WIDTH_MV / 2)

    def test_a_flip_point_past_the_bound_is_tried_there(self):
        (runs, wide), found = run_search({0: (12.0,) * 4, 1: (-15.0,) * 4})
        self.assertEqual((runs, wide), (3, 2))
        self.assertEqual(found[0], [1e6] * 4 + [0])

    def test_a_latch_against_its_step_is_not_searched(self):
        # a broken latch whose A-B moves against the calibration step keeps
        # no runs going; the other latch is searched as before
        (runs, wide), found = run_search({0: (0.3,) * 4, 1: (-0.77,) * 4}, k={0: -0.02})
        self.assertEqual(found[0], [1e6] * 4 + [0])
        self.assertEqual(wide, 1)
        self.assertAlmostEqual(found[1][2], -0.77, delta=model.SEARCH_WIDTH_MV / 2)
        (runs, wide), found = run_search({0: (0.3,) * 4, 1: (-0.77,) * 4}, k={0: -0.02, 1: -0.01})
        self.assertEqual((runs, wide), (1, 2))

    def test_q_past_the_pair_costs_few_runs(self):
        # Q's flip point 0.2 to 0.3 mV past the pair's, as at ss
        (runs, wide), found = run_search({0: (0.21, 0.77, 0.01, 0.50), 1: (-0.12, 0.37, -0.4, 0.12)})
        self.assertEqual(wide, 0)
        self.assertLessEqual(runs, 9)
        self.assertAlmostEqual(found[1][0], -0.12, delta=model.SEARCH_WIDTH_MV / 2)
        self.assertAlmostEqual(found[1][2], -0.4, delta=model.SEARCH_WIDTH_MV / 2)


class Deck(unittest.TestCase):
    def test_four_cycles_trials_after_forced_decisions(self):
        text = model.steps(5, 1, "")
        self.assertEqual(text.count("\n+ "), 4)
        self.assertIn("{2*tper+t1} 0 {2*tper+t1+20p} {p5*0.5m/k5}", text)
        self.assertIn("{4*tper+t1} 0 {4*tper+t1+20p} {m5*0.5m/k5}", text)
        self.assertIn("{-s3*0.5m/k5}", model.steps(5, 1, "-"))

    def test_forcing_signs(self):
        lines = model.control(1).split("\n")
        force = model.FORCE_MV
        search = lines.index(f"while runs lt {model.SEARCH_RUNS}")
        # the search: a 1 forced in cycle 1 before trial p, read in cycle 2 as
        # the decision after a 1, and a 0 in cycle 3 before trial m, read in cycle 4
        setup = lines[lines.index("alterparam s1 = 8"):search]
        self.assertIn(f"alterparam s1 = {force:g}", setup)
        self.assertIn(f"alterparam s3 = {-force:g}", setup)
        self.assertNotIn(f"alterparam s1 = {-force:g}", setup)
        body = lines[search:]
        self.assertIn("alterparam p0 = $tp0", body)
        self.assertIn("alterparam m0 = $tm0", body)
        for line in ("let t2 = 2*20e-9 + $t0_s", "let td2 = t2 + 9e-9", "meas tran mq2 find v(nq0) at=$&td2",
                     "meas tran ms2 find sab at=$&td2", "let dq[0] = mq2 gt vh", "let dy[0] = ms2 gt 0",
                     "meas tran ms4 find sab at=$&td4", "let dy[1] = ms4 gt 0"):
            self.assertIn(line, body)
        # the resolution run: a 0 forced before the rising trial 0.2 mV above
        # the pair's flip point after a 0, a 1 before the falling trial below
        # the one after a 1
        after = lines[search:]
        first = after.index(f"alterparam s1 = {-force:g}")
        self.assertEqual(after[first + 1], f"alterparam s3 = {force:g}")
        self.assertIn(f"let x2 = $ym0 + {model.TRES_STEP_MV:g}", after[first:])
        self.assertIn(f"let x4 = $yp0 - {model.TRES_STEP_MV:g}", after[first:])
        self.assertIn("alterparam p0 = $x2_s", after[first:])
        self.assertIn("alterparam m0 = $x4_s", after[first:])


if __name__ == "__main__":
    unittest.main()
