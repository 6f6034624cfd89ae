"""Clocks, reset, register bus and handshake of the tx_logic testbench."""
import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

CLK125_NS = 8

REGISTERS = {
    "control": 0x00, "command": 0x01,
    "short_m3": 0x02, "short_m2": 0x03, "short_m1": 0x04, "short_p1": 0x05,
    "long_m3": 0x06, "long_m2": 0x07, "long_m1": 0x08, "long_p1": 0x09,
    "trim": 0x0A, "settle": 0x0B, "tap_wait": 0x0C, "votes": 0x0D,
    "trim_limit": 0x0E, "handshake_limit": 0x0F,
    "trim_status": 0x10, "trim_flips": 0x11, "trim_ladder": 0x12, "offset": 0x13,
    "errors": 0x14, "main_code": 0x15, "trim_ladder_b": 0x16, "trim_shifts": 0x17,
}

# Handshake order of request and status fields
TAPS = ("m3", "m2", "m1", "0", "p1")
SIDE_TAPS = ("m3", "m2", "m1", "p1")
MAXIMUM = {"m3": 3, "m2": 6, "m1": 17, "p1": 5}
TRIM_TOP = 16
FULL_CODE = 50

HOLD, INCREMENT, DECREMENT = 0, 1, 2
UPDATED, AT_MAXIMUM, AT_MINIMUM = 1, 2, 4

CONTROL_PRBS, CONTROL_LONG, CONTROL_CHECK = 1, 2, 4
COMMAND_TRIM, COMMAND_CLEAR = 1, 2

INPUTS = ("rst_n", "word", "addr", "wdata", "write", "request", "loopback", "cmp_out")
OUTPUTS = ("rdata", "status", "timeout", "error_count", "d", "code_m3", "code_m2", "code_m1",
           "code_0", "code_p1", "trim", "swing", "tap_select", "trim_mode", "cmp_offset", "cmp_clk")


def unknown_bits(text):
    """Count the bits of a binary string that are not 0 or 1 (x, z, u, w, -)."""
    if not text:
        raise ValueError("empty value")
    return sum(1 for character in str(text) if character not in "01")


def record_figure(name, value):
    """Append one figure for benches/logic.py, which fails when a figure it needs is absent."""
    folder = os.environ.get("LOGIC_FIGURES")
    if not folder:
        return
    with open(Path(folder) / "figures.jsonl", "a") as stream:
        stream.write(json.dumps({"name": name, "value": value}) + "\n")


def quiet_inputs(dut):
    for name in INPUTS:
        if name != "rst_n":
            getattr(dut, name).value = 0


async def start(dut, reset_cycles=4):
    """Drive the inputs and reset; the harness makes both clocks."""
    quiet_inputs(dut)
    dut.rst_n.value = 0
    for _ in range(reset_cycles):
        await RisingEdge(dut.clk125)
    await FallingEdge(dut.clk125)
    dut.rst_n.value = 1
    await RisingEdge(dut.clk125)


async def write(dut, register, value):
    await FallingEdge(dut.clk125)
    dut.addr.value = REGISTERS[register]
    dut.wdata.value = value & 0xFFFF
    dut.write.value = 1
    await FallingEdge(dut.clk125)
    dut.write.value = 0


async def read(dut, register):
    await FallingEdge(dut.clk125)
    dut.addr.value = REGISTERS[register]
    await Timer(1, unit="ns")
    return int(dut.rdata.value)


def tap_status(dut, tap):
    index = TAPS.index(tap)
    return (int(dut.status.value) >> (3 * index)) & 7


def slice_codes(dut):
    return {"m3": int(dut.code_m3.value), "m2": int(dut.code_m2.value), "m1": int(dut.code_m1.value),
            "0": int(dut.code_0.value), "p1": int(dut.code_p1.value)}


async def request(dut, tap, kind, answer_cycles=16):
    """Send one request and release it once answered. Return the status, or None if unanswered."""
    index = TAPS.index(tap)
    await FallingEdge(dut.clk125)
    dut.request.value = kind << (2 * index)
    status = None
    for _ in range(answer_cycles):
        await RisingEdge(dut.clk125)
        await FallingEdge(dut.clk125)
        if tap_status(dut, tap):
            status = tap_status(dut, tap)
            break
    dut.request.value = 0
    for _ in range(answer_cycles):
        await RisingEdge(dut.clk125)
        await FallingEdge(dut.clk125)
        if not tap_status(dut, tap):
            break
    # The codes reach the slice pins one clock after the register
    await RisingEdge(dut.clk125)
    await FallingEdge(dut.clk125)
    return status


def start_soon(coroutine):
    return cocotb.start_soon(coroutine)
