"""Word to d[]: Gray map, 2:1 order against the lane's stimulus, the PRBS13 generator and checker."""
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge, Timer

import cocotb
from support import COMMAND_CLEAR, CONTROL_CHECK, CONTROL_PRBS, REGISTERS, quiet_inputs, read, start, write
from benches import stimulus  # noqa: I001, support puts the project on the path

WORDS = 24


def word_from_bits(bits):
    """256 stream bits (g1 of symbol 0 first) in tx_logic's word order: word[2s + 1] = g1."""
    value = 0
    for symbol in range(128):
        value |= int(bits[2 * symbol]) << (2 * symbol + 1)
        value |= int(bits[2 * symbol + 1]) << (2 * symbol)
    return value


def lane_rows(bits):
    """d[127:0] words that benches/lane.py sends for these bits, as integers."""
    msb, lsb, _ = stimulus.gray_symbols(np.asarray(bits, dtype=np.uint8))
    rows = stimulus.word_bits(msb, lsb)
    return [sum(int(bit) << index for index, bit in enumerate(row)) for row in rows]


WINDOW_BITS = 32
EARLY = (1 << 64) - 1
LATE = EARLY << 64

# The slice captures window k of d[] k + 1 ns after each clk250 rising edge, and windows 1 and 3
# are captured on the edge that launches the next half. The RTL has no delays, so each window is
# read a little before its capture, where a launch on the capture's own edge has not arrived.
READ_AHEAD_NS = 0.25


async def capture_d(dut, count):
    """d[] as the slice captures it, a row for each clk250 rising edge. The launch edges are checked
    on the way: d[63:0] must hold across the rising edge and d[127:64] across the falling edge."""
    rows = []
    before = None
    for _ in range(count):
        await RisingEdge(dut.clk250)
        reads = []
        for window in range(4):
            await Timer(1 if window else 1 - READ_AHEAD_NS, unit="ns")
            reads.append(int(dut.d.value))
        if before is not None:
            assert before & EARLY == reads[0] & EARLY, "d[63:0] moved on a clk250 rising edge"
        assert reads[1] & LATE == reads[2] & LATE, "d[127:64] moved on a clk250 falling edge"
        before = reads[3]
        mask = (1 << WINDOW_BITS) - 1
        rows.append(sum(reads[window] & mask << WINDOW_BITS * window for window in range(4)))
    return rows


def align(captured, expected):
    for shift in range(len(captured) - len(expected) + 1):
        if captured[shift:shift + len(expected)] == expected:
            return shift
    return None


@cocotb.test()
async def word_order_matches_lane(dut):
    """Words from the switch leave on d[] exactly as benches/stimulus.py packs them for the lane."""
    await start(dut)
    rng = np.random.default_rng(7)
    bits = rng.integers(0, 2, size=256 * WORDS, dtype=np.uint8)
    expected = lane_rows(bits)

    async def feed():
        for index in range(WORDS):
            await FallingEdge(dut.clk125)
            dut.word.value = word_from_bits(bits[256 * index:256 * (index + 1)])
        await FallingEdge(dut.clk125)
        dut.word.value = 0

    cocotb.start_soon(feed())
    captured = await capture_d(dut, 2 * WORDS + 8)
    shift = align(captured, expected)
    assert shift is not None, "the d[] sequence does not contain the lane's words in order"
    # Row i belongs to the clk250 rising edge i + 1 after a clk125 edge, and the first half's
    # windows 2 and 3 leave on the clk250 rising edge between two clk125 edges
    assert shift % 2 == 0, f"first half of a word read on the clk250 edge shared with clk125 ({shift})"


@cocotb.test()
async def prbs_matches_lane(dut):
    """The PRBS13 generator sends the lane's PRBS13 (seed all ones) from its first word."""
    await start(dut)
    expected = lane_rows(stimulus.prbs13(256 * WORDS))
    await write(dut, "control", CONTROL_PRBS)
    captured = await capture_d(dut, 2 * WORDS + 8)
    shift = align(captured, expected)
    assert shift is not None, "d[] does not carry the lane's PRBS13"
    assert all(row == 0 for row in captured[:shift]), "d[] carried data before the PRBS started"


