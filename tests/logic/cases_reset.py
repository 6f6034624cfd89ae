"""Reset: every output of tx_logic is known from the first clock edge in reset, in Icarus."""
from cocotb.triggers import FallingEdge, RisingEdge, Timer

import cocotb
from support import OUTPUTS, quiet_inputs, record_figure, unknown_bits

CHECKED_CYCLES = 8


def unknown_outputs(dut, when):
    found = set()
    for name in OUTPUTS:
        count = unknown_bits(str(getattr(dut, name).value))
        if count:
            found.add(name)
            dut._log.warning("%s has %d unknown bits %s", name, count, when)
    return found


@cocotb.test()
async def outputs_known_after_reset(dut):
    """Count outputs with an x or z bit while reset is held, after its first clock edge, and at every
    clk250 edge after the release. The check in reset comes before any clk250 falling edge, so a
    register on that edge must be reset asynchronously too."""
    quiet_inputs(dut)
    dut.rst_n.value = 0
    await RisingEdge(dut.clk125)
    await Timer(1, unit="ns")
    unknown = unknown_outputs(dut, "in reset")
    dut.rst_n.value = 1

    for _ in range(CHECKED_CYCLES):
        for edge in (RisingEdge(dut.clk250), FallingEdge(dut.clk250)):
            await edge
            await Timer(1, unit="ns")
            unknown |= unknown_outputs(dut, "after reset")

    record_figure("reset_unknown_outputs", len(unknown))
    assert not unknown, f"outputs unknown in or after reset: {sorted(unknown)}"
