import re
import xml.etree.ElementTree as ElementTree
from fractions import Fraction

BLOCKS = [format(value, "04b") for value in range(16)]
FLAGS = range(3)
WIDTH = 4

# the word of block b is registered on the rising edge after its last bit, so
# the collector sees it at falling edge 4b + 4 after the reset release
LATENCY = 4

COUNTS = ("words", "mismatched", "malformed", "failed_checks")
RATE_COUNTS = ("input_bits", "output_bits")


class CheckError(Exception):
    pass


class Table:
    def __init__(self, direct, waiting, efficiency):
        self.direct = direct
        self.waiting = waiting
        self.efficiency = efficiency


def read_table(path):
    direct, waiting, efficiency = {}, {}, None
    with open(path) as source:
        lines = source.read().splitlines()
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        where = f"{path}:{number}"
        kind = fields[0]
        if kind == "direct" and len(fields) == 4:
            block, bits, flag = fields[1:]
            if not (re.fullmatch("[01]{4}", block) and re.fullmatch("-|[01]{1,4}", bits)
                    and re.fullmatch(r"-|\d", flag)):
                raise CheckError(f"{where}: garbled direct entry: {line.strip()}")
            if block in direct:
                raise CheckError(f"{where}: block {block} given twice")
            direct[block] = (bits.strip("-"), None if flag == "-" else int(flag))
        elif kind == "waiting" and len(fields) == 4:
            first, second, bits = fields[1:]
            if not (re.fullmatch(r"\d", first) and re.fullmatch(r"\d", second)
                    and re.fullmatch("-|[01]{1,4}", bits)):
                raise CheckError(f"{where}: garbled waiting entry: {line.strip()}")
            pair = (int(first), int(second))
            if pair in waiting:
                raise CheckError(f"{where}: flag pair {pair} given twice")
            waiting[pair] = bits.strip("-")
        elif kind == "efficiency" and len(fields) == 2:
            found = re.fullmatch(r"(\d+)/([1-9]\d*)", fields[1])
            if not found or efficiency is not None:
                raise CheckError(f"{where}: garbled or repeated efficiency: {line.strip()}")
            efficiency = Fraction(int(found.group(1)), int(found.group(2)))
        else:
            raise CheckError(f"{where}: unexpected line: {line.strip()}")

    missing = [block for block in BLOCKS if block not in direct]
    if missing:
        raise CheckError(f"{path}: no direct entry for {', '.join(missing)}")
    pairs = [(w1, w2) for w1 in FLAGS for w2 in FLAGS]
    if sorted(waiting) != pairs:
        raise CheckError(f"{path}: waiting table lacks pairs {sorted(set(pairs) - set(waiting))}"
                         f" or has others {sorted(set(waiting) - set(pairs))}")
    flags = {flag for _, flag in direct.values() if flag is not None}
    if not flags <= set(FLAGS):
        raise CheckError(f"{path}: waiting flag outside {list(FLAGS)}")
    longest = max(len(bits) for bits in waiting.values())
    for block, (bits, flag) in direct.items():
        if len(bits) + (longest if flag is not None else 0) > WIDTH:
            raise CheckError(f"{path}: block {block} can give more than {WIDTH} bits")
    if efficiency is None:
        raise CheckError(f"{path}: no efficiency line")
    return Table(direct, waiting, efficiency)


class TableReference:
    """Word per block from the table: direct bits, then the waiting bits once
    a second flag arrives."""

    def __init__(self, table):
        self.table = table
        self.held = None
        self.pairs = set()

    def word(self, block):
        bits, flag = self.table.direct[block]
        if flag is None:
            return bits
        if self.held is None:
            self.held = flag
            return bits
        self.pairs.add((self.held, flag))
        bits += self.table.waiting[(self.held, flag)]
        self.held = None
        return bits


def split_blocks(stream):
    if len(stream) % 4 or not re.fullmatch("[01]*", stream):
        raise CheckError("a stream must be whole blocks of 0 and 1")
    return [stream[start:start + 4] for start in range(0, len(stream), 4)]


def read_fixture(path):
    """Blocks and expected words of a typed-in sequence: block, direct bits,
    waiting flag, waiting bits, each - for none."""
    blocks, words = [], []
    with open(path) as source:
        lines = source.read().splitlines()
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 4 or not (re.fullmatch("[01]{4}", fields[0])
                                    and re.fullmatch("-|[01]{1,2}", fields[1])
                                    and re.fullmatch("-|[0-2]", fields[2])
                                    and re.fullmatch("-|[01]{3}", fields[3])):
            raise CheckError(f"{path}:{number}: garbled fixture line: {line.strip()}")
        blocks.append(fields[0])
        words.append(fields[1].strip("-") + fields[3].strip("-"))
    if not blocks:
        raise CheckError(f"{path}: no blocks")
    return blocks, words


