#!/usr/bin/env python3
"""COM on the long channel against the number of active FIR taps, at each corner."""
import argparse
import os
import resource
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, link  # noqa: E402

CORNERS = ("typical", "slow", "slow_cold", "fast")
CHANNEL = "long"

# c(0) alone, then one tap more at each step
ORDER = ("0", "m1", "p1", "m2", "m3")
TAP_NAMES = {"m3": "c(-3)", "m2": "c(-2)", "m1": "c(-1)", "0": "c(0)", "p1": "c(1)"}

TABLE = ROOT / "doc" / "margin_vs_taps.md"
PLOT = ROOT / "doc" / "plots" / "margin_vs_taps.png"
RUNS = ROOT / "build" / "margin"
LIMITS = ROOT / "signoff" / "lane.limits.toml"
LIMIT_ROW = "com_long"


# Restricted search

def check_active(active):
    """The active taps as a list: distinct names out of blocks.TAPS, c(0) among them."""
    active = list(active)
    unknown = [tap for tap in active if tap not in blocks.TAPS]
    if unknown:
        raise link.ModelError(f"unknown tap {unknown[0]!r}, expected names out of {blocks.TAPS}")
    if len(set(active)) != len(active):
        raise link.ModelError(f"a tap is named twice in {active}")
    if "0" not in active:
        raise link.ModelError("c(0) must be active, since it carries the codes the others leave")
    return active


def restricted_search(pulses, channel, active):
    """link.search over the active taps only, inactive taps at code 0 and c(0) at 50 less the others."""
    active = check_active(active)
    ranges = {tap: link.CODE_RANGE[tap] if tap in active else 0 for tap in link.CODE_RANGE}
    return link.search(pulses, channel, ranges=ranges)


def sweep(pulses, channel=CHANNEL, order=ORDER):
    """One search a step of order: the first tap alone, then one tap more each time."""
    order = check_active(order)
    return [restricted_search(pulses, channel, order[:count]) for count in range(1, len(order) + 1)]


# Block decks

def corner_pulses(corner, folder):
    """One corner's five block decks, one ngspice run at a time: Pulses, line notes and ngspice CPU."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    header, netlist, vcc, corner = blocks.corner_setup(corner, folder)
    pulses, checks, _ = blocks.simulate(header, netlist, vcc, folder, corner)
    pulses.save(Path(folder) / "pulses.npz")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    notes = [text for check in checks for text in check.failures()]
    return pulses, notes, seconds


def simulate_corners(corners, jobs):
    """Every corner's pulses; corners run side by side up to jobs, each in a process of its own."""
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {corner: pool.submit(corner_pulses, corner, RUNS / corner) for corner in corners}
        try:
            return {corner: future.result() for corner, future in futures.items()}
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise


def saved_pulses(folder, corners):
    found = {}
    for corner in corners:
        path = Path(folder) / corner / "pulses.npz"
        if not path.is_file():
            raise FileNotFoundError(f"no pulses for corner {corner}: {path}")
        try:
            pulses = blocks.Pulses.load(path)
        except Exception as error:
            raise ValueError(f"{path} cannot be read as pulses: {error}") from None
        if pulses.corner != corner:
            raise ValueError(f"{path} holds the pulses of corner {pulses.corner}, not {corner}")
        found[corner] = (pulses, [], None)
    return found


# Record

def com_limit(path=LIMITS):
    """The specification's lower bound on COM from the locked limits."""
    rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    for row in rows:
        if row.get("name") == LIMIT_ROW:
            if "min" not in row:
                raise ValueError(f"{path}: row {LIMIT_ROW} has no min")
            return float(row["min"])
    raise ValueError(f"{path}: no spec row {LIMIT_ROW}")


