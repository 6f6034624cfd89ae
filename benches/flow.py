#!/usr/bin/env python3
"""Flow bench: tx_logic through the stock OpenROAD flow, then timed at each Liberty corner."""
import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
SLICE_SDC = ROOT / "flow" / "slice.sdc"
WORK = ROOT / "build" / "flow"
CORNERS = ("slow", "fast")
THREADS = 3

# d[] by the slice's windows: windows 0 and 1 read d[63:0], windows 2 and 3 read d[127:64]
D_GROUPS = {"d_low": range(0, 64), "d_high": range(64, 128)}

DRC_LINE = re.compile(r"violation type: .+|\s+srcs: .*|\s+bbox = \(.+\) - \(.+\) on Layer \S+")
DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class BenchError(Exception):
    pass


def number(text, where):
    """A finite float, or a BenchError that says where the text came from."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BenchError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{where}: {text!r} is not a finite number")
    return value


# Detailed router

def route_violations(report, log):
    """Violations left by the detailed router: the entries of its final DRC report, which must
    agree with the count that its last iteration logged."""
    report, log = Path(report), Path(log)
    if not report.is_file():
        raise BenchError(f"no DRC report {report}")
    if not log.is_file():
        raise BenchError(f"no detailed route log {log}")

    entries = 0
    for number_, line in enumerate(report.read_text().splitlines(), 1):
        if not line.strip():
            continue
        if not DRC_LINE.fullmatch(line):
            raise BenchError(f"{report}:{number_}: unreadable line {line!r}")
        if line.startswith("violation type:"):
            entries += 1
        elif entries == 0:
            raise BenchError(f"{report}:{number_}: detail before the first violation")

    counts = DRC_COUNT.findall(log.read_text())
    if not counts:
        raise BenchError(f"{log} logs no violation count")
    if int(counts[-1]) != entries:
        raise BenchError(f"{report} lists {entries} violations, the router's last count is {counts[-1]}")
    return entries


# Timing record written by flow/sta.tcl

def read_timing(path):
    """The record of one corner: cells, unannotated drivers, every endpoint's worst setup and hold
    slack in ns, and the derate probe's data delays (with and without derate)."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no timing record {path}")
    record = {"setup": {}, "hold": {}, "derate": {}}
    ended = False
    for number_, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number_}"
        fields = line.split()
        if ended:
            raise BenchError(f"{where}: text after the end mark")
        if fields == ["end"]:
            ended = True
        elif len(fields) == 2 and fields[0] == "corner":
            record["corner"] = fields[1]
        elif len(fields) == 2 and fields[0] in ("cells", "unannotated"):
            if not fields[1].isdigit():
                raise BenchError(f"{where}: {fields[1]!r} is not a count")
            record[fields[0]] = int(fields[1])
        elif len(fields) == 3 and fields[0] in ("setup", "hold"):
            # an endpoint timed against two clocks comes once for each
            slacks, slack = record[fields[0]], number(fields[2], where)
            slacks[fields[1]] = min(slack, slacks.get(fields[1], slack))
        elif len(fields) == 4 and fields[0] == "derate" and fields[1] in ("late", "early"):
            record["derate"][fields[1]] = (number(fields[2], where), number(fields[3], where))
        else:
            raise BenchError(f"{where}: unreadable line {line!r}")

    if not ended:
        raise BenchError(f"{path} has no end mark; the timing run stopped early")
    missing = [key for key in ("corner", "cells", "unannotated") if key not in record]
    missing += [check for check in ("setup", "hold") if not record[check]]
    missing += [f"derate {side}" for side in ("late", "early") if side not in record["derate"]]
    if missing:
        raise BenchError(f"{path} has no {', '.join(missing)}")
    return record


def worst_slack(slacks):
    if not slacks:
        raise BenchError("no endpoint slack")
    return min(slacks.values())


def failing(slacks):
    return sum(1 for slack in slacks.values() if slack < 0)


def derate_pct(derate):
    """The smaller of the late and early derates, from the probe path's delays with and without."""
    late, late_bare = derate["late"]
    early, early_bare = derate["early"]
    if late_bare <= 0 or early_bare <= 0:
        raise BenchError(f"derate probe has no delay to compare: {derate}")
    return round(min(100 * (late / late_bare - 1), 100 * (1 - early / early_bare)), 3)


# OpenSTA's JSON path reports

