#!/usr/bin/env python3
import argparse
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import hual_model
from hual_model import Latch

ALPHA_LOG2 = 20
WINDOW = 1024
RATE_HZ = 50e6
# the alarm window spans this many proportion windows
ALARM_WINDOWS = 16
ALARM_COUNT_MAX = 15
# mean time between false alarms that the alarm count is chosen for
ALARM_YEARS = 10
YEAR_S = 365.25 * 24 * 3600

# The model's worst group over the three corners (lowest H, memory included)
# and the worst at ss: flip point d and memory r of Q for each latch and the
# noise sigma, in mV. They come from the model bench on the extracted latch
# (run V1 of the design log), two samples at each of tt, ss and ff; --runs
# finds them again in the run folders of such a run.
WORST = {"run": "ff_sample_2 group 1", "sigma": 0.7922,
         "latches": [(-0.7559, -0.0014), (-2.4351, -0.0008), (-1.1295, -0.0009), (-4.3847, -0.0012)]}
WORST_SS = {"run": "ss_sample_1 group 2", "sigma": 0.6334,
            "latches": [(0.8993, -0.0004), (0.3473, -0.0034), (0.8458, 0.0001), (-0.4033, -0.0037)]}


class CutoffError(Exception):
    pass


# the group's XOR stream

def parity(state):
    return bin(state).count("1") % 2


def transitions(latches):
    """P(s -> t) of the latches' joint state, whatever the XOR."""
    step = hual_model.xor_chain(latches)
    return [[a + b for a, b in zip(even, odd)] for even, odd in zip(step[0], step[1])]


def stationary_law(matrix):
    states = list(range(len(matrix)))
    moves = {s: [(t, matrix[s][t], None) for t in states if matrix[s][t] > 0] for s in states}
    law = hual_model.stationary(states, moves)
    return [law[s] for s in states]


def repeat_rate(matrix, steps=4000):
    """Growth per sample of the chance that the XOR keeps its value: the
    spectral radius of the chain kept to same-parity steps. A long run
    of n equal bits has a chance of about this to the power n - 1."""
    size = len(matrix)
    vector = [1.0 / size] * size
    rate = 0.0
    for _ in range(steps):
        new = [0.0] * size
        for s, weight in enumerate(vector):
            if weight:
                row = matrix[s]
                for t in range(size):
                    if parity(t) == parity(s):
                        new[t] += weight * row[t]
        total = sum(new)
        if total == 0:
            return 0.0
        vector = [value / total for value in new]
        if abs(total - rate) < 1e-15:
            return total
        rate = total
    return rate


def stream_figures(latches):
    """P(1), the mean chance of a repeat, the long-run repeat rate and the
    two-state Markov source of the same pairs (P(1 | 0), P(1 | 1))."""
    matrix = transitions(latches)
    law = stationary_law(matrix)
    size = len(matrix)
    pairs = [[0.0, 0.0], [0.0, 0.0]]
    for s in range(size):
        for t in range(size):
            pairs[parity(s)][parity(t)] += law[s] * matrix[s][t]
    p_one = sum(law[s] for s in range(size) if parity(s))
    return {
        "p_one": p_one,
        "p_repeat": pairs[0][0] + pairs[1][1],
        "repeat_rate": repeat_rate(matrix),
        "p01": pairs[0][1] / (pairs[0][0] + pairs[0][1]),
        "p11": pairs[1][1] / (pairs[1][0] + pairs[1][1]),
    }


def min_entropy(figures):
    p_one = figures["p_one"]
    return -math.log2(max(figures["repeat_rate"], p_one, 1 - p_one))


# cutoffs, SP 800-90B sections 4.4.1 and 4.4.2

def rct_cutoff(entropy, alpha_log2=ALPHA_LOG2):
    if not entropy > 0:
        raise CutoffError(f"min-entropy {entropy} is not positive")
    return 1 + math.ceil(alpha_log2 / entropy)


def binomial_upper(n, p, k):
    """P(Binomial(n, p) >= k)."""
    if k <= 0:
        return 1.0
    if k > n:
        return 0.0
    if p <= 0:
        return 0.0
    if p >= 1:
        return 1.0
    logs = [math.lgamma(n + 1) - math.lgamma(i + 1) - math.lgamma(n - i + 1)
            + i * math.log(p) + (n - i) * math.log1p(-p) for i in range(k, n + 1)]
    top = max(logs)
    return math.exp(top) * sum(math.exp(value - top) for value in logs)


