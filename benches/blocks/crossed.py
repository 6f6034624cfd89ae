#!/usr/bin/env python3
"""Write the corner header of a crossed corner, for a hand-run block testbench.

    python3 benches/blocks/crossed.py                  lists the crossed corners
    python3 benches/blocks/crossed.py CORNER RUN       writes RUN/corner.spice and RUN/.spiceinit

These corners sit outside the locked ones and outside sign-off. benches/corner_header.py accepts
them too, so a bench that takes --corner runs at them by name. The hot, high-supply corners
hot_high and slow_hot_high are defined in signoff/selector_main.toml, which signs off at them, and
this script writes their header as well.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches import corner_header  # noqa: E402
from benches.corner_header import header, write_spiceinit  # noqa: E402

CROSSED = {
    "slow_cold_high": {"process": "ss", "temp": -20, "vdd": 1.26, "vcc": 2.625, "passives": "wcs"},
    "fast_hot_low": {"process": "ff", "temp": 110, "vdd": 1.14, "vcc": 2.375, "passives": "bcs"},
    "fast_slow_passives": {"process": "ff", "temp": 25, "vdd": 1.2, "vcc": 2.5, "passives": "wcs"},
    "slow_fast_passives": {"process": "ss", "temp": 25, "vdd": 1.2, "vcc": 2.5, "passives": "bcs"},
    "fast_hot_high": {"process": "ff", "temp": 110, "vdd": 1.26, "vcc": 2.625, "passives": "bcs"},
}


def entry(name):
    """The corner in the form of a locked [[corner]] entry."""
    if name not in CROSSED:
        raise SystemExit(f"unknown crossed corner {name!r}, one of {', '.join(CROSSED)}")
    corner = CROSSED[name]
    passives = corner["passives"]
    return {
        "name": name,
        "process": corner["process"],
        "temp": corner["temp"],
        "vdd": corner["vdd"],
        "res": passives,
        "cap": passives,
        "hbt": passives,
        "params": {"vcc": corner["vcc"]},
    }


def write(name, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(header(corner_header.corner(name)))
    write_spiceinit(folder)


def main():
    if len(sys.argv) == 1:
        for name, corner in CROSSED.items():
            print(f"{name}: mos {corner['process']}, {corner['temp']} C, vdd {corner['vdd']} V, "
                  f"vcc {corner['vcc']} V, res, cap and hbt {corner['passives']}")
        return
    if len(sys.argv) != 3:
        raise SystemExit("usage: crossed.py [CORNER RUN_FOLDER]")
    write(sys.argv[1], sys.argv[2])


if __name__ == "__main__":
    main()
