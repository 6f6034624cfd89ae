"""Register file, presets and the tap-update handshake of tx_logic."""
from cocotb.triggers import FallingEdge, RisingEdge

import cocotb
from support import (AT_MAXIMUM, AT_MINIMUM, CONTROL_LONG, DECREMENT, FULL_CODE, INCREMENT, MAXIMUM,
                     SIDE_TAPS, TRIM_TOP, UPDATED, read, request, slice_codes, start, write)

PRESETS = {
    "short": {"m3": 0, "m2": 0, "m1": 2, "p1": 0},
    "long": {"m3": 0, "m2": 1, "m1": 10, "p1": 4},
}


async def settle_pins(dut):
    await RisingEdge(dut.clk125)
    await RisingEdge(dut.clk125)
    await FallingEdge(dut.clk125)


@cocotb.test()
async def reset_presets(dut):
    """After reset the short preset drives the slice at 60% swing, and both presets read back."""
    await start(dut)
    await settle_pins(dut)
    codes = PRESETS["short"]
    assert slice_codes(dut) == {**codes, "0": FULL_CODE - sum(codes.values())}
    assert int(dut.swing.value) == 1
    assert int(dut.trim.value) == 8
    for preset, codes in PRESETS.items():
        for tap, code in codes.items():
            assert await read(dut, f"{preset}_{tap}") == code, f"{preset} {tap}"

    await write(dut, "control", CONTROL_LONG)
    await settle_pins(dut)
    codes = PRESETS["long"]
    assert slice_codes(dut) == {**codes, "0": FULL_CODE - sum(codes.values())}
    assert int(dut.swing.value) == 0


@cocotb.test()
async def writes_saturate(dut):
    """Writes above a tap's range or the trim range store the top code, so c(0) never wraps."""
    await start(dut)
    for preset in PRESETS:
        for tap, maximum in MAXIMUM.items():
            for value in (maximum, maximum + 1, 63, 0xFFFF):
                await write(dut, f"{preset}_{tap}", value)
                stored = await read(dut, f"{preset}_{tap}")
                assert stored == maximum, f"{preset} {tap}: wrote {value}, read {stored}"
            await write(dut, f"{preset}_{tap}", maximum - 1)
            assert await read(dut, f"{preset}_{tap}") == maximum - 1

    for preset in PRESETS:
        for tap, maximum in MAXIMUM.items():
            await write(dut, f"{preset}_{tap}", 63)
    for control, swing in ((0, 1), (CONTROL_LONG, 0)):
        await write(dut, "control", control)
        await settle_pins(dut)
        expected = {**MAXIMUM, "0": FULL_CODE - sum(MAXIMUM.values())}
        assert slice_codes(dut) == expected, f"slice codes {slice_codes(dut)}"
        assert await read(dut, "main_code") == 19
        assert int(dut.swing.value) == swing

    for value, stored in ((16, 16), (17, TRIM_TOP), (31, TRIM_TOP), (0xFFFF, TRIM_TOP), (0, 0), (9, 9)):
        await write(dut, "trim", value)
        assert await read(dut, "trim") == stored, f"trim: wrote {value}"
        await settle_pins(dut)
        assert int(dut.trim.value) == stored


@cocotb.test()
async def main_tap_answer(dut):
    """A c(0) request changes no code and is answered at once from a mid-range code."""
    await start(dut)
    await write(dut, "control", CONTROL_LONG)
    await settle_pins(dut)
    before = slice_codes(dut)
    assert before["0"] == 35

    status = await request(dut, "0", INCREMENT, answer_cycles=4)
    assert status == AT_MAXIMUM, f"c(0) increment answered {status}"
    assert slice_codes(dut) == before

    status = await request(dut, "0", DECREMENT, answer_cycles=4)
    assert status == AT_MINIMUM, f"c(0) decrement answered {status}"
    assert slice_codes(dut) == before


@cocotb.test()
async def handshake_walks_every_tap(dut):
    """Each side tap steps from 0 to its top and back, with at-maximum and at-minimum only at the ends."""
    await start(dut)
    for preset, control in (("short", 0), ("long", CONTROL_LONG)):
        await write(dut, "control", control)
        for tap, maximum in MAXIMUM.items():
            await write(dut, f"{preset}_{tap}", 0)
        for tap, maximum in MAXIMUM.items():
            for code in range(1, maximum + 1):
                status = await request(dut, tap, INCREMENT)
                expected = UPDATED | (AT_MAXIMUM if code == maximum else 0)
                assert status == expected, f"{preset} {tap} up to {code}: status {status}, expected {expected}"
                assert slice_codes(dut)[tap] == code
                assert slice_codes(dut)["0"] == FULL_CODE - sum(slice_codes(dut)[side] for side in SIDE_TAPS)

            status = await request(dut, tap, INCREMENT)
            assert status == AT_MAXIMUM, f"{preset} {tap} increment at its top: status {status}"
            assert slice_codes(dut)[tap] == maximum

            for code in range(maximum - 1, -1, -1):
                status = await request(dut, tap, DECREMENT)
                expected = UPDATED | (AT_MINIMUM if code == 0 else 0)
                assert status == expected, f"{preset} {tap} down to {code}: status {status}, expected {expected}"
                assert slice_codes(dut)[tap] == code

            status = await request(dut, tap, DECREMENT)
            assert status == AT_MINIMUM, f"{preset} {tap} decrement at 0: status {status}"
            assert slice_codes(dut)[tap] == 0


@cocotb.test()
async def handshake_moves_active_preset_only(dut):
    """A request moves the active preset and leaves the other one alone."""
    await start(dut)
    await write(dut, "control", CONTROL_LONG)
    status = await request(dut, "m1", INCREMENT)
    assert status == UPDATED
    assert await read(dut, "long_m1") == PRESETS["long"]["m1"] + 1
    assert await read(dut, "short_m1") == PRESETS["short"]["m1"]


@cocotb.test()
async def handshake_timeout_counts_cycles(dut):
    """An answered request that is not released within the limit raises timeout until released."""
    await start(dut)
    limit = 40
    await write(dut, "handshake_limit", limit)
    await FallingEdge(dut.clk125)
    dut.request.value = INCREMENT << (2 * 2)
    cycles = 0
    while not int(dut.timeout.value):
        await RisingEdge(dut.clk125)
        cycles += 1
        assert cycles < 4 * limit, "no time-out"
    # Two synchroniser stages and the answer come before the count starts
    assert limit <= cycles <= limit + 5, f"time-out after {cycles} cycles for a limit of {limit}"
    assert await read(dut, "short_m1") == PRESETS["short"]["m1"] + 1, "a held request moved the code twice"

    dut.request.value = 0
    for _ in range(4):
        await RisingEdge(dut.clk125)
    assert int(dut.timeout.value) == 0
    assert int(dut.status.value) == 0