def commit():
    """The commit the run starts from, marked when tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise RuntimeError(f"cannot read the commit: {head.stderr.strip()}")
    outputs = {str(path.relative_to(ROOT)) for path in (TABLE, PLOT)}
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.splitlines()
    changed = [line[3:] for line in status if line[3:] not in outputs]
    return head.stdout.strip() + (" with uncommitted changes" if changed else "")


def codes_text(codes):
    return ", ".join(str(codes[tap]) for tap in blocks.TAPS)


def step_label(order, count):
    if count == 1:
        return f"{TAP_NAMES[order[0]]} alone"
    return f"+ {TAP_NAMES[order[count - 1]]}"


def exponent(value):
    mantissa, power = f"{value:.1e}".split("e")
    return f"{mantissa.rstrip('0').rstrip('.')}e{int(power)}"


def assumptions():
    return (f"SNR_TX {link.SNR_TX_DB:g} dB, eta_0 {exponent(link.ETA_0)} V²/GHz, sigma_RJ {link.SIGMA_RJ:g} UI, "
            f"A_DD {link.A_DD:g} UI, DER {exponent(link.DER)}")


def table_text(results, order, source, limit):
    """The committed record: COM and the best codes at each corner and step."""
    corners = list(results)
    head = "| Active taps | " + " | ".join(corners) + " |"
    rule = "|---|" + "---|" * len(corners)
    steps = range(1, len(order) + 1)
    com_rows = [f"| {step_label(order, count)} | "
                + " | ".join(f"{results[corner][count - 1].com_db:.2f}" for corner in corners) + " |"
                for count in steps]
    code_rows = [f"| {step_label(order, count)} | "
                 + " | ".join(f"{codes_text(results[corner][count - 1].codes)} "
                              f"({results[corner][count - 1].g_dc_db:g} dB)" for corner in corners) + " |"
                 for count in steps]
    lowest = min(result.com_db for rows in results.values() for result in rows)
    lines = [
        f"# COM on the {CHANNEL} channel against active FIR taps",
        "",
        f"Generated by `{source['command']}` at commit {source['commit']}. Do not edit by hand.",
        "",
        f"COM is a model estimate on the {CHANNEL} channel with the reference receiver's noise and "
        f"jitter ({assumptions()}) and no crosstalk. {source['pulses']}{source.get('checks', '')}",
        "",
        "At each step the model's grid search (link.search) runs over the active taps only, with every "
        "other tap held at code 0 and c(0) at 50 less the others, and g_DC over -20 to 0 dB. It keeps "
        "the codes with the best worst-line figure of merit, and COM is computed for them. The last row "
        "is the full search, which the lane bench and `make model` print as com_db.",
        "",
        f"The specification's limit is {limit:g} dB. The lowest COM in the table is {lowest:.2f} dB.",
        "",
        "COM in dB:",
        "",
        head,
        rule,
        *com_rows,
        "",
        "Codes c(-3), c(-2), c(-1), c(0), c(1) with g_DC:",
        "",
        head,
        rule,
        *code_rows,
        "",
    ]
    if source.get("cpu"):
        lines += [source["cpu"], ""]
    return "\n".join(lines)


def plot(results, order, path, limit, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    steps = list(range(1, len(order) + 1))
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for corner, rows in results.items():
        axes.plot(steps, [result.com_db for result in rows], marker="o", label=corner)
    axes.axhline(limit, color="black", linestyle="--", linewidth=1, label=f"limit {limit:g} dB")
    axes.set_xticks(steps, [step_label(order, count) for count in steps])
    axes.set_xlabel("active taps, in the order they are added")
    axes.set_ylabel("COM (dB)")
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"COM on the {CHANNEL} channel against active FIR taps, model estimate", fontsize=10)
    note = (f"Generated by {source['command']} at commit {source['commit']}. Reference receiver with "
            f"{assumptions()}, no crosstalk. {source['short']}")
    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(note, 125)), fontsize=6.5, va="bottom")
    figure.tight_layout(rect=(0, 0.11, 1, 1))
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def pulses_source(folder):
    """Where the pulses come from: a sentence for the table and a short one for the plot."""
    if folder:
        return (f"The pulses, levels and output impedance of each corner come from the pulses.npz that an "
                f"earlier run of the block decks left in {folder}.",
                f"Pulses from an earlier run in {folder}.")
    return ("The pulses, levels and output impedance of each corner come from its five block decks "
            "(model/README.md), run outside signoff with every block as a schematic, the main-tap "
            "selector too.",
            "Pulses from each corner's block decks, schematic main-tap selector.")


def cpu_text(found, started):
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime - started
    decks = {corner: entry[2] for corner, entry in found.items() if entry[2] is not None}
    text = f"The run took {total / 60:.1f} CPU minutes"
    if decks:
        text += (", of which ngspice took " + ", ".join(f"{seconds:.0f} s at {corner}"
                                                        for corner, seconds in decks.items()))
    return text + "."


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--jobs", type=int, default=1, help="corners run side by side, one ngspice run each")
    parser.add_argument("--pulses", help="take each corner's pulses from FOLDER/CORNER/pulses.npz of an earlier run")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--plot", default=str(PLOT))
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    # Every corner needs its own header, which signoff would replace with the one it runs
    if "SIGNOFF_HEADER" in os.environ:
        sys.exit("margin: runs outside signoff, with a corner header of its own for each corner")

    own = resource.getrusage(resource.RUSAGE_SELF)
    started = own.ru_utime + own.ru_stime
    words = sys.argv[1:] if argv is None else argv
    command = " ".join(["python3 benches/margin.py", *words])
    try:
        long_text, short_text = pulses_source(args.pulses)
        source = {"command": command, "commit": commit(), "pulses": long_text, "short": short_text}
        limit = com_limit()
        if args.pulses:
            found = saved_pulses(args.pulses, args.corners)
        else:
            found = simulate_corners(args.corners, args.jobs)
            failing = [f"{corner}: {text}" for corner, (_, notes, _) in found.items() for text in notes]
            source["checks"] = (" Line figures out of tolerance: " + "; ".join(failing) + "." if failing else
                                " Every tap's line figures were within their tolerances at every corner.")
        results = {}
        for corner, (pulses, notes, _) in found.items():
            for text in notes:
                print(f"# {corner}: {text}", file=sys.stderr)
            moment = time.process_time()
            results[corner] = sweep(pulses)
            print(f"# {corner}: searches took {time.process_time() - moment:.0f} CPU s", file=sys.stderr)
        source["cpu"] = cpu_text(found, started)
    except (blocks.BlockError, link.ModelError, ValueError, OSError, RuntimeError) as error:
        sys.exit(f"margin: {type(error).__name__}: {error}")

    Path(args.table).write_text(table_text(results, ORDER, source, limit))
    plot(results, ORDER, args.plot, limit, source)
    print(Path(args.table).read_text())
    print(f"# {source['cpu']}", file=sys.stderr)


if __name__ == "__main__":
    main()