def apt_cutoff(entropy, window=WINDOW, alpha_log2=ALPHA_LOG2):
    """1 + the smallest k with P(Binomial(window, 2^-H) <= k) >= 1 - alpha."""
    p = 2.0 ** -entropy
    alpha = 2.0 ** -alpha_log2
    for k in range(window + 1):
        if binomial_upper(window, p, k + 1) <= alpha:
            return k + 1
    return window + 1


# failure rates of the logic's tests on a two-state Markov source

def markov_step(p01, p11):
    return [[1 - p01, p01], [1 - p11, p11]]


def markov_law(p01, p11):
    if p01 + (1 - p11) == 0:
        return [0.5, 0.5]
    one = p01 / (p01 + 1 - p11)
    return [1 - one, one]


def rct_rate(cutoff, p01, p11, tolerance=1e-13, steps=1000000):
    """Repetition failures per sample: a run counter that starts at 1 on
    a change and at 0 after a failure, failing when it reaches the cutoff.

    The counter's law is iterated on the lazy chain (stay with probability
    1/2), whose stationary law is the same, because a stuck source makes
    the plain chain periodic."""
    if cutoff <= 1:
        return 1.0
    step = markov_step(p01, p11)
    law = markov_law(p01, p11)
    # state (last bit, run length 0 .. cutoff - 1)
    dist = [[law[x] if run == 1 else 0.0 for run in range(cutoff)] for x in (0, 1)]
    for count in range(steps):
        new = [[value / 2 for value in row] for row in dist]
        failed = 0.0
        for x in (0, 1):
            for run, weight in enumerate(dist[x]):
                if not weight:
                    continue
                same = weight * step[x][x]
                new[1 - x][1] += weight * step[x][1 - x] / 2
                if run + 1 >= cutoff:
                    failed += same
                    new[x][0] += same / 2
                else:
                    new[x][run + 1] += same / 2
        change = max(abs(a - b) / b for old, now in zip(dist, new) for a, b in zip(now, old) if b)
        dist = new
        if count > 2 * cutoff and change <= tolerance:
            return failed
    raise CutoffError(f"the repetition counter's law did not settle at cutoff {cutoff}")


def apt_window(cutoff, p01, p11, window=WINDOW):
    """Chance that a window fails and the mean length of a window, which
    ends at a failure or after its window samples."""
    step = markov_step(p01, p11)
    law = markov_law(p01, p11)
    failed, length = 0.0, 0.0
    for reference in (0, 1):
        if cutoff <= 1:
            failed += law[reference]
            length += law[reference]
            continue
        # count of the reference's value so far, by the last bit
        dist = [[0.0] * cutoff for _ in (0, 1)]
        dist[reference][1] = law[reference]
        for index in range(1, window):
            new = [[0.0] * cutoff for _ in (0, 1)]
            lost = 0.0
            for x in (0, 1):
                for count, weight in enumerate(dist[x]):
                    if not weight:
                        continue
                    for y in (0, 1):
                        moved = weight * step[x][y]
                        up = count + (y == reference)
                        if up >= cutoff:
                            lost += moved
                        else:
                            new[y][up] += moved
            failed += lost
            length += lost * (index + 1)
            dist = new
        length += sum(map(sum, dist)) * window
    return failed, length


def apt_rate(cutoff, p01, p11, window=WINDOW):
    failed, length = apt_window(cutoff, p01, p11, window)
    return failed / length


def alarm_rate(failure_rate, alarm_window, alarm_count):
    """Alarms per sample: a failure followed by alarm_count - 1 more within
    the alarm window's other samples (Poisson)."""
    if alarm_count <= 1:
        return failure_rate
    mean = failure_rate * (alarm_window - 1)
    term = math.exp(-mean)
    below = 0.0
    for k in range(alarm_count - 1):
        below += term
        term *= mean / (k + 1)
    return failure_rate * max(0.0, 1.0 - below) if mean > 1e-3 else \
        failure_rate * mean ** (alarm_count - 1) / math.factorial(alarm_count - 1)


