#!/usr/bin/env python3
"""Logic bench: tx_logic's cocotb cases on Icarus, with the trim loop and training around models."""
import argparse
import ast
import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "logic"
BUILD = ROOT / "build" / "logic"
VENV_PYTHON = ROOT / ".venv" / "bin" / "python3"

MODULES = ("cases_registers", "cases_datapath", "cases_reset", "cases_trim", "cases_training")
FIGURES = ("untrimmable_timeout", "reset_unknown_outputs", "trim_sweep_listed_misses", "trim_level_offset_misses")


class BenchError(Exception):
    pass


def expected_tests(module):
    """Names of the cocotb tests that a case module defines."""
    tree = ast.parse((CASES / f"{module}.py").read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) in ("cocotb.test", "test"):
                    names.append(node.name)
    if not names:
        raise BenchError(f"{module} defines no cocotb test")
    return names


def results(path, names):
    """Failed test names from a cocotb xUnit file, which must hold every expected test once."""
    if not Path(path).is_file():
        raise BenchError(f"no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"unreadable results file {path}: {error}") from None

    seen = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if name is None:
            raise BenchError(f"a test case without a name in {path}")
        if name in seen:
            raise BenchError(f"test {name} appears twice in {path}")
        seen[name] = any(child.tag in ("failure", "error") for child in case)

    missing = sorted(set(names) - set(seen))
    if missing:
        raise BenchError(f"tests missing from {path}: {', '.join(missing)}")
    unknown = sorted(set(seen) - set(names))
    if unknown:
        raise BenchError(f"unexpected tests in {path}: {', '.join(unknown)}")
    return sorted(name for name, failed in seen.items() if failed)


def read_figures(path):
    """Figures recorded by the cases, each exactly once."""
    if not Path(path).is_file():
        raise BenchError(f"no figures file {path}")
    figures = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        try:
            record = json.loads(line)
            name, value = record["name"], record["value"]
        except (ValueError, KeyError, TypeError):
            raise BenchError(f"{path}:{number}: unreadable figure line {line!r}") from None
        if not isinstance(value, int) or isinstance(value, bool):
            raise BenchError(f"{path}:{number}: figure {name} is not an integer")
        if name in figures:
            raise BenchError(f"{path}:{number}: figure {name} recorded twice")
        figures[name] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"figures not recorded: {', '.join(missing)}")
    return figures


def lambda_table_current():
    sys.path.insert(0, str(ROOT / "rtl"))
    import lambda_table
    return (ROOT / "rtl" / "tx_lambda.sv").read_text() == lambda_table.module_text()


def run(modules, write_codes):
    from cocotb_tools.runner import get_runner

    if not lambda_table_current():
        raise BenchError("rtl/tx_lambda.sv differs from rtl/lambda_table.py; run the generator")

    BUILD.mkdir(parents=True, exist_ok=True)
    figures_path = BUILD / "figures.jsonl"
    figures_path.unlink(missing_ok=True)
    figures_path.touch()

    sources = sorted((ROOT / "rtl").glob("*.sv")) + [CASES / "harness.sv"]
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="harness", build_dir=BUILD / "sim",
                 timescale=("1ns", "1ps"), always=True, log_file=BUILD / "build.log")

    sys.path.insert(0, str(CASES))
    # One core: the link model's numpy would otherwise spread over every core
    environment = {"LOGIC_FIGURES": str(BUILD), "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1",
                   "MKL_NUM_THREADS": "1"}
    if write_codes:
        environment["LOGIC_WRITE_CODES"] = "1"

    failed = []
    for module in modules:
        names = expected_tests(module)
        path = BUILD / f"{module}.xml"
        runner.test(test_module=module, hdl_toplevel="harness", build_dir=BUILD / "sim",
                    test_dir=BUILD / "sim", results_xml=str(path), extra_env=environment,
                    log_file=BUILD / f"{module}.log")
        failed += [f"{module}.{name}" for name in results(path, names)]
    return failed, read_figures(figures_path)


