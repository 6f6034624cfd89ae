#!/usr/bin/env python3
"""Model bench: the driver's block simulations at one corner, then COM on the long channel."""
import argparse
import os
import resource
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
    # The search's codes, named apart from the trained codes that the lane prints as code_TAP
    figures.update({f"com_code_{tap}": result.codes[tap] for tap in blocks.TAPS})
    figures.update({f"com_line{line}_db": value for line, value in enumerate(result.line_com_db)})
    return figures


def check_figures(checks):
    return {
        "line_cursor_spread_ui": max(check.cursor_spread_ui for check in checks),
        "line_amplitude_spread_pct": 100 * max(check.amplitude_spread for check in checks),
        "msb_lsb_ratio_min": min(check.msb_lsb_ratio for check in checks),
        "msb_lsb_ratio_max": max(check.msb_lsb_ratio for check in checks),
    }


def report(pulses, checks, corner):
    """COM on the long channel with the searched FIR and the line figures, printed; the search's result."""
    result = link.search(pulses, "long")
    figures = figures_of(pulses, result)
    figures.update(check_figures(checks))
    lanemeasure.print_figures(figures)
    print(f"# corner {corner}, long channel, codes {result.codes}, g_DC {result.g_dc_db:g} dB", file=sys.stderr)
    return result


def line_checks_only(args, folder, jobs):
    """Pulse decks of some taps alone; fail when their lines disagree."""
    header, netlist, vcc, corner = blocks.corner_setup(args.corner, folder)
    runs = blocks.run_decks(header, netlist, vcc, folder, args.taps, jobs=jobs)
    checks = [blocks.line_check(tap, blocks.pulse_axis(), runs[tap].pulses) for tap in args.taps]
    lanemeasure.print_figures(check_figures(checks))
    return [text for check in checks for text in check.failures()]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical", help="corner when run outside signoff")
    parser.add_argument("--jobs", type=int, help="ngspice runs at once (default 2, or 1 under signoff)")
    parser.add_argument("--bathtub", help="write the long channel's bathtub to this PNG")
    parser.add_argument("--pulses", help="take the block figures from a pulses.npz of an earlier run")
    parser.add_argument("--taps", nargs="+", choices=blocks.TAPS,
                        help="run only these taps' pulse decks and fail when their lines disagree")
    args = parser.parse_args()
    jobs = args.jobs or (1 if "SIGNOFF_DIR" in os.environ else 2)

    started = time.process_time()
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "model" / args.corner

    # Taps alone: a cheap check of the lines, with no figure for the link
    if args.taps:
        try:
            failures = line_checks_only(args, folder, jobs)
        except (blocks.BlockError, ValueError, OSError) as error:
            sys.exit(f"model: {error}")
        report_cpu(started)
        if failures:
            sys.exit("model: the driver's lines disagree\n" + "\n".join(failures))
        return

    try:
        if args.pulses:
            pulses = blocks.Pulses.load(args.pulses)
            checks = [blocks.line_check(tap, pulses.time, pulses.taps[tap]) for tap in blocks.TAPS]
            corner = pulses.corner
        else:
            header, netlist, vcc, corner = blocks.corner_setup(args.corner, folder)
            pulses, checks, _ = blocks.simulate(header, netlist, vcc, folder, corner, jobs)
            pulses.save(folder / "pulses.npz")
        result = report(pulses, checks, corner)
    except (blocks.BlockError, ValueError, OSError) as error:
        sys.exit(f"model: {error}")

    # The line figures are judged by their own rows, so a disagreement is reported, not fatal
    for check in checks:
        for text in check.failures():
            print(f"# {text}", file=sys.stderr)
    report_cpu(started)

    if args.bathtub:
        moments, probability = link.bathtub(pulses, "long", result)
        link.plot_bathtub(moments, probability, args.bathtub,
                          f"Long channel, {corner}, model on transistor pulses")


def report_cpu(started):
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# CPU: ngspice {children.ru_utime + children.ru_stime:.0f} s, "
          f"model {time.process_time() - started:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