def take_word(valid, nbits, bits):
    """(word, problem) from one sample; values as printed, most significant
    bit first. The word is None while valid is low."""
    if valid == "0":
        return None, None
    if valid != "1":
        return None, f"valid is {valid}"
    if not re.fullmatch("[01]{3}", nbits) or not re.fullmatch("[01]{%d}" % WIDTH, bits):
        return None, f"unknown word: nbits {nbits} bits {bits}"
    count = int(nbits, 2)
    if count == 0:
        return None, "valid with nbits 0"
    if count > WIDTH:
        return None, f"nbits {count}"
    if "1" in bits[:WIDTH - count]:
        return None, f"unused bits set: nbits {count} bits {bits}"
    return bits[WIDTH - count:], None


class Collector:
    """Words by clock, counted from the first falling edge after reset."""

    def __init__(self):
        self.cycle = 0
        self.words = {}
        self.problems = []

    def sample(self, valid, nbits, bits):
        word, problem = take_word(valid, nbits, bits)
        if problem:
            self.problems.append((self.cycle, problem))
        elif word is not None:
            self.words[self.cycle] = word
        self.cycle += 1


def compare(collector, expected):
    """Mismatched blocks and malformed words against the expected word of
    every block ('' for none)."""
    def block_of(cycle):
        block, phase = divmod(cycle - LATENCY, 4)
        return block if cycle >= LATENCY and not phase and block < len(expected) else None

    # a malformed word at a block's own clock is not counted again as a mismatch
    observed, spoilt, malformed = {}, set(), []
    for cycle, problem in collector.problems:
        malformed.append(f"clock {cycle}: {problem}")
        spoilt.add(block_of(cycle))
    for cycle, word in sorted(collector.words.items()):
        if block_of(cycle) is None:
            malformed.append(f"clock {cycle}: word {word} outside a block's own clock")
        else:
            observed[block_of(cycle)] = word
    mismatched = [f"block {block}: expected {expected[block] or '-'}, got {observed.get(block, '-')}"
                  for block in range(len(expected))
                  if block not in spoilt and observed.get(block, "") != expected[block]]
    return mismatched, malformed


def format_result(name, **counts):
    return "result " + name + "".join(f" {key}={value}" for key, value in counts.items())


def read_result_lines(path, names, fields, signed=False):
    """Counts of every test from a bench's result file, every name once;
    fields(name, counts) gives the fields that the name's line must hold."""
    digits = r"-?\d+" if signed else r"\d+"
    results = {}
    with open(path) as source:
        lines = source.read().splitlines()
    for number, line in enumerate(lines, 1):
        found = re.fullmatch(rf"result (\w+)((?: \w+={digits})+)", line.strip())
        if not found:
            raise CheckError(f"{path}:{number}: garbled result line: {line.strip()}")
        name = found.group(1)
        if name not in names or name in results:
            raise CheckError(f"{path}:{number}: unexpected or repeated test {name}")
        counts = dict(item.split("=") for item in found.group(2).split())
        need = fields(name, counts)
        if sorted(counts) != sorted(need):
            raise CheckError(f"{path}:{number}: fields {sorted(counts)}, expected {sorted(need)}")
        results[name] = {key: int(value) for key, value in counts.items()}
    missing = [name for name in names if name not in results]
    if missing:
        raise CheckError(f"{path}: no result for {', '.join(missing)}")
    return results


def read_results(path, names):
    """Counts of every test from the bench's result file; every name once."""
    return read_result_lines(path, names, lambda name, counts: COUNTS + (
        RATE_COUNTS if "input_bits" in counts or "output_bits" in counts else ()))


def read_verdicts(path, names):
    """Passed or failed for every test from cocotb's results file."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise CheckError(f"{path}: {error}")
    verdicts = {}
    for case in tree.iter("testcase"):
        name = case.get("name", "").split(".")[-1]
        verdicts[name] = case.find("failure") is None and case.find("error") is None
    missing = [name for name in names if f"test_{name}" not in verdicts]
    if missing:
        raise CheckError(f"{path}: no verdict for {', '.join(missing)}")
    return {name: verdicts[f"test_{name}"] for name in names}


def failures(counts):
    return counts["mismatched"] + counts["malformed"] + counts["failed_checks"]


def figures(results, verdicts, exact, rate_test):
    """failures and the efficiency error in percent; a test that failed with
    nothing counted crashed, and is never a pass."""
    for name, counts in results.items():
        if verdicts[name] != (failures(counts) == 0):
            raise CheckError(f"test {name} {'passed' if verdicts[name] else 'failed'}"
                             f" with {failures(counts)} failures counted")
    rate = results[rate_test]
    if "input_bits" not in rate or rate["input_bits"] == 0:
        raise CheckError(f"test {rate_test} counted no input bits")
    if exact <= 0:
        raise CheckError(f"exact efficiency {exact} is not positive")
    measured = Fraction(rate["output_bits"], rate["input_bits"])
    error_pct = float(abs(measured - exact) / exact * 100)
    return sum(failures(counts) for counts in results.values()), error_pct
