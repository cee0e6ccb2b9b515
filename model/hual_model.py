#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from fractions import Fraction

# 4-bit von Neumann with waiting, direct table: block (x3 first) -> (bits, flag).
# g1 and g3 give two bits, g2 one bit and a base-3 waiting flag, g0 and g4 nothing.
DIRECT = {
    "0000": ("", None), "1111": ("", None),
    "0001": ("00", None), "0010": ("01", None), "0100": ("10", None), "1000": ("11", None),
    "0111": ("00", None), "1011": ("01", None), "1110": ("10", None), "1101": ("11", None),
    "0011": ("1", 0), "0110": ("1", 1), "0101": ("1", 2),
    "1010": ("0", 0), "1001": ("0", 1), "1100": ("0", 2),
}


# waiting table, 3^2 = 2^3 + 2^0: (w1, w2) -> three bits, (2, 2) -> none
def waiting_bits(w1, w2):
    value = 3 * w1 + w2
    return "" if value == 8 else format(value, "03b")


WAITING = {(w1, w2): waiting_bits(w1, w2) for w1 in range(3) for w2 in range(3)}


class Processor:
    """Bit-serial reference of the post-processor: one output word per block."""

    def __init__(self):
        self.held = None
        self.block = ""

    def push(self, bit):
        if bit not in "01" or len(bit) != 1:
            raise ValueError(f"not a bit: {bit!r}")
        self.block += bit
        if len(self.block) < 4:
            return None
        block, self.block = self.block, ""
        return self.word(block)

    def word(self, block):
        bits, flag = DIRECT[block]
        if flag is None:
            return bits
        if self.held is None:
            self.held = flag
            return bits
        bits += WAITING[(self.held, flag)]
        self.held = None
        return bits


# exact extraction efficiency (output bits per input bit) on an independent
# stream with P(1) = p: the six g2 members are equally likely, so a flag pair
# gives three bits with probability 8/9, 4/3 bits per g2 block
def efficiency(p):
    p = Fraction(p)
    q = 1 - p
    two = 4 * p * q ** 3 + 4 * p ** 3 * q
    wait = 6 * p ** 2 * q ** 2
    per_pair = Fraction(sum(len(b) for b in WAITING.values()), len(WAITING))
    return (2 * two + wait * (1 + per_pair / 2)) / 4


def write_table(stream):
    stream.write("# direct: block (x3 first), output bits, waiting flag (- for none)\n")
    for block in sorted(DIRECT):
        bits, flag = DIRECT[block]
        stream.write(f"direct {block} {bits or '-'} {'-' if flag is None else flag}\n")
    stream.write("# waiting: first flag, second flag, output bits\n")
    for (w1, w2), bits in sorted(WAITING.items()):
        stream.write(f"waiting {w1} {w2} {bits or '-'}\n")
    exact = efficiency(Fraction(1, 2))
    stream.write(f"efficiency {exact.numerator}/{exact.denominator}\n")


# latch statistics

def phi(x):
    return (1 + math.erf(x / math.sqrt(2))) / 2


class Latch:
    """One entropy latch: flip point d, memory r and noise sigma, all in mV.

    d and r are the mean and half the difference of the flip points after a
    0 and after a 1. A decision is 1 when the noise, plus what the previous
    decision left, exceeds the flip point: p(1 | last) = Phi((+-r - d)/sigma).
    """

    def __init__(self, d, r, sigma):
        if not sigma > 0:
            raise ValueError(f"noise sigma must be positive, not {sigma}")
        self.d, self.r, self.sigma = d, r, sigma

    def p_after(self, last):
        sign = 1 if last else -1
        return phi((sign * self.r - self.d) / self.sigma)

    def p_one(self):
        """Stationary P(1) of the two-state Markov source."""
        rise = self.p_after(0)
        fall = 1 - self.p_after(1)
        if rise + fall == 0:
            return 0.5
        return rise / (rise + fall)


def xor_bias(latches):
    """|P(1) - 1/2| of the XOR of independent latches (piling-up lemma)."""
    product = 1.0
    for latch in latches:
        product *= latch.p_one() - 0.5
    return 2 ** (len(latches) - 1) * abs(product)


def median(values):
    values = sorted(values)
    if not values:
        raise ValueError("median of nothing")
    middle = len(values) // 2
    if len(values) % 2:
        return values[middle]
    return (values[middle - 1] + values[middle]) / 2