@cocotb.test()
async def first_word_after_any_reset_phase(dut):
    """Reset released anywhere in a clk125 cycle, on either side of clk250's edges: the word staged
    on the first clk125 edge leaves whole, its first half's windows 0 and 1 on the falling edge
    before the rising edge that sends its windows 2 and 3."""
    words = 6
    rng = np.random.default_rng(11)
    for offset_ns in (0.5, 1.5, 2.5, 3.5, 4.5, 5.5, 6.5, 7.5):
        bits = rng.integers(0, 2, size=256 * words, dtype=np.uint8)
        feed = [word_from_bits(bits[256 * index:256 * (index + 1)]) for index in range(words)]
        quiet_inputs(dut)
        dut.word.value = feed[0]
        dut.rst_n.value = 0
        for _ in range(3):
            await RisingEdge(dut.clk125)
        await Timer(offset_ns, unit="ns")
        dut.rst_n.value = 1

        # The first clk125 edge after the release stages feed[0]
        await RisingEdge(dut.clk125)

        async def rest():
            for word in feed[1:]:
                await FallingEdge(dut.clk125)
                dut.word.value = word

        cocotb.start_soon(rest())
        captured = await capture_d(dut, 2 * words)
        expected = lane_rows(bits)
        assert captured == expected, f"words out of order after a release {offset_ns} ns into a clk125 cycle"


async def checker_errors(dut, words, tail=4):
    """Feed words with the checker on; the last tail words only carry the pattern on while it stops."""
    await write(dut, "control", 0)
    await write(dut, "command", COMMAND_CLEAR)
    for index, word in enumerate(words):
        await FallingEdge(dut.clk125)
        dut.loopback.value = word
        dut.addr.value = REGISTERS["control"]
        dut.write.value = index in (0, len(words) - tail)
        dut.wdata.value = CONTROL_CHECK if index == 0 else 0
    await FallingEdge(dut.clk125)
    dut.write.value = 0
    return await read(dut, "errors")


@cocotb.test()
async def checker_counts_errors(dut):
    """A clean PRBS13 counts nothing, one wrong bit counts five, and a broken pattern counts."""
    await start(dut)
    bits = stimulus.prbs13(256 * 16)
    clean = [word_from_bits(bits[256 * index:256 * (index + 1)]) for index in range(16)]
    errors = await checker_errors(dut, clean)
    assert errors == 0, f"{errors} errors counted on a clean PRBS13"

    spoiled = list(clean)
    spoiled[6] ^= 1 << 77
    errors = await checker_errors(dut, spoiled)
    assert errors == 5, f"{errors} errors counted for one wrong bit"

    # The last bits of one word and the first of the next enter the same checks
    spoiled = list(clean)
    spoiled[6] ^= 1 << 254
    errors = await checker_errors(dut, spoiled)
    assert errors == 5, f"{errors} errors counted for one wrong bit at a word boundary"

    garbled = [0xA5A5 * (index + 1) for index in range(16)]
    errors = await checker_errors(dut, garbled)
    assert errors > 100, f"only {errors} errors counted on a garbled pattern"
    assert int(dut.error_count.value) == errors


CHECKER_LATENCY = 2


@cocotb.test()
async def checker_latency(dut):
    """A wrong bit reaches error_count CHECKER_LATENCY clk125 edges after the edge that samples its
    word on loopback, through the checker's input register and its partial sums."""
    await start(dut)
    bits = stimulus.prbs13(256 * 16)
    words = [word_from_bits(bits[256 * index:256 * (index + 1)]) for index in range(16)]
    spoiled = 8
    words[spoiled] ^= 1 << 77

    counts = []
    for index, word in enumerate(words):
        await FallingEdge(dut.clk125)
        counts.append(int(dut.error_count.value))
        dut.loopback.value = word
        dut.addr.value = REGISTERS["control"]
        dut.wdata.value = CONTROL_CHECK
        dut.write.value = index == 0
    await FallingEdge(dut.clk125)
    counts.append(int(dut.error_count.value))
    dut.write.value = 0

    # counts[i] is read before the rising edge that samples words[i]
    first = next((index for index, count in enumerate(counts) if count), None)
    assert first is not None, f"no error counted: {counts}"
    assert first - 1 - spoiled == CHECKER_LATENCY, f"error counted {first - 1 - spoiled} edges after its word: {counts}"
    assert counts[first] == 5 and counts[-1] == 5, f"counts {counts}"


@cocotb.test()
async def checker_loops_generator(dut):
    """The generator's own words, looped back, check clean."""
    await start(dut)

    async def loop():
        while True:
            await FallingEdge(dut.clk125)
            dut.loopback.value = int(dut.logic_under_test.prbs_word.value)

    cocotb.start_soon(loop())
    await write(dut, "control", CONTROL_PRBS)
    await write(dut, "control", CONTROL_PRBS | CONTROL_CHECK)
    await write(dut, "command", COMMAND_CLEAR)
    for _ in range(40):
        await RisingEdge(dut.clk125)
    errors = await read(dut, "errors")
    assert errors == 0, f"{errors} errors on the looped-back generator"
