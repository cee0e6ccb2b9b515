import os
import random
import sys

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

TB = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(TB)
sys.path.insert(0, TB)

import vn_check

FIXTURE = os.path.join(ROOT, "tests", "fixtures", "thesis_figure_3_7.txt")
PERIOD_NS = 20
RAW_DELAY_NS = 1
RESET_CYCLES = 4
TAIL_BLOCKS = 2
RANDOM_BITS = 2 ** 18
RANDOM_SEED = 8191


def report(dut, name, collector, expected, failed_checks, **extra):
    mismatched, malformed = vn_check.compare(collector, expected)
    for line in (mismatched + malformed)[:10]:
        dut._log.error("%s: %s", name, line)
    counts = dict(words=len(collector.words), mismatched=len(mismatched),
                  malformed=len(malformed), failed_checks=failed_checks, **extra)
    with open(os.environ["VN_RESULTS"], "a") as out:
        out.write(vn_check.format_result(name, **counts) + "\n")
    assert vn_check.failures(counts) == 0, f"{name}: {counts}"


# reset with the clock running, outputs known and idle throughout
async def reset(dut):
    Clock(dut.clk, PERIOD_NS, unit="ns").start()
    dut.rst_n.value = 0
    dut.raw.value = 0
    dut.hold.value = 0
    failed = 0
    for _ in range(RESET_CYCLES):
        await FallingEdge(dut.clk)
        sample = (str(dut.valid.value), str(dut.nbits.value), str(dut.bits.value))
        if sample != ("0", "000", "0000"):
            dut._log.error("outputs %s in reset", sample)
            failed = 1
    await RisingEdge(dut.clk)
    await Timer(RAW_DELAY_NS, unit="ns")
    return failed


async def collect(dut, collector):
    while True:
        await FallingEdge(dut.clk)
        collector.sample(str(dut.valid.value), str(dut.nbits.value), str(dut.bits.value))


# RAW moves RAW_DELAY_NS after every rising edge, as the core's flip-flop drives it;
# reset is released with the first bit, which is x3 of block 0
async def run(dut, stream):
    failed = await reset(dut)
    dut.rst_n.value = 1
    collector = vn_check.Collector()
    task = cocotb.start_soon(collect(dut, collector))
    for bit in stream + "0" * 4 * TAIL_BLOCKS:
        dut.raw.value = int(bit)
        await Timer(PERIOD_NS, unit="ns")
    for _ in range(2 * vn_check.LATENCY):
        await FallingEdge(dut.clk)
    task.cancel()
    return collector, failed


def blocks_stimulus(table):
    # every block once, then every ordered pair of waiting blocks with a
    # direct block between them; a last waiting block leaves a flag held
    # for the next test's reset to clear
    waiting = [block for block in vn_check.BLOCKS if table.direct[block][1] is not None]
    direct = [block for block in vn_check.BLOCKS if table.direct[block][1] is None]
    blocks = list(vn_check.BLOCKS)
    for index, (first, second) in enumerate((a, b) for a in waiting for b in waiting):
        blocks += [first, direct[index % len(direct)], second]
    return blocks + waiting[:1]


@cocotb.test()
async def test_blocks(dut):
    mapping = vn_check.read_table(os.environ["VN_TABLE"])
    blocks = blocks_stimulus(mapping)
    reference = vn_check.TableReference(mapping)
    expected = [reference.word(block) for block in blocks] + [""] * TAIL_BLOCKS
    checks = 0
    if set(blocks) != set(vn_check.BLOCKS):
        dut._log.error("stimulus misses blocks")
        checks += 1
    if reference.pairs != set(mapping.waiting):
        dut._log.error("stimulus misses flag pairs %s", set(mapping.waiting) - reference.pairs)
        checks += 1
    collector, failed = await run(dut, "".join(blocks))
    report(dut, "blocks", collector, expected, checks + failed)


@cocotb.test()
async def test_figure_3_7(dut):
    blocks, words = vn_check.read_fixture(FIXTURE)
    collector, failed = await run(dut, "".join(blocks))
    report(dut, "figure_3_7", collector, words + [""] * TAIL_BLOCKS, failed)


@cocotb.test()
async def test_random_stream(dut):
    sys.path.insert(0, os.path.join(ROOT, "model"))
    from hual_model import Processor

    rng = random.Random(RANDOM_SEED)
    stream = "".join(str(rng.getrandbits(1)) for _ in range(RANDOM_BITS))
    processor = Processor()
    expected = [word for word in map(processor.push, stream + "0" * 4 * TAIL_BLOCKS)
                if word is not None]
    collector, failed = await run(dut, stream)
    output_bits = sum(len(word) for word in collector.words.values())
    report(dut, "random_stream", collector, expected, failed,
           input_bits=len(stream), output_bits=output_bits)