def upper_median_index(values):
    """Index of the upper of the two middle values (the middle one if odd)."""
    order = sorted(range(len(values)), key=lambda i: values[i])
    return order[len(values) // 2]


# the post-processor on a group's XOR stream

def xor_chain(latches):
    """Transition matrices of the XOR output: step[x][s][t] = P(s -> t, XOR of t = x),
    the state s being the latches' last decisions as a bit vector."""
    n = len(latches)
    states = range(2 ** n)
    step = [[[0.0] * 2 ** n for _ in states] for _ in range(2)]
    for s in states:
        for t in states:
            prob = 1.0
            for i, latch in enumerate(latches):
                p1 = latch.p_after((s >> i) & 1)
                prob *= p1 if (t >> i) & 1 else 1 - p1
            step[bin(t).count("1") % 2][s][t] = prob
    return step


def block_chain(latches):
    """For every latch state s and block b: P(block b and end state t | s)."""
    step = xor_chain(latches)
    size = len(step[0])
    chain = {}
    for block in DIRECT:
        matrix = [[1.0 if s == t else 0.0 for t in range(size)] for s in range(size)]
        for bit in block:
            m = step[int(bit)]
            matrix = [[sum(row[k] * m[k][t] for k in range(size)) for t in range(size)]
                      for row in matrix]
        chain[block] = matrix
    return chain


SQUARINGS = 64


def stationary(states, moves):
    """Long-run share of each state, starting from a uniform one.

    The lazy chain (stay with probability 1/2) has the same stationary law
    and no period, so its matrix, squared until it stops changing, holds the
    limit. A plain iteration never settles on a near-deterministic chain,
    such as latches whose flip points lie many sigma off.
    """
    index = {state: i for i, state in enumerate(states)}
    size = len(states)
    matrix = [[0.5 if i == j else 0.0 for j in range(size)] for i in range(size)]
    for state in states:
        row = matrix[index[state]]
        for target, prob, _ in moves[state]:
            row[index[target]] += 0.5 * prob
    for _ in range(SQUARINGS):
        columns = list(zip(*matrix))
        square = [[sum(a * b for a, b in zip(row, column)) for column in columns]
                  for row in matrix]
        # rounding grows with every squaring unless each row is summed back to 1
        square = [[value / sum(row) for value in row] for row in square]
        change = max(abs(a - b) for new, old in zip(square, matrix) for a, b in zip(new, old))
        matrix = square
        if change < 1e-13:
            break
    else:
        raise ValueError("the post-processor's state distribution did not settle")
    return {state: sum(row[index[state]] for row in matrix) / size for state in states}


def word_distribution(latches):
    """Stationary distribution of the post-processor's words, by length.

    The state at a block boundary is the latches' last decisions and the held
    waiting flag (None, 0, 1 or 2).
    """
    chain = block_chain(latches)
    size = len(next(iter(chain.values())))
    flags = [None, 0, 1, 2]
    states = [(s, f) for s in range(size) for f in flags]
    moves = {}
    for s, f in states:
        out = []
        for block, matrix in chain.items():
            processor = Processor()
            processor.held = f
            word = processor.word(block)
            for t in range(size):
                if matrix[s][t] > 0:
                    out.append(((t, processor.held), matrix[s][t], word))
        moves[(s, f)] = out

    pi = stationary(states, moves)
    words = {}
    for state, weight in pi.items():
        for _, prob, word in moves[state]:
            if word:
                words[word] = words.get(word, 0.0) + weight * prob
    return words


def hmin_per_bit(words):
    """Min-entropy per output bit: the worst word length n of H_min(W | n)/n."""
    by_length = {}
    for word, prob in words.items():
        by_length.setdefault(len(word), {})[word] = prob
    if not by_length:
        raise ValueError("the post-processor gives no output")
    worst = math.inf
    for length, group in by_length.items():
        total = sum(group.values())
        worst = min(worst, -math.log2(max(group.values()) / total) / length)
    return worst


# resolution

def tres_predicted(tau_before, tau_after, footer_delay, start, tail, level=200e-6):
    """PH2 to full level: growth from start with tau_before until the footer,
    then with tau_after up to level, and from level to full as the static
    growth run with the footer on took (tail); seconds and volts."""
    if min(tau_before, tau_after, start, level) <= 0 or footer_delay < 0 or tail < 0:
        raise ValueError("time constants, levels and times must be positive")
    at_footer = start * math.exp(footer_delay / tau_before)
    return footer_delay + tau_after * math.log(level / at_footer) + tail


# block runs
GROUPS = 3
PER_GROUP = 4
# four cycles: to the end of the fourth cycle's evaluation, about 101 ns
TRAN_NS = 102
BOUND_MV = 10.0
FORCE_MV = 20.0
TRES_STEP_MV = 0.2
PHASE_S = 9e-9

DRIVER = """RCK{g} cks ck0_{g} 1k
XDP1_{g} ck1_{g} ck0_{g} vddb vddb sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN1_{g} ck1_{g} ck0_{g} 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDP2_{g} clk_{g} ck1_{g} vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN2_{g} clk_{g} ck1_{g} 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG{g} vddc 0 clk_{g} ph1_{g} ph1b_{g} ph2_{g} ph2b_{g} ph2d_{g} hual_ngen
CW1_{g} ph1_{g} 0 {{5f*sw_fox_cap}}
CW2_{g} ph1b_{g} 0 {{5f*sw_fox_cap}}
CW3_{g} ph2_{g} 0 {{5f*sw_fox_cap}}
CW4_{g} ph2b_{g} 0 {{1.6f + 15f*sw_fox_cap}}
CW5_{g} ph2d_{g} 0 {{5f*sw_fox_cap}}
"""

LATCH = """XD{n} vddc 0 ph1_{g} ph1b_{g} ph2_{g} ph2b_{g} ph2d_{g} na{n} nb{n} nq{n} nqb{n} hual_es
CQ{n} nq{n} 0 {{2.1f + {wire}f*sw_fox_cap}}
CQB{n} nqb{n} 0 {{1.8f + {wire}f*sw_fox_cap}}
VIA{n} ia{n} 0 pwl(0 0{steps_a} )
RIA{n} ia{n} ra{n} 1k
CIA{n} ra{n} na{n} 1f
VIB{n} ib{n} 0 pwl(0 0{steps_b} )
RIB{n} ib{n} rb{n} 1k
CIB{n} rb{n} nb{n} 1f
"""


def steps(n, g, sign):
    """Cycle c steps A-B by its amplitude (mV), landing at PH1 falling at the cell:
    cycles 1 and 3 force a decision, 2 and 4 are trials after them."""
    amplitude = {1: "s1", 2: f"p{n}", 3: "s3", 4: f"m{n}"}
    text = ""
    for c, name in amplitude.items():
        t = f"{c}*tper+t{g}"
        v = f"{{{sign}{name}*0.5m/k{n}}}"
        text += f"\n+ {{{t}}} 0 {{{t}+20p}} {v} {{{t}+12n}} {v} {{{t}+12n+20p}} 0"
    return text


def group_deck(header, cells, groups):
    latches = groups * PER_GROUP
    lines = ["* model groups of four entropy latches, generated by model/hual_model.py",
             f".include {header}", f".include {cells}",
             ".param tper=20n s1=0 s3=0",
             ".param " + " ".join(f"t{g}=10.5n" for g in range(groups)),
             ".param " + " ".join(f"k{n}=0.08 p{n}=0 m{n}=0" for n in range(latches)),
             "VDDC vddc 0 pwl(0 0 5n {vdd})", "VDDB vddb 0 pwl(0 0 5n {vdd})",
             "VVDDP vddp 0 {vdd}", "RVDDP vddp 0 1meg",
             "VCK cks 0 pulse(0 {vdd} 0 100p 100p {tper/2-100p} {tper})"]
    for g in range(groups):
        lines.append(DRIVER.format(g=g))
        for i in range(PER_GROUP):
            n = g * PER_GROUP + i
            # outer latches of the row are 60 um from the XOR tree, inner ones 20 um
            wire = 15 if i in (0, PER_GROUP - 1) else 5
            lines.append(LATCH.format(n=n, g=g, wire=wire, steps_a=steps(n, g, ""),
                                      steps_b=steps(n, g, "-")))
    lines += control(groups).split("\n")
    lines.append(".end")
    return "\n".join(lines) + "\n"


SEARCH_WIDTH_MV = 2 * BOUND_MV / 2 ** 8
SEARCH_RUNS = 16
SECANT_STEPS = 6
# A-B read every 0.25 ns from 0.5 ns after the trial's step
READS = 24
READ_START_S = 0.5e-9
READ_STEP_S = 0.25e-9
DIRECTIONS = ("p", "m")


def search(latches, run, read):
    """Control lines of the flip-point search, on the pair and on Q.

    Each run takes one trial of every latch after a forced 1 (p) and one
    after a forced 0 (m), and each trial narrows the pair's bracket (sign of
    A-B) and Q's when it lies inside them. The pair's bracket is closed
    first, then Q's, by the offset bench's secant steps (benches/latch_flip.inc),
    but after its six steps a bracket here bisects even with one end on the
    bound.

    run: lines that simulate the trials (p<n>, m<n> in mV, set from the vector
    trial); read(n, j): lines that leave latch n's READS readings of A-B in
    now for slots j (after a 1) and j + 1 (after a 0), and its decisions, 0
    or 1, in dq (Q) and dy (the pair). Leaves xp<n>, xm<n> (Q), yp<n>, ym<n>
    (the pair) and in<n>, which is 0, with all four at 1e6 mV, when a
    bracket is on the bound or still wide after SEARCH_RUNS runs, or when
    the latch's k<n>_s is not positive."""
    latches = list(latches)
    slots = 2 * len(latches)
    width = f"{SEARCH_WIDTH_MV:g}"
    c = ["setplot const", f"let width = {width}", "let near = 0.45*width"]
    for name, value in (("lq", -BOUND_MV), ("hq", BOUND_MV), ("ly", -BOUND_MV), ("hy", BOUND_MV),
                        ("trial", 0), ("last", 0), ("dq", 0), ("dy", 0), ("moves", 0)):
        c.append(f"let {name} = vector({slots})*0 + {value:g}")
    c += [f"let reach = vector({slots})*0 + 2*near", f"let push = vector({slots})*0 + near",
          f"let aim = vector({slots})*0 - 1", f"let was = vector({slots})*0 - 1", f"let now = vector({slots * READS})*0",
          f"let prev = vector({slots * READS})*0", "let runs = 0", f"let goal = vector({slots})*0", "setplot"]
    # A-B moved against the calibration step (k not positive): no flip point
    # to search, so both brackets start closed on the bound
    for j, n in enumerate(latches):
        c += [f"let kk = $k{n}_s", "if kk le 0"]
        c += [f"let {name}[{2 * j + d}] = {BOUND_MV:g}" for name in ("lq", "hq", "ly", "hy") for d in (0, 1)]
        c.append("end")

    c.append(f"while runs lt {SEARCH_RUNS}")
    for j, n in enumerate(latches):
        for d, direction in enumerate(DIRECTIONS):
            c += [f"let x = trial[{2 * j + d}]", f"set t{direction}{n} = $&x",
                  f"alterparam {direction}{n} = $t{direction}{n}"]
    c += run
    for j, n in enumerate(latches):
        c += read(n, 2 * j)

    # brackets, then the next trial of each slot
    c += ["let open = 0", "let j = 0", f"while j lt {slots}", "let t = trial[j]",
          "if (t gt lq[j]) * (t lt hq[j])", "if dq[j]", "let hq[j] = t", "else", "let lq[j] = t", "end", "end",
          "if (t gt ly[j]) * (t lt hy[j])", "if dy[j]", "let hy[j] = t", "else", "let ly[j] = t", "end", "end",
          "let lo = ly[j]", "let hi = hy[j]", "let u = dy[j]", "let on_q = 0",
          "if (hi - lo) le width", "let lo = lq[j]", "let hi = hq[j]", "let u = dq[j]", "let on_q = 1", "end",
          # a new bracket to close starts its steps afresh
          "if on_q ne goal[j]", "let moves[j] = 0", "let reach[j] = 2*near", "let aim[j] = -1", "let was[j] = -1", "end",
          "let goal[j] = on_q",
          "let missed = (aim[j] ge 0) * (u ne aim[j])", "let aim[j] = -1",
          "let next = t", "if (hi - lo) gt width", "let open = open + 1", "let next = (lo + hi)/2",
          "if runs eq 0", "let next = t + 1 - 2*u", "end",
          "if (runs gt 0) * (moves[j] lt " + str(SECANT_STEPS) + ") * (abs(t - last[j]) gt 0)",
          f"let k = {READS} - 1", "let found = -1", "while k ge 0",
          f"let kd = k + j*{READS}", "let va = now[kd]", "let vb = prev[kd]",
          "if (abs(va) lt 0.1) * (abs(vb) lt 0.1) * (abs(va - vb) gt 1e-6)",
          "let found = kd", "break", "end", "let k = k - 1", "end",
          # the first two trials on one side with no reading small enough: a
          # flip point far out, tried next to the bracket's end
          "if (found lt 0) * (u eq was[j]) * (runs eq 1)", "let next = lo + near", "if u eq 0", "let next = hi - near", "end", "end",
          "if found ge 0", "let va = now[found]", "let vb = prev[found]",
          "let zero = t - va*(t - last[j])/(va - vb)",
          # a step that fell short of the flip point goes twice as far past
          # the next zero
          "let p = near", "if missed", "let p = 2*push[j]", "end", "let push[j] = p",
          "if p gt (hi - lo)/2", "let p = (hi - lo)/2", "end",
          "let step = zero + p", "let side = 1", "if (zero - lo) gt (hi - zero)", "let step = zero - p",
          "let side = 0", "end",
          "let r = reach[j]", "if r gt (hi - lo)/2", "let r = (hi - lo)/2", "end",
          # a zero past the bound is tried at the bound, where the bracket
          # then closes on a latch that always decides one way
          f"if zero ge {BOUND_MV:g}", "let r = near", "end", f"if zero le {-BOUND_MV:g}", "let r = near", "end",
          "if zero ge hi", "let step = hi - r", "let reach[j] = 2*reach[j]", "end",
          "if zero le lo", "let step = lo + r", "let reach[j] = 2*reach[j]", "end",
          "if (step gt lo) * (step lt hi)", "let next = step", "let moves[j] = moves[j] + 1",
          "if (zero gt lo) * (zero lt hi)", "let aim[j] = side", "end", "end",
          "end", "end", "end",
          "let was[j] = u", "let last[j] = t", "let trial[j] = next", "let j = j + 1", "end",
          "let prev = now", "let runs = runs + 1", "if open eq 0", "break", "end", "end"]

    # a flip point beyond the bound keeps one end of its bracket, and a
    # bracket still wide has no flip point: 1e6 mV
    c += ["let wide = 0"]
    for j, n in enumerate(latches):
        slot = {d: 2 * j + k for k, d in enumerate(DIRECTIONS)}
        inside = " * ".join(f"(l{r}[{s}] gt {-BOUND_MV:g}) * (h{r}[{s}] lt {BOUND_MV:g})"
                            f" * ((h{r}[{s}] - l{r}[{s}]) le width)"
                            for r in ("q", "y") for s in slot.values())
        c += [f"let inside = {inside}", "let wide = wide + (inside eq 0)"]
        for r in ("q", "y"):
            for d, s in slot.items():
                name = ("x" if r == "q" else "y") + d
                c += [f"let {name} = (l{r}[{s}] + h{r}[{s}])/2", "if inside eq 0", f"let {name} = 1e6",
                      "end", f"set {name}{n} = $&{name}"]
        c.append(f"set in{n} = $&inside")
    c.append("echo \"search $&runs $&wide\"")
    return c


def control(groups):
    latches = range(groups * PER_GROUP)
    group_of = {n: n // PER_GROUP for n in latches}
    # reset drops the save list, so it is given again before every run
    save = ("save v(vddp) " + " ".join(f"v(ph1_{g}) v(ph2_{g}) v(ph2d_{g})" for g in range(groups))
            + " " + " ".join(f"v(na{n}) v(nb{n}) v(nq{n})" for n in latches))
    c = [".control", save]

    # PH1 falling at the cells
    c += ["alterparam s1 = 8", "tran 10p 35n 0 100p", "let vh = v(vddp)[0]/2"]
    for g in range(groups):
        c += [f"meas tran tph1_{g} when v(ph1_{g})=$&vh fall=1 from=20n",
              f"let tnew = tph1_{g} - 20e-9", f"set t{g}_s = $&tnew", f"alterparam t{g} = $t{g}_s"]
    c += ["reset", save]

    # a nominal 8 mV step in cycle 1: volts per mV of A-B, d and C_A
    c.append("tran 10p 35n 0 100p")
    for n in latches:
        g = group_of[n]
        c += [f"let dab = v(na{n}) - v(nb{n})",
              f"let tc = 20e-9 + $t{g}_s",
              "let t_eq = tc - 300e-12", "let t_pre = tc - 10e-12", "let t_post = tc + 70e-12",
              f"meas tran deq_{n} find dab at=$&t_eq",
              f"meas tran dpre_{n} find dab at=$&t_pre",
              f"meas tran dpost_{n} find dab at=$&t_post",
              f"let kv = (dpost_{n} - dpre_{n})/(8e-3/0.08)",
              "let ca = 1/kv - 1", f"let dmv = deq_{n}*1e3",
              f"set k{n}_s = $&kv", f"set ca{n}_s = $&ca", f"set d{n}_s = $&dmv",
              f"alterparam k{n} = $k{n}_s"]

    # Flip points, read 9 ns after the step as the offset bench reads them:
    # cycle 1 forces a 1 and cycle 2 is the trial after it (p), cycle 3
    # forces a 0 and cycle 4 is the trial after it (m).
    c += [f"alterparam s1 = {FORCE_MV:g}", f"alterparam s3 = {-FORCE_MV:g}"]
    run = ["reset", save, f"tran 10p {TRAN_NS}n 0 100p", "let vh = v(vddp)[0]/2"]

    def read(n, j):
        g = group_of[n]
        return [f"let t2 = 2*20e-9 + $t{g}_s", f"let t4 = 4*20e-9 + $t{g}_s",
                "let td2 = t2 + 9e-9", "let td4 = t4 + 9e-9",
                f"let sab = v(na{n}) - v(nb{n})", "let k = 0", f"while k lt {READS}",
                f"let ta = t2 + {READ_START_S:g} + {READ_STEP_S:g}*k",
                f"let tb = t4 + {READ_START_S:g} + {READ_STEP_S:g}*k",
                "meas tran ra find sab at=$&ta", "meas tran rb find sab at=$&tb",
                f"let ka = k + {j * READS}", f"let kb = k + {(j + 1) * READS}",
                "let now[ka] = ra", "let now[kb] = rb", "let k = k + 1", "end",
                f"meas tran mq2 find v(nq{n}) at=$&td2", f"meas tran mq4 find v(nq{n}) at=$&td4",
                "meas tran ms2 find sab at=$&td2", "meas tran ms4 find sab at=$&td4",
                f"let dq[{j}] = mq2 gt vh", f"let dq[{j + 1}] = mq4 gt vh",
                f"let dy[{j}] = ms2 gt 0", f"let dy[{j + 1}] = ms4 gt 0"]

    c += search(latches, run, read)

    # 0.2 mV past each pair's flip point, against the decision before it: a
    # rising decision after a forced 0 (cycle 2), past the flip point after a 0,
    # and a falling one after a forced 1 (cycle 4), past the flip point after a 1
    c += [f"alterparam s1 = {-FORCE_MV:g}", f"alterparam s3 = {FORCE_MV:g}"]
    for n in latches:
        c += [f"let x2 = $ym{n} + {TRES_STEP_MV:g}", f"let x4 = $yp{n} - {TRES_STEP_MV:g}",
              f"if $in{n} eq 0", "let x2 = 0", "let x4 = 0", "end",
              "set x2_s = $&x2", "set x4_s = $&x4",
              f"alterparam p{n} = $x2_s", f"alterparam m{n} = $x4_s"]
    c += ["reset", save, f"tran 10p {TRAN_NS}n 0 100p", "let vdd0 = v(vddp)[0]", "let vh = vdd0/2",
          "let v90 = 0.9*vdd0"]
    for g in range(groups):
        c += [f"let t2 = 2*20e-9 + $t{g}_s", f"let t4 = 4*20e-9 + $t{g}_s",
              f"meas tran tp2_{g} when v(ph2_{g})=$&vh rise=1 from=$&t2",
              f"meas tran tp4_{g} when v(ph2_{g})=$&vh rise=1 from=$&t4",
              f"meas tran tf2_{g} when v(ph2d_{g})=$&vh rise=1 from=$&t2",
              f"meas tran tf4_{g} when v(ph2d_{g})=$&vh rise=1 from=$&t4",
              f"let footer = ((tf2_{g} - tp2_{g}) + (tf4_{g} - tp4_{g}))/2",
              f"echo \"group {g} $t{g}_s $&footer\""]
    for n in latches:
        g = group_of[n]
        c += [f"let dab = abs(v(na{n}) - v(nb{n}))", f"let sab = v(na{n}) - v(nb{n})",
              # a decision that does not get there within the phase reads its end
              f"let td2 = tp2_{g} + 9e-9", f"let td4 = tp4_{g} + 9e-9",
              f"let tz2 = tp2_{g} + 9e-9", f"let tz4 = tp4_{g} + 9e-9",
              f"meas tran td2 when dab=$&v90 rise=1 from=$&tp2_{g} to=$&tz2",
              f"meas tran td4 when dab=$&v90 rise=1 from=$&tp4_{g} to=$&tz4",
              f"let tq2 = tp2_{g} + 8e-9", f"let tq4 = tp4_{g} + 8e-9",
              "meas tran ms2 find sab at=$&tq2", "meas tran ms4 find sab at=$&tq4",
              # equalize residual: the cycle 2 equalization follows a 0, cycle 4 a 1
              f"let te2 = 2*20e-9 + $t{g}_s - 500e-12", f"let te4 = 4*20e-9 + $t{g}_s - 500e-12",
              "meas tran e0 find sab at=$&te2", "meas tran e1 find sab at=$&te4",
              "let residual = (e1 - e0)/2*1e3",
              f"let t_up = td2 - tp2_{g}", f"let t_down = td4 - tp4_{g}",
              "let right = (ms2 gt 0) * (ms4 lt 0)",
              f"echo \"latch {n} {g} $xp{n} $xm{n} $yp{n} $ym{n} $in{n} $d{n}_s $k{n}_s $ca{n}_s"
              " $&residual $&t_up $&t_down $&right\""]
    c.append(".endc")
    return "\n".join(c)


# One latch held at its metastable point by static phases through 1 kohm:
# .noise in equalization, then the growth of a small kick in evaluation with
# the footer off and on, from the operating point at the metastable point.
STATIC = """* model small-signal runs, generated by model/hual_model.py
.include {header}
.include {cells}
VDD vdd 0 {{vdd}}
VPH1 p1s 0 {ph1}
RPH1 p1s ph1 1k
VPH1B p1bs 0 {ph1b}
RPH1B p1bs ph1b 1k
VPH2 p2s 0 {ph2}
RPH2 p2s ph2 1k
VPH2B p2bs 0 {ph2b}
RPH2B p2bs ph2b 1k
VPH2D p2ds 0 {ph2d}
RPH2D p2ds ph2d 1k
XD vdd 0 ph1 ph1b ph2 ph2b ph2d na nb nq nqb hual_es
CLQ nq 0 3f
CLQB nqb 0 3f
VIA ia 0 dc 0 ac 1
RIA ia ra 1k
CIA ra na 1f
VIB ib 0 dc 0
RIB ib rb 1k
CIB rb nb 1f
{extra}
.control
{analysis}
.endc
.end
"""

NOISE = """op
let vm = v(na)
echo "vm_v = $&vm"
noise v(na,nb) via dec 20 25e6 100e9
setplot noise2
let vn = onoise_total*1e3
echo "vn_mv = $&vn"
"""

# A mismatched pair balances with A and B apart, so the growth is that of A-B
# away from its value at the operating point. 1 nA for 100 ps puts about 5 uV
# on A; the growth is timed from 20 to 200 uV, and on to 90% of VDD, where
# the inverters have long left their small-signal range.
GROWTH = """tran 1p 20n 0 5p
let dab = abs((v(na) - v(nb)) - (v(na)[0] - v(nb)[0]))
let full = 0.9*v(vdd)[0]
meas tran t_lo when dab=20e-6 rise=1
meas tran t_hi when dab=200e-6 rise=1
meas tran t_full when dab=$&full rise=1
let tau = (t_hi - t_lo)/ln(10)
let tail = t_full - t_hi
echo "tau_s = $&tau"
echo "tail_s = $&tail"
"""


def static_deck(header, cells, vdd, footer, vm=None):
    """footer None: equalization and .noise; else evaluation with PH2D at footer (0 or 1)."""
    if footer is None:
        levels = dict(ph1="{vdd}", ph1b=0, ph2=0, ph2b="{vdd}", ph2d=0)
        return STATIC.format(header=header, cells=cells, extra="", analysis=NOISE, **levels)
    levels = dict(ph1=0, ph1b="{vdd}", ph2="{vdd}", ph2b=0, ph2d="{vdd}" if footer else 0)
    extra = (f".nodeset v(na)={vm} v(nb)={vm} v(xd.dl)={vm} v(xd.dr)={vm}\n"
             "IKA 0 na pulse(0 1n 100p 10p 10p 100p 1)")
    return STATIC.format(header=header, cells=cells, extra=extra, analysis=GROWTH, **levels)


class ModelError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{what}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"{what}: {text}")
    return value


def read_groups(text, groups):
    """The group deck's 'group' and 'latch' lines, every one present exactly once."""
    found_groups, found_latches = {}, {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("group", "latch"):
            continue
        if fields[0] == "group":
            if len(fields) != 4:
                raise ModelError(f"garbled line: {line!r}")
            g = int(fields[1])
            if g in found_groups:
                raise ModelError(f"group {g} twice")
            found_groups[g] = {"footer": number(fields[3], f"group {g} footer delay")}
        else:
            if len(fields) != 15:
                raise ModelError(f"garbled line: {line!r}")
            n = int(fields[1])
            if n in found_latches:
                raise ModelError(f"latch {n} twice")
            keys = ("xp", "xm", "yp", "ym", "inside", "d_trip", "kc", "ca", "residual", "t_up", "t_down", "right")
            found_latches[n] = {"group": int(fields[2])}
            for key, value in zip(keys, fields[3:]):
                found_latches[n][key] = number(value, f"latch {n} {key}")
    latches = groups * PER_GROUP
    if sorted(found_groups) != list(range(groups)):
        raise ModelError(f"expected groups 0..{groups - 1}, found {sorted(found_groups)}")
    if sorted(found_latches) != list(range(latches)):
        raise ModelError(f"expected latches 0..{latches - 1}, found {sorted(found_latches)}")
    return found_groups, [found_latches[n] for n in range(latches)]


def read_search(text):
    """Runs the flip-point search took and the latches it left without a flip
    point (beyond the bound or still wide), from its one 'search RUNS WIDE' line."""
    found = re.findall(r"^search (.*)$", text, re.M)
    if len(found) != 1:
        raise ModelError(f"expected one 'search' line, found {len(found)}")
    fields = found[0].split()
    if len(fields) != 2:
        raise ModelError(f"garbled line: 'search {found[0]}'")
    runs, wide = (number(f, "search") for f in fields)
    if runs != int(runs) or not 1 <= runs <= SEARCH_RUNS:
        raise ModelError(f"search: {fields[0]} runs, not 1 to {SEARCH_RUNS}")
    if wide != int(wide) or wide < 0:
        raise ModelError(f"search: {fields[1]} wide brackets")
    return int(runs), int(wide)


def read_value(text, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise ModelError(f"expected one '{name} = ...' line, found {len(found)}")
    return number(found[0], name)


def run_ngspice(directory, name, deck, strict=True):
    """Run a deck in the run folder; strict: any error line fails it, else only
    the exit code does (the group deck's resolution measures may miss)."""
    path = os.path.join(directory, name + ".sp")
    with open(path, "w") as out:
        out.write(deck)
    log = os.path.join(directory, name + ".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path], cwd=directory, stdout=out,
                              stderr=subprocess.STDOUT)
    with open(log, errors="replace") as stream:
        text = stream.read()
    if done.returncode != 0 or strict and re.search(r"^Error", text, re.M):
        raise ModelError(f"ngspice failed on {path}, see {log}")
    return text


def evaluate(groups, latches, sigma, tau_before, tau_after, tail):
    """Every figure of one run from the block runs' results."""
    figures = {}
    cells, offsets, pair_memories = [], [], []
    for latch in latches:
        if latch["inside"] != 1:
            # a flip point beyond the 10 mV bound: the latch always decides one way
            d, r, y, ry = 1e6, 0.0, 1e6, 0.0
        else:
            # the source as captured: flip points of Q after a 1 and after a 0
            d = (latch["xp"] + latch["xm"]) / 2
            r = (latch["xm"] - latch["xp"]) / 2
            # the pair's own flip point and memory, from its flip points after each
            y = (latch["yp"] + latch["ym"]) / 2
            ry = (latch["ym"] - latch["yp"]) / 2
        cells.append(Latch(d, r, sigma))
        offsets.append(y)
        pair_memories.append(ry)

    biases = [xor_bias(cells[g * PER_GROUP:(g + 1) * PER_GROUP]) for g in range(len(groups))]
    figures["bias_median"] = median(biases)
    figures["bias_max"] = max(biases)
    middle = upper_median_index(biases)
    group_cells = cells[middle * PER_GROUP:(middle + 1) * PER_GROUP]
    words = word_distribution(group_cells)
    # a stuck source gives the post-processor nothing: no entropy at all
    figures["hmin_post"] = hmin_per_bit(words) if words else 0.0
    p_middle = 0.5 + xor_bias(group_cells)
    figures["exe_exact"] = float(efficiency(Fraction(1, 2)))
    figures["exe_median_group"] = float(efficiency(Fraction(p_middle).limit_denominator(10 ** 9)))

    # the main figure, on the pair's own flip points
    figures["offset_rms_mv"] = math.sqrt(sum(d * d for d in offsets) / len(offsets))
    figures["offset_noise_ratio"] = figures["offset_rms_mv"] / (2 * sigma)
    figures["offset_noise_max"] = max(abs(d) for d in offsets) / (2 * sigma)
    figures["memory_median_mv"] = median([c.r for c in cells])
    figures["pair_memory_median_mv"] = median(pair_memories)
    figures["residual_median_uv"] = median([l["residual"] * 1e3 for l in latches])
    figures["sigma_n_mv"] = sigma

    # resolution, on every latch whose two decisions went the way of the imbalance
    errors, worst = [], None
    unresolved = 0
    for latch in latches:
        if latch["right"] != 1 or latch["inside"] != 1:
            continue
        measured = max(latch["t_up"], latch["t_down"])
        if measured >= PHASE_S:
            unresolved += 1
            continue
        footer = groups[latch["group"]]["footer"]
        predicted = tres_predicted(tau_before, tau_after, footer, TRES_STEP_MV * 1e-3, tail)
        error = abs(predicted - measured) / measured * 100
        errors.append(error)
        if worst is None or error > worst[0]:
            worst = (error, predicted, measured)
    figures["tres_latches"] = len(errors)
    figures["tres_unresolved"] = unresolved
    if errors:
        figures["tres_error_pct"] = worst[0]
        figures["tres_model_ns"] = worst[1] * 1e9
        figures["tres_sim_ns"] = worst[2] * 1e9
    else:
        figures["tres_error_pct"] = 1e6
    figures["tau_before_ns"] = tau_before * 1e9
    figures["tau_after_ns"] = tau_after * 1e9
    figures["tail_ns"] = tail * 1e9
    figures["footer_ns"] = median([g["footer"] for g in groups.values()]) * 1e9
    return figures, biases


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"${name} is not set (run through signoff)")
    return value


def bench():
    header = environment("SIGNOFF_HEADER")
    cells = environment("SIGNOFF_NETLIST")
    directory = environment("SIGNOFF_DIR")
    vdd = number(environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
    with open(os.path.join(directory, ".spiceinit"), "w") as out:
        out.write("set num_threads=1\nset ng_nomodcheck\n")

    text = run_ngspice(directory, "noise", static_deck(header, cells, vdd, None))
    sigma = read_value(text, "vn_mv")
    vm = read_value(text, "vm_v")
    taus = []
    for footer in (0, 1):
        text = run_ngspice(directory, f"growth{footer}", static_deck(header, cells, vdd, footer, vm),
                           strict=footer == 1)
        taus.append(read_value(text, "tau_s"))
    tail = read_value(text, "tail_s")

    text = run_ngspice(directory, "groups", group_deck(header, cells, GROUPS), strict=False)
    groups, latches = read_groups(text, GROUPS)
    runs, wide = read_search(text)
    figures, biases = evaluate(groups, latches, sigma, taus[0], taus[1], tail)
    figures["search_runs"] = runs
    figures["search_wide"] = wide

    with open(os.path.join(directory, "table.txt"), "w") as out:
        write_table(out)
    for g, bias in enumerate(biases):
        print(f"group {g}: bias {bias:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv):
    try:
        if len(argv) == 3 and argv[1] == "table":
            with open(argv[2], "w") as out:
                write_table(out)
        elif len(argv) == 2 and argv[1] == "bench":
            bench()
        else:
            sys.exit("usage: hual_model.py table FILE | bench")
    except (OSError, ValueError, ModelError) as error:
        sys.exit(f"hual_model: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
