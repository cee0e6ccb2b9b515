import os
import random
import sys

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

TB = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(TB)
sys.path.insert(0, TB)
sys.path.insert(0, os.path.join(ROOT, "model"))

import health_check
from hual_model import Processor

PERIOD_NS = 20
RAW_DELAY_NS = 1
RESET_CYCLES = 4


def settings():
    return health_check.read_settings(os.environ["HEALTH_SETTINGS"])


def write(name, **counts):
    with open(os.environ["HEALTH_RESULTS"], "a") as out:
        out.write(health_check.format_result(name, **counts) + "\n")


def iid(seed, p_one, count):
    rng = random.Random(seed)
    return [int(rng.random() < p_one) for _ in range(count)]


def markov(seed, p01, p11, count):
    rng = random.Random(seed)
    bit = int(rng.random() < p01 / (p01 + 1 - p11))
    bits = []
    for _ in range(count):
        bits.append(bit)
        bit = int(rng.random() < (p11 if bit else p01))
    return bits


async def reset(dut, cutoffs):
    Clock(dut.clk, PERIOD_NS, unit="ns").start()
    dut.rst_n.value = 0
    dut.raw.value = 0
    for name, value in cutoffs.items():
        getattr(dut, name).value = value
    for _ in range(RESET_CYCLES):
        await FallingEdge(dut.clk)
    await RisingEdge(dut.clk)
    await Timer(RAW_DELAY_NS, unit="ns")


async def watch(dut, monitor):
    while True:
        await FallingEdge(dut.clk)
        valid = dut.valid.value
        word = ""
        if valid == 1:
            count = int(dut.nbits.value)
            word = format(int(dut.bits.value), "04b")[4 - count:] if 0 < count <= 4 else "?"
        monitor.sample(valid == 1, word, int(dut.ready.value), int(dut.alarm.value),
                       int(dut.rct_failures.value), int(dut.apt_failures.value))


# RAW moves RAW_DELAY_NS after every rising edge; sample 0 goes with the reset release
async def run(dut, cutoffs, bits, watched=True):
    await reset(dut, cutoffs)
    dut.rst_n.value = 1
    monitor = health_check.Monitor()
    task = cocotb.start_soon(watch(dut, monitor)) if watched else None
    for bit in bits:
        dut.raw.value = bit
        await Timer(PERIOD_NS, unit="ns")
    if task:
        # the watcher takes this edge before it is stopped
        await FallingEdge(dut.clk)
        await Timer(RAW_DELAY_NS, unit="ns")
        task.cancel()
    return monitor


def used_words(monitor, bits):
    """Words the post-processor should give from the first sample after start-up,
    while no alarm stands."""
    if monitor.ready_at < 0:
        return []
    end = monitor.alarm_at if monitor.alarm_at >= 0 else len(bits)
    return health_check.reference_words(map(str, bits[monitor.ready_at + 1:end]), Processor())


def unbiased_lead(config, seed):
    return iid(seed, 0.5, config["lead_samples"])


@cocotb.test()
async def test_startup(dut):
    config = settings()
    bits = iid(config["seeds"]["startup"], 0.5, config["samples"]["startup"])
    monitor = await run(dut, config["defaults"], bits)
    write("startup", samples=len(bits), ready_at=monitor.ready_at, held_words=monitor.held_words,
          mismatched=health_check.mismatches(monitor.words, used_words(monitor, bits)),
          failures=len(monitor.rct_at) + len(monitor.apt_at))


# a stuck burst in the first window: start-up passes at the end of the second
@cocotb.test()
async def test_startup_retry(dut):
    config = settings()
    bits = iid(config["seeds"]["startup_retry"], 0.5, config["samples"]["startup"])
    burst = config["burst"]
    bits[burst["at"]:burst["at"] + burst["samples"]] = [0] * burst["samples"]
    monitor = await run(dut, config["defaults"], bits)
    write("startup_retry", samples=len(bits), ready_at=monitor.ready_at,
          rct_failures=len(monitor.rct_at), held_words=monitor.held_words)


@cocotb.test()
async def test_startup_stuck(dut):
    config = settings()
    bits = [0] * config["samples"]["startup_stuck"]
    monitor = await run(dut, config["defaults"], bits)
    write("startup_stuck", samples=len(bits), ready_at=monitor.ready_at,
          held_words=monitor.held_words, alarm_at=monitor.alarm_at, words=len(monitor.words))


async def fault_test(dut, name, fault):
    config = settings()
    lead = unbiased_lead(config, config["seeds"][name])
    bits = lead + fault
    monitor = await run(dut, config["defaults"], bits)
    start = len(lead)
    failures = sorted(monitor.rct_at + monitor.apt_at)
    after = [at for at in failures if at >= start]
    counts = dict(samples=len(bits), fault_at=start, fail_at=after[0] if after else -1)
    if name.startswith("stuck"):
        rct = [at for at in monitor.rct_at if at >= start]
        counts["fail_at"] = rct[0] if rct else -1
        counts["second_fail_at"] = rct[1] if len(rct) > 1 else -1
    else:
        apt = [at for at in monitor.apt_at if at >= start]
        counts["fail_at"] = apt[0] if apt else -1
    counts["alarm_at"] = monitor.alarm_at
    counts["held_words"] = monitor.held_words
    write(name, **counts)


@cocotb.test()
async def test_stuck0(dut):
    await fault_test(dut, "stuck0", [0] * settings()["samples"]["stuck"])


@cocotb.test()
async def test_stuck1(dut):
    await fault_test(dut, "stuck1", [1] * settings()["samples"]["stuck"])


@cocotb.test()
async def test_biased(dut):
    config = settings()
    await fault_test(dut, "biased", iid(config["seeds"]["biased_source"], config["p_biased"],
                                        config["samples"]["biased"]))


async def clean_test(dut, name, bits):
    config = settings()
    monitor = await run(dut, config["defaults"], bits)
    write(name, samples=len(bits), failures=len(monitor.rct_at) + len(monitor.apt_at),
          mismatched=health_check.mismatches(monitor.words, used_words(monitor, bits)),
          held_words=monitor.held_words)


@cocotb.test()
async def test_markov(dut):
    config = settings()
    await clean_test(dut, "markov", markov(config["seeds"]["markov"], config["markov_p01"],
                                           config["markov_p11"], config["samples"]["clean"]))


@cocotb.test()
async def test_worst(dut):
    config = settings()
    await clean_test(dut, "worst", iid(config["seeds"]["worst"], config["p_worst"],
                                       config["samples"]["clean"]))


@cocotb.test()
async def test_unbiased(dut):
    config = settings()
    await clean_test(dut, "unbiased", iid(config["seeds"]["unbiased"], 0.5,
                                          config["samples"]["clean"]))


# lowered cutoffs that fail every few hundred samples: only the counts are read
@cocotb.test()
async def test_counting(dut):
    config = settings()
    bits = iid(config["seeds"]["counting"], 0.5, config["samples"]["counting"])
    await run(dut, config["lowered"], bits, watched=False)
    await FallingEdge(dut.clk)
    write("counting", samples=len(bits), rct_failures=int(dut.rct_failures.value),
          apt_failures=int(dut.apt_failures.value))
