"""Word to d[]: Gray map, 2:1 order against the lane's stimulus, the PRBS13 generator and checker."""
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge

import cocotb
from support import COMMAND_CLEAR, CONTROL_CHECK, CONTROL_PRBS, REGISTERS, read, start, write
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


async def capture_d(dut, count):
    rows = []
    for _ in range(count):
        await RisingEdge(dut.clk250)
        await FallingEdge(dut.clk250)
        rows.append(int(dut.d.value))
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
    # Capture i follows the clk250 edge i + 1 after a clk125 edge, and a first half leaves on
    # the clk250 edge between two clk125 edges
    assert shift % 2 == 0, f"first half of a word left on the clk250 edge shared with clk125 ({shift})"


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
