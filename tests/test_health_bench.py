import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import health_bench
import health_check
import health_cutoffs
from hual_model import Processor

RESULTS = """result startup samples=4096 ready_at=1023 held_words=0 mismatched=0 failures=0
result startup_retry samples=4096 ready_at=2047 rct_failures=1 held_words=0
result startup_stuck samples=2048 ready_at=-1 held_words=0 alarm_at=203 words=0
result stuck0 samples=2560 fault_at=1536 fail_at=1569 second_fail_at=1603 alarm_at=1739 held_words=0
result stuck1 samples=2560 fault_at=1536 fail_at=1560 second_fail_at=1594 alarm_at=1730 held_words=1
result biased samples=9728 fault_at=1536 fail_at=2966 alarm_at=8658 held_words=0
result markov samples=20000 failures=0 mismatched=2 held_words=0
result worst samples=20000 failures=1 mismatched=0 held_words=0
result unbiased samples=20000 failures=0 mismatched=0 held_words=0
result counting samples=300000 rct_failures=594 apt_failures=77
"""

LIMITS = {"rct_cutoff": 34}
PREDICTED = {"rct": 587.0, "apt": 84.5}

VERDICTS = """<testsuites><testsuite name="all">
{cases}
</testsuite></testsuites>
"""


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as out:
            out.write(text)
        return path


class Monitor(unittest.TestCase):
    def test_events_are_counted_in_samples(self):
        monitor = health_check.Monitor()
        # edge 0 holds no sample; edge n holds samples 0 .. n - 1
        rows = [(False, "", 0, 0, 0, 0), (False, "", 0, 0, 0, 0), (False, "", 1, 0, 0, 0),
                (True, "01", 1, 0, 1, 0), (True, "1", 1, 1, 1, 1), (True, "0", 1, 1, 2, 1)]
        for row in rows:
            monitor.sample(*row)
        self.assertEqual(monitor.ready_at, 1)
        self.assertEqual(monitor.alarm_at, 3)
        self.assertEqual(monitor.rct_at, [2, 4])
        self.assertEqual(monitor.apt_at, [3])
        # the word at edge 4 was registered while the alarm was still low
        self.assertEqual(monitor.words, ["01", "1"])
        self.assertEqual(monitor.held_words, 1)

    def test_words_before_start_up_are_held(self):
        monitor = health_check.Monitor()
        monitor.sample(True, "11", 0, 0, 0, 0)
        monitor.sample(True, "11", 0, 0, 0, 0)
        self.assertEqual(monitor.words, [])
        self.assertEqual(monitor.held_words, 2)


class Words(unittest.TestCase):
    def test_reference_words(self):
        words = health_check.reference_words("0001" "0000" "0011" "0110", Processor())
        self.assertEqual(words, ["00", "1", "1001"])

    def test_mismatches_count_missing_and_extra_words(self):
        self.assertEqual(health_check.mismatches(["1", "01"], ["1", "01"]), 0)
        self.assertEqual(health_check.mismatches(["1", "00"], ["1", "01"]), 1)
        self.assertEqual(health_check.mismatches(["1"], ["1", "01", "0"]), 2)


