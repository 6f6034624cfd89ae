"""Training: the far-end partner closes the tap handshake around the link model on both channels."""
import json
import os
import sys

import cocotb
from support import CONTROL_LONG, ROOT, record_figure, request, slice_codes, start, write
from partner import Partner, single_pole_pulses
from model import link  # noqa: I001, support puts the project on the path

CODES_FILE = ROOT / "model" / "trained_codes.json"
PRESETS = {"short": ("short", 0), "long": ("long", CONTROL_LONG)}
ABOUT = ("Tap codes that training reaches from each preset, written by the logic bench "
         "(python3 benches/logic.py --write-codes, tests/logic/cases_training.py) and compared on "
         "every later run. The partner reads COM from model/link.py over the project's channels, "
         "with the single-pole stand-in pulses of tests/logic/partner.py in place of the transistor "
         "block pulses.")


def stored_codes(preset):
    if not CODES_FILE.is_file():
        raise AssertionError(f"{CODES_FILE.relative_to(ROOT)} is missing; run the bench with --write-codes")
    data = json.loads(CODES_FILE.read_text())
    return data["presets"][preset]["codes"]


def store_codes(preset, channel, codes, com_db):
    data = json.loads(CODES_FILE.read_text()) if CODES_FILE.is_file() else {}
    data["generated_by"] = ABOUT
    data.setdefault("presets", {})[preset] = {"channel": channel, "codes": codes,
                                              "com_db": round(com_db, 2), "pulses": "single_pole"}
    CODES_FILE.write_text(json.dumps(data, indent=2, sort_keys=True) + "\n")


async def train(dut, preset):
    channel, control = PRESETS[preset]
    pulses = single_pole_pulses()
    await start(dut)
    await write(dut, "control", control)
    await write(dut, "handshake_limit", 64)

    async def send(tap, kind):
        status = await request(dut, tap, kind)
        assert not int(dut.timeout.value), "handshake time-out during training"
        return status

    partner = Partner(send, lambda: slice_codes(dut), lambda codes: link.com_db(pulses, channel, codes))
    codes, com = await partner.train()
    optimum, optimum_com = link.grid_search(pulses, channel)
    difference = optimum_com - com
    dut._log.info("%s: trained %s, COM %.2f dB after %d requests; grid optimum %s, %.2f dB",
                  preset, codes, com, partner.requests, optimum, optimum_com)
    record_figure(f"com_shortfall_{preset}_mdb", int(round(1000 * difference)))
    print(f"training {preset}: COM {com:.2f} dB, grid optimum {optimum_com:.2f} dB, "
          f"difference {difference:.2f} dB", file=sys.stderr)

    if os.environ.get("LOGIC_WRITE_CODES"):
        store_codes(preset, channel, codes, com)
    else:
        assert codes == stored_codes(preset), (
            f"training reached {codes}, not the stored {stored_codes(preset)}")


@cocotb.test()
async def training_short_channel(dut):
    """Short preset on the short channel."""
    await train(dut, "short")


@cocotb.test()
async def training_long_channel(dut):
    """Long preset on the long channel."""
    await train(dut, "long")
