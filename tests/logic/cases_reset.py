"""Reset: every output of tx_logic is known from the first clock after reset, in Icarus."""
from cocotb.triggers import FallingEdge, RisingEdge, Timer

import cocotb
from support import OUTPUTS, quiet_inputs, record_figure, unknown_bits

CHECKED_CYCLES = 8


@cocotb.test()
async def outputs_known_after_reset(dut):
    """Count outputs with an x or z bit at any clock edge from the first one after reset."""
    quiet_inputs(dut)
    dut.rst_n.value = 0
    await RisingEdge(dut.clk125)
    await Timer(1, unit="ns")
    dut.rst_n.value = 1

    unknown = set()
    for _ in range(CHECKED_CYCLES):
        for edge in (RisingEdge(dut.clk250), FallingEdge(dut.clk250)):
            await edge
            await Timer(1, unit="ns")
            for name in OUTPUTS:
                count = unknown_bits(str(getattr(dut, name).value))
                if count:
                    unknown.add(name)
                    dut._log.warning("%s has %d unknown bits", name, count)

    record_figure("reset_unknown_outputs", len(unknown))
    assert not unknown, f"outputs unknown after reset: {sorted(unknown)}"