class Results(Files):
    def test_figures(self):
        results = health_check.read_results(self.write("results.txt", RESULTS))
        found, misses = health_check.figures(results, LIMITS, PREDICTED)
        self.assertEqual(found["stuck0_latency"], 34)
        self.assertEqual(found["stuck1_latency"], 25)
        self.assertEqual(found["stuck0_period"], 34)
        self.assertEqual(found["stuck_period_error"], 0)
        self.assertEqual(found["biased_latency"], 1431)
        self.assertEqual(found["startup_stuck_alarm_latency"], 204)
        self.assertEqual(found["detection_misses"], 0)
        self.assertEqual(misses, [])
        self.assertEqual(found["startup_samples"], 1024)
        self.assertEqual(found["startup_retry_samples"], 2048)
        self.assertEqual(found["held_words"], 1)
        self.assertEqual(found["word_mismatches"], 2)
        self.assertEqual(found["false_failures"], 1)
        self.assertAlmostEqual(found["rct_count_ratio"], 594 / 587.0)
        self.assertAlmostEqual(found["apt_count_ratio"], 77 / 84.5)

    def test_late_or_missing_detections_are_misses(self):
        text = (RESULTS.replace("fail_at=1569", "fail_at=1570")
                .replace("fail_at=2966", "fail_at=-1")
                .replace("ready_at=-1 held_words=0 alarm_at=203", "ready_at=1500 held_words=0 alarm_at=203"))
        results = health_check.read_results(self.write("results.txt", text))
        found, misses = health_check.figures(results, LIMITS, PREDICTED)
        self.assertEqual(misses, ["stuck0", "biased", "startup_stuck"])
        self.assertEqual(found["detection_misses"], 3)
        self.assertEqual(found["biased_latency"], -1)

    def test_a_stuck_source_that_fails_once_has_no_period(self):
        text = RESULTS.replace("second_fail_at=1603", "second_fail_at=-1")
        results = health_check.read_results(self.write("results.txt", text))
        found, _ = health_check.figures(results, LIMITS, PREDICTED)
        self.assertEqual(found["stuck0_period"], -1)
        self.assertEqual(found["stuck_period_error"], 35)

    def test_garbled_missing_or_repeated_results_fail(self):
        lines = RESULTS.splitlines(keepends=True)
        for text in ["".join(lines[1:]), RESULTS + lines[0], RESULTS.replace("failures=0", "failures=x", 1),
                     RESULTS.replace(" words=0", ""), RESULTS + "result other samples=1\n"]:
            with self.subTest(text=text[:60]), self.assertRaises(health_check.CheckError):
                health_check.read_results(self.write("results.txt", text))

    def test_no_prediction_fails(self):
        results = health_check.read_results(self.write("results.txt", RESULTS))
        with self.assertRaises(health_check.CheckError):
            health_check.figures(results, LIMITS, {"rct": 0.0, "apt": 84.5})


class Verdicts(Files):
    def cases(self, failed=()):
        return "\n".join(f'<testcase name="test_{name}" classname="health_cocotb">'
                         + ('<failure message="x"/>' if name in failed else "") + "</testcase>"
                         for name in health_check.TESTS)

    def test_every_test_finished(self):
        health_check.read_verdicts(self.write("r.xml", VERDICTS.format(cases=self.cases())))

    def test_a_crashed_or_missing_test_fails(self):
        for text in [VERDICTS.format(cases=self.cases(failed=("biased",))),
                     VERDICTS.format(cases=self.cases().replace("test_counting", "test_other")),
                     "<testsuites"]:
            with self.subTest(text=text[-80:]), self.assertRaises(health_check.CheckError):
                health_check.read_verdicts(self.write("r.xml", text))


class Command(unittest.TestCase):
    def test_needs_its_run_folder(self):
        saved = os.environ.pop("SIGNOFF_DIR", None)
        self.addCleanup(lambda: saved is None or os.environ.__setitem__("SIGNOFF_DIR", saved))
        self.assertEqual(health_bench.main(["health_bench.py"]), 2)

    def test_plan(self):
        found, settings = health_bench.plan()
        self.assertEqual(settings["defaults"]["rct_cutoff"], found["rct_cutoff"])
        self.assertEqual(settings["lowered"]["rct_cutoff"], health_bench.LOWERED_RCT)
        self.assertGreater(settings["p_biased"], found["detect_p_half"])
        slow = health_cutoffs.stream_figures(health_cutoffs.group_latches(health_cutoffs.WORST_SS))
        self.assertEqual((settings["markov_p01"], settings["markov_p11"]), (slow["p01"], slow["p11"]))


if __name__ == "__main__":
    unittest.main()