def read_paths(path):
    """Paths of a report_checks JSON report: start, end, slack and the data arrival counted from
    the launching edge at the clock's source (ns), the launching clock, edge and source pin, and
    the cells on the data path."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no path report {path}")
    try:
        checks = json.loads(path.read_text())["checks"]
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"unreadable path report {path}: {error!r}") from None
    if not isinstance(checks, list):
        raise BenchError(f"{path}: checks is not a list")

    paths = []
    for index, check in enumerate(checks):
        where = f"{path}, path {index}"
        try:
            source = check["source_clock_path"][0] if check.get("source_clock_path") else None
            data = check["source_path"]
            entry = {
                "start": check["startpoint"],
                "end": check["endpoint"],
                "slack_ns": number(check["slack"], where) * 1e9,
                "clock": check.get("source_clock"),
                "edge": check.get("source_clock_edge"),
                "source": source["pin"] if source else None,
                "arrival_ns": None,
                # a driver pin carries its net's capacitance; the first is the startpoint
                "depth": sum(1 for point in data if "capacitance" in point) - 1,
            }
            if source:
                entry["arrival_ns"] = (number(check["data_arrival_time"], where)
                                       - number(source["arrival"], where)) * 1e9
        except (KeyError, IndexError, TypeError) as error:
            raise BenchError(f"{where}: missing {error!r}") from None
        paths.append(entry)
    return paths


def d_arrivals(paths, clock, latest):
    """Latest (or earliest) arrival at each group of d[] bits, from the clock's source port."""
    by_bit = {}
    for entry in paths:
        match = re.fullmatch(r"d\[(\d+)\]", entry["end"])
        if not match:
            raise BenchError(f"path to {entry['end']} in a d[] report")
        if entry["clock"] != clock or entry["source"] != clock:
            raise BenchError(f"path to {entry['end']} is launched by {entry['clock']} from "
                             f"{entry['source']}, not from port {clock}")
        bit = int(match.group(1))
        pick = max if latest else min
        by_bit[bit] = pick(by_bit.get(bit, entry["arrival_ns"]), entry["arrival_ns"])

    arrivals = {}
    for name, bits in D_GROUPS.items():
        missing = [bit for bit in bits if bit not in by_bit]
        if missing:
            raise BenchError(f"no path to d[{missing[0]}] ({len(missing)} bits of {name} missing)")
        values = [by_bit[bit] for bit in bits]
        arrivals[name] = max(values) if latest else min(values)
    return arrivals


# Runs

def flow_variables(make, names):
    """Values of the flow's variables for this configuration."""
    command = [make, "-s", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}"]
    command += [f"print-{name}" for name in names]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"the flow's Makefile would not print its variables: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.split()
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"the flow printed no {', '.join(missing)}")
    return values


def run_flow(make, threads):
    """The stock flow from synthesis to the finished design (no lvs), in a fresh work folder."""
    paths = flow_variables(make, ["RESULTS_DIR"])
    results = Path(paths["RESULTS_DIR"][0])
    shutil.rmtree(WORK, ignore_errors=True)
    results.mkdir(parents=True)
    # The flow reads a copy of the SDC from its results folder, and the SDC sources slice.sdc
    # from beside itself
    shutil.copy(SLICE_SDC, results / SLICE_SDC.name)

    log = WORK / "flow.log"
    command = [make, "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"NUM_CORES={threads}", "finish"]
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"the flow stopped (exit {result.returncode}), see {log}")


def time_corner(openroad, threads, corner, libraries, results, folder):
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, FLOW_CORNER=corner, FLOW_LIBERTY=" ".join(libraries),
                       FLOW_RESULTS=str(results), FLOW_OUT=str(folder))
    log = folder / "sta.log"
    with open(log, "w") as output:
        result = subprocess.run([openroad, "-threads", str(threads), "-no_init", "-exit", str(STA_SCRIPT)],
                                stdout=output, stderr=subprocess.STDOUT, env=environment, cwd=folder)
    if result.returncode != 0:
        raise BenchError(f"timing at {corner} failed (exit {result.returncode}), see {log}")
    record = read_timing(folder / "timing.txt")
    if record["corner"] != corner:
        raise BenchError(f"{folder / 'timing.txt'} is the record of {record['corner']}, not {corner}")
    if record["unannotated"]:
        raise BenchError(f"{record['unannotated']} loaded nets have no parasitics at {corner}, see "
                         f"{folder / 'annotation.txt'}")
    return record


