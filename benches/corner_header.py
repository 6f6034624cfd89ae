#!/usr/bin/env python3
"""Write an ngspice corner header and the kit's .spiceinit for a hand-run block bench."""
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"


def corner(name):
    """A locked corner of signoff/lane.limits.toml, one that signoff/selector_main.toml adds, or
    else a crossed corner for hand runs."""
    limits = tomllib.loads((ROOT / "signoff" / "lane.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == name:
            return entry
    added = tomllib.loads((ROOT / "signoff" / "selector_main.toml").read_text()).get("corner", [])
    for entry in added:
        if entry["name"] == name:
            return {"res": "typ", "cap": "typ", "hbt": "typ", **entry}

    # crossed.py imports this module, so it is read only here
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    from benches.blocks import crossed

    if name in crossed.CROSSED:
        return crossed.entry(name)
    locked = [entry["name"] for entry in limits["corner"]]
    names = [entry["name"] for entry in added]
    raise SystemExit(f"unknown corner {name!r}, locked: {', '.join(locked)}; added by signoff/selector_main.toml: "
                     f"{', '.join(names)}; crossed: {', '.join(crossed.CROSSED)}")


def header(entry):
    process = entry["process"]
    res = entry.get("res", "typ")
    cap = entry.get("cap", "typ")
    hbt = entry.get("hbt", "typ")
    lines = [
        f"* corner {entry['name']}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
        f".lib {MODELS}/cornerDIO.lib dio_{process}",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    # The kit's file reads $PDK, which names another kit on this machine, so the path is written out
    text = (KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    text = text.replace("$PDK_ROOT/$PDK", str(KIT)).replace("$PDK_ROOT/ihp-sg13g2", str(KIT))
    (Path(folder) / ".spiceinit").write_text(text + "set num_threads=1\n")


def write(name, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(header(corner(name)))
    write_spiceinit(folder)


def standalone_setup(corner_name, folder, cells, label):
    """Header, .spiceinit and the listed leaf cells for a bench run outside signoff."""
    write(corner_name, folder)
    netlist = Path(folder) / "cells.spice"
    text = [f"* leaf cells of {label}, copied from circuits/ for corner {corner_name}"]
    for cell in cells:
        text.append((ROOT / "circuits" / f"{cell}.spice").read_text())
    netlist.write_text("\n".join(text))
    entry = corner(corner_name)
    return Path(folder) / "corner.spice", netlist, entry["vdd"], entry["params"]["vcc"]


def signoff_setup(folder):
    """Header, netlist and supplies that signoff hands a command bench."""
    write_spiceinit(folder)
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCC"]))


def listed_cells(bench):
    """The leaf cells that signoff/lane.toml lists for a bench."""
    config = tomllib.loads((ROOT / "signoff" / "lane.toml").read_text())
    for entry in config.get("bench", []):
        if entry["name"] == bench:
            return entry["cell"]
    raise SystemExit(f"{bench}: no [[bench]] named {bench} in signoff/lane.toml")


def bench_setup(bench, corner_name, cells):
    """Run folder, header, netlist and supplies: signoff's when it runs the bench, else build/BENCH/CORNER."""
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
        return (folder, *signoff_setup(folder))
    folder = ROOT / "build" / bench / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    return (folder, *standalone_setup(corner_name, folder, cells, f"the {bench} bench"))


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: corner_header.py CORNER RUN_FOLDER")
    write(sys.argv[1], sys.argv[2])


if __name__ == "__main__":
    main()