def train(pulses, folder):
    """Training of both presets through tx_logic around the model built from pulses (a saved
    model.blocks.Pulses), with the bench's far-end partner. Returns {preset: {"channel", "codes",
    "figure", "value"}} and leaves each preset's trace in folder."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    codes_path = folder / "codes.json"
    codes_path.unlink(missing_ok=True)
    (folder / "figures.jsonl").unlink(missing_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [CASES / "harness.sv"]
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="harness", build_dir=folder / "sim",
                 timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")

    sys.path.insert(0, str(CASES))
    module = "cases_training"
    environment = {"LOGIC_FIGURES": str(folder), "TRAINING_PULSES": str(Path(pulses).resolve()),
                   "TRAINING_CODES": str(codes_path), "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1",
                   "MKL_NUM_THREADS": "1"}
    path = folder / f"{module}.xml"
    runner.test(test_module=module, hdl_toplevel="harness", build_dir=folder / "sim", test_dir=folder / "sim",
                results_xml=str(path), extra_env=environment, log_file=folder / f"{module}.log")
    failed = results(path, expected_tests(module))
    if failed:
        raise BenchError(f"training failed ({', '.join(failed)}), see {folder / (module + '.log')}")
    return read_codes(codes_path)


PRESETS = ("short", "long")


def read_codes(path):
    """Both presets' trained codes, each an integer within the tap's range."""
    if not Path(path).is_file():
        raise BenchError(f"training wrote no codes to {path}")
    try:
        data = json.loads(Path(path).read_text())
    except ValueError as error:
        raise BenchError(f"unreadable codes file {path}: {error}") from None
    from model.blocks import LARGEST_CODE as limits

    for preset in PRESETS:
        entry = data.get(preset)
        if not isinstance(entry, dict) or sorted(entry.get("codes", {})) != sorted(limits):
            raise BenchError(f"{path}: no codes for every tap of the {preset} preset")
        for tap, code in entry["codes"].items():
            if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code <= limits[tap]:
                raise BenchError(f"{path}: {preset} code of tap {tap} is {code!r}")
        if not isinstance(entry.get("value"), (int, float)) or entry.get("figure") not in ("eye_mv", "com_db"):
            raise BenchError(f"{path}: the {preset} preset has no figure")
    return {preset: data[preset] for preset in PRESETS}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write-codes", action="store_true",
                        help="let training write tests/cases/training_single_pole.json instead of comparing with it")
    parser.add_argument("--only", nargs="+", choices=MODULES, help="run these case modules alone")
    args = parser.parse_args(argv)

    try:
        import cocotb_tools  # noqa: F401
    except ImportError:
        if VENV_PYTHON.is_file() and Path(sys.prefix).resolve() != VENV_PYTHON.parents[1].resolve():
            os.execv(VENV_PYTHON, [str(VENV_PYTHON), __file__] + (argv or sys.argv[1:]))
        print("cocotb is not installed; run make venv", file=sys.stderr)
        return 2

    modules = args.only or MODULES
    try:
        failed, figures = run(modules, args.write_codes)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for name in failed:
        print(f"failed: {name}", file=sys.stderr)
    for name, value in sorted(figures.items()):
        if name.startswith("shortfall_"):
            preset, unit = name.removeprefix("shortfall_").split("_milli_")
            what = "eye" if unit == "mV" else "COM"
            print(f"training, {preset} preset: {what} {value / 1000:.2f} {unit} below the grid optimum",
                  file=sys.stderr)
    print(f"failures = {len(failed)}")
    print(f"untrimmable_timeout = {figures['untrimmable_timeout']}")
    print(f"reset_unknown_outputs = {figures['reset_unknown_outputs']}")

    # Cases that miss and stay in as listed misses, printed so that none goes unseen
    for name, value in sorted(figures.items()):
        if name.endswith("_misses"):
            print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
