import json

import vn_check
from vn_check import CheckError, format_result

WINDOW = 1024

TESTS = ["startup", "startup_retry", "startup_stuck", "stuck0", "stuck1", "biased", "markov", "worst",
         "unbiased", "counting"]

# every test writes these; -1 stands for an event that never came
FIELDS = {
    "startup": ("samples", "ready_at", "held_words", "mismatched", "failures"),
    "startup_retry": ("samples", "ready_at", "rct_failures", "held_words"),
    "startup_stuck": ("samples", "ready_at", "held_words", "alarm_at", "words"),
    "stuck0": ("samples", "fault_at", "fail_at", "second_fail_at", "alarm_at", "held_words"),
    "stuck1": ("samples", "fault_at", "fail_at", "second_fail_at", "alarm_at", "held_words"),
    "biased": ("samples", "fault_at", "fail_at", "alarm_at", "held_words"),
    "markov": ("samples", "failures", "mismatched", "held_words"),
    "worst": ("samples", "failures", "mismatched", "held_words"),
    "unbiased": ("samples", "failures", "mismatched", "held_words"),
    "counting": ("samples", "rct_failures", "apt_failures"),
}


class Monitor:
    """What the logic showed at each falling edge, counted from the first one
    after the reset release, when the counts hold samples 0 .. edge - 1."""

    def __init__(self):
        self.edge = 0
        self.words = []
        self.held_words = 0
        self.ready_at = -1
        self.alarm_at = -1
        self.rct_at = []
        self.apt_at = []
        self.last = (0, 0, 0, 0)

    def sample(self, valid, word, ready, alarm, rct, apt):
        """word: the bits as a string when valid; ready and alarm as they stood
        at the edge before decide whether this word was held."""
        was_ready, was_alarm, was_rct, was_apt = self.last
        if valid:
            if was_ready and not was_alarm:
                self.words.append(word)
            else:
                self.held_words += 1
        # the sample that the edge's counts take in last
        taken = self.edge - 1
        if ready and self.ready_at < 0:
            self.ready_at = taken
        if alarm and self.alarm_at < 0:
            self.alarm_at = taken
        if rct > was_rct:
            self.rct_at.append(taken)
        if apt > was_apt:
            self.apt_at.append(taken)
        self.last = (ready, alarm, rct, apt)
        self.edge += 1


def reference_words(bits, processor):
    return [word for word in map(processor.push, bits) if word]


def mismatches(found, expected):
    differ = sum(a != b for a, b in zip(found, expected))
    return differ + abs(len(found) - len(expected))


def read_results(path):
    return vn_check.read_result_lines(path, TESTS, lambda name, counts: FIELDS[name], signed=True)


def read_verdicts(path, names=TESTS):
    """Whether each test ran to its end, from cocotb's results file. The tests
    assert nothing about the figures, so a failed test is a crash."""
    verdicts = vn_check.read_verdicts(path, names)
    broken = [name for name in names if not verdicts[name]]
    if broken:
        raise CheckError(f"{path}: tests did not finish: {', '.join(broken)}")


def latency(at, start):
    """Samples from the first faulty one to the failure, that one included;
    -1 when the failure never came."""
    return at - start + 1 if at >= start else -1


def figures(results, limits, predicted):
    """The bench's figures from the tests' counts.

    limits: rct_cutoff, the deadlines of each detection; predicted: the
    computed repetition and proportion failures of the counting run."""
    out = {}
    misses = []
    for name in ("stuck0", "stuck1"):
        found = results[name]
        out[f"{name}_latency"] = latency(found["fail_at"], found["fault_at"])
        out[f"{name}_period"] = (found["second_fail_at"] - found["fail_at"]
                                 if found["second_fail_at"] >= 0 <= found["fail_at"] else -1)
        out[f"{name}_alarm_latency"] = latency(found["alarm_at"], found["fault_at"])
        if not 0 < out[f"{name}_latency"] <= limits["rct_cutoff"]:
            misses.append(name)
    periods = [out[f"{name}_period"] for name in ("stuck0", "stuck1")]
    out["stuck_period_error"] = max(abs(period - limits["rct_cutoff"]) for period in periods)
    biased = results["biased"]
    out["biased_latency"] = latency(biased["fail_at"], biased["fault_at"])
    out["biased_alarm_latency"] = latency(biased["alarm_at"], biased["fault_at"])
    if not 0 < out["biased_latency"] <= 2 * WINDOW:
        misses.append("biased")
    stuck = results["startup_stuck"]
    out["startup_stuck_alarm_latency"] = stuck["alarm_at"] + 1 if stuck["alarm_at"] >= 0 else -1
    if stuck["ready_at"] >= 0 or stuck["words"] or stuck["alarm_at"] < 0:
        misses.append("startup_stuck")
    out["detection_misses"] = len(misses)
    for name in ("startup", "startup_retry"):
        ready_at = results[name]["ready_at"]
        out[f"{name}_samples"] = ready_at + 1 if ready_at >= 0 else -1
    out["held_words"] = sum(found.get("held_words", 0) for found in results.values())
    out["word_mismatches"] = sum(results[name]["mismatched"]
                                 for name in ("startup", "markov", "worst", "unbiased"))
    for name in ("markov", "worst", "unbiased"):
        out[f"{name}_failures"] = results[name]["failures"]
    out["false_failures"] = sum(results[name]["failures"]
                                for name in ("startup", "markov", "worst", "unbiased"))
    counting = results["counting"]
    for test in ("rct", "apt"):
        if predicted[test] <= 0:
            raise CheckError(f"predicted {test} failures {predicted[test]} is not positive")
        out[f"{test}_count"] = counting[f"{test}_failures"]
        out[f"{test}_count_predicted"] = predicted[test]
        out[f"{test}_count_ratio"] = counting[f"{test}_failures"] / predicted[test]
    return out, misses


def write_settings(path, settings):
    with open(path, "w") as out:
        json.dump(settings, out, indent=1)


def read_settings(path):
    with open(path) as source:
        return json.load(source)