def describe(entry):
    return (f"{entry['start']} -> {entry['end']}: slack {entry['slack_ns']:.3f} ns, "
            f"{entry['depth']} cells")


def measure(threads, reuse):
    make, openroad = shutil.which("make"), shutil.which("openroad")
    if not make or not openroad:
        raise BenchError("make or openroad is not on PATH")
    if not os.environ.get("FLOW_HOME"):
        raise BenchError("FLOW_HOME is not set")

    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    if not reuse:
        run_flow(make, threads)

    names = ["CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    variables = flow_variables(make, names)
    if sorted(variables["CORNERS"]) != sorted(CORNERS):
        raise BenchError(f"the flow's CORNERS are {variables['CORNERS']}, not {list(CORNERS)}")
    results = Path(variables["RESULTS_DIR"][0])
    violations = route_violations(Path(variables["REPORTS_DIR"][0]) / "5_route_drc.rpt",
                                  Path(variables["LOG_DIR"][0]) / "5_2_route.log")

    figures, worst_paths = {}, {}
    for corner in CORNERS:
        folder = WORK / "timing" / corner
        shutil.rmtree(folder, ignore_errors=True)
        record = time_corner(openroad, threads, corner, variables[f"{corner.upper()}_LIB_FILES"], results, folder)
        figures[f"setup_slack_{corner}_ns"] = worst_slack(record["setup"])
        figures[f"hold_slack_{corner}_ns"] = worst_slack(record["hold"])
        figures[f"failing_endpoints_{corner}"] = failing(record["setup"]) + failing(record["hold"])
        figures[f"derate_pct_{corner}"] = derate_pct(record["derate"])
        figures[f"cells_{corner}"] = record["cells"]
        worst_paths[corner] = read_paths(folder / "setup_paths.json") + read_paths(folder / "hold_paths.json")
        side = "latest" if corner == "slow" else "earliest"
        report = "d_late.json" if corner == "slow" else "d_early.json"
        for group, value in d_arrivals(read_paths(folder / report), "clk250", corner == "slow").items():
            figures[f"{group}_{side}_{corner}_ns"] = value

    if figures["cells_slow"] != figures["cells_fast"]:
        raise BenchError("the two corners read different netlists")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (usage.ru_utime - before.ru_utime) + (usage.ru_stime - before.ru_stime)
    return {
        "figures": figures,
        "violations": violations,
        "worst_paths": worst_paths,
        "wall_minutes": (time.monotonic() - started) / 60,
        "cpu_minutes": cpu / 60,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--threads", type=int, default=THREADS, help="OpenROAD threads (default 3)")
    parser.add_argument("--reuse", action="store_true",
                        help="time the finished design already in build/flow instead of running the flow")
    args = parser.parse_args(argv)
    if args.threads < 1:
        parser.error("--threads must be at least 1")

    try:
        run = measure(args.threads, args.reuse)
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    figures = run["figures"]
    for corner, entries in run["worst_paths"].items():
        for entry in sorted(entries, key=lambda entry: entry["slack_ns"])[:10]:
            if entry["slack_ns"] < 0:
                print(f"failing at {corner}: {describe(entry)}", file=sys.stderr)

    print(f"setup_slack_slow_ns = {figures['setup_slack_slow_ns']:.4f}")
    print(f"hold_slack_slow_ns = {figures['hold_slack_slow_ns']:.4f}")
    print(f"setup_slack_fast_ns = {figures['setup_slack_fast_ns']:.4f}")
    print(f"hold_slack_fast_ns = {figures['hold_slack_fast_ns']:.4f}")
    print(f"derate_pct = {min(figures['derate_pct_slow'], figures['derate_pct_fast']):.2f}")
    print(f"route_violations = {run['violations']}")
    for group in D_GROUPS:
        print(f"{group}_latest_slow_ns = {figures[f'{group}_latest_slow_ns']:.3f}")
        print(f"{group}_earliest_fast_ns = {figures[f'{group}_earliest_fast_ns']:.3f}")
    print(f"failing_endpoints_slow = {figures['failing_endpoints_slow']}")
    print(f"failing_endpoints_fast = {figures['failing_endpoints_fast']}")
    print(f"cells = {figures['cells_slow']}")
    print(f"wall_minutes = {run['wall_minutes']:.1f}")
    print(f"cpu_minutes = {run['cpu_minutes']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