def alarm_count_for(failure_rate, alarm_window, years=ALARM_YEARS):
    for count in range(1, ALARM_COUNT_MAX + 1):
        if alarm_rate(failure_rate, alarm_window, count) * RATE_HZ * years * YEAR_S <= 1:
            return count
    raise CutoffError(f"no alarm count up to {ALARM_COUNT_MAX} reaches {years} years")


def detection_p(cutoff, window=WINDOW, chance=0.5):
    """Smallest P(1) at which a window fails with the given chance."""
    low, high = 0.5, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        if binomial_upper(window - 1, middle, cutoff - 1) >= chance:
            high = middle
        else:
            low = middle
    return high


# defaults

def group_latches(group):
    return [Latch(d, r, group["sigma"]) for d, r in group["latches"]]


def defaults(worst=None):
    worst = worst or WORST
    figures = stream_figures(group_latches(worst))
    entropy = min_entropy(figures)
    rct = rct_cutoff(entropy)
    apt = apt_cutoff(entropy)
    alarm_window = ALARM_WINDOWS * WINDOW
    bound = 2.0 ** -ALPHA_LOG2 * (1 + 1 / WINDOW)
    return {
        "entropy": entropy, "figures": figures,
        "rct_cutoff": rct, "apt_cutoff": apt,
        "alarm_window": alarm_window,
        "alarm_count": alarm_count_for(bound, alarm_window),
        "failure_bound": bound,
        "detect_p_half": detection_p(apt),
        "detect_p_sure": detection_p(apt, chance=1 - 2.0 ** -ALPHA_LOG2),
    }


def read_run(folder):
    """Latches of every group of one model run folder (groups.log, noise.log)."""
    with open(os.path.join(folder, "noise.log"), errors="replace") as source:
        sigma = hual_model.read_value(source.read(), "vn_mv")
    with open(os.path.join(folder, "groups.log"), errors="replace") as source:
        groups, latches = hual_model.read_groups(source.read(), hual_model.GROUPS)
    found = []
    for g in range(len(groups)):
        members = []
        for latch in latches[g * hual_model.PER_GROUP:(g + 1) * hual_model.PER_GROUP]:
            if latch["inside"] != 1:
                raise CutoffError(f"{folder}: group {g} has a latch without a flip point")
            members.append(((latch["xp"] + latch["xm"]) / 2, (latch["xm"] - latch["xp"]) / 2))
        found.append({"run": f"{os.path.basename(os.path.normpath(folder))} group {g}", "sigma": sigma,
                      "latches": members})
    return found


def worst_of(groups):
    return min(groups, key=lambda group: min_entropy(stream_figures(group_latches(group))))


def show_group(group):
    figures = stream_figures(group_latches(group))
    latches = ", ".join(f"({d:.4f}, {r:.4f})" for d, r in group["latches"])
    print(f"{group['run']}: sigma {group['sigma']:.4f} mV, (d, r) {latches}")
    print(f"  P(1) {figures['p_one']:.5f}, repeat mean {figures['p_repeat']:.5f},"
          f" long-run {figures['repeat_rate']:.5f}, P(1|0) {figures['p01']:.5f},"
          f" P(1|1) {figures['p11']:.5f}, H {min_entropy(figures):.4f}")


def main(argv):
    parser = argparse.ArgumentParser(description="default cutoffs of the health tests")
    parser.add_argument("--runs", nargs="+", help="model run folders to find the worst groups in")
    args = parser.parse_args(argv[1:])
    try:
        if args.runs:
            groups = [group for folder in args.runs for group in read_run(folder)]
            for group in groups:
                show_group(group)
            print("worst:", worst_of(groups)["run"])
            slow = [group for folder in args.runs if "ss_" in os.path.basename(os.path.normpath(folder))
                    for group in read_run(folder)]
            if slow:
                print("worst at ss:", worst_of(slow)["run"])
            return 0
        show_group(WORST)
        if WORST_SS is not WORST:
            show_group(WORST_SS)
        found = defaults()
        for key in ("entropy", "rct_cutoff", "apt_cutoff", "alarm_window", "alarm_count",
                    "failure_bound", "detect_p_half", "detect_p_sure"):
            print(f"{key} = {found[key]:.6g}")
    except (OSError, ValueError, CutoffError, hual_model.ModelError) as error:
        print(f"health_cutoffs: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
