#!/usr/bin/env python3
"""Model bench: the driver's block simulations at one corner, then COM on the long channel."""
import argparse
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import lanemeasure  # noqa: E402
from model import blocks, link  # noqa: E402


def figures_of(pulses, result):
    figures = {
        "com_db": result.com_db,
        "fom_db": result.fom_db,
        "g_dc_db": result.g_dc_db,
        "rlm": link.level_mismatch(pulses.levels),
        "output_resistance_ohm": pulses.output_resistance,
        "output_capacitance_ff": 1e15 * pulses.output_capacitance,
        "outer_level_mv": 1e3 * pulses.levels[3],
    }
    figures.update({f"code_{tap}": result.codes[tap] for tap in blocks.TAPS})
    figures.update({f"com_line{line}_db": value for line, value in enumerate(result.line_com_db)})
    return figures


def check_figures(checks):
    return {
        "line_cursor_spread_ui": max(check.cursor_spread_ui for check in checks),
        "line_amplitude_spread_pct": 100 * max(check.amplitude_spread for check in checks),
        "msb_lsb_ratio_min": min(check.msb_lsb_ratio for check in checks),
        "msb_lsb_ratio_max": max(check.msb_lsb_ratio for check in checks),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical", help="corner when run outside signoff")
    parser.add_argument("--jobs", type=int, help="ngspice runs at once (default 2, or 1 under signoff)")
    parser.add_argument("--bathtub", help="write the long channel's bathtub to this PNG")
    parser.add_argument("--pulses", help="take the block figures from a pulses.npz of an earlier run")
    args = parser.parse_args()
    jobs = args.jobs or (1 if "SIGNOFF_DIR" in os.environ else 2)

    started = time.process_time()
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "model" / args.corner
    try:
        if args.pulses:
            pulses = blocks.Pulses.load(args.pulses)
            checks = [blocks.line_check(tap, pulses.time, pulses.taps[tap]) for tap in blocks.TAPS]
            corner = pulses.corner
        else:
            header, netlist, vcc, corner = blocks.corner_setup(args.corner, folder)
            pulses, checks = blocks.simulate(header, netlist, vcc, folder, corner, jobs)
            pulses.save(folder / "pulses.npz")
    except (blocks.BlockError, ValueError, OSError) as error:
        sys.exit(f"model: {error}")

    result = link.search(pulses, "long")
    figures = figures_of(pulses, result)
    figures.update(check_figures(checks))
    lanemeasure.print_figures(figures)
    print(f"# corner {corner}, long channel, codes {result.codes}, g_DC {result.g_dc_db:g} dB, "
          f"model CPU {time.process_time() - started:.0f} s (ngspice runs not counted)", file=sys.stderr)

    if args.bathtub:
        moments, probability = link.bathtub(pulses, "long", result)
        link.plot_bathtub(moments, probability, args.bathtub,
                          f"Long channel, {corner}, model on transistor pulses")

    failures = [text for check in checks for text in check.failures()]
    if failures:
        sys.exit("model: the driver's lines disagree\n" + "\n".join(failures))


if __name__ == "__main__":
    main()
