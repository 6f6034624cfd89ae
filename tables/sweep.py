#!/usr/bin/env python3
"""Sweep the kit devices into the tables that every circuit is sized from."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "tables"
sys.path.insert(0, str(ROOT / "benches"))
import corner_header  # noqa: E402

COMMAND = "python3 tables/sweep.py --run RUNFOLDER"
TEMPS = (25, -20, 110)

# A selector's window and data devices sit near 0.5 V (VCE under about 0.75 V cites the 0.5 V table).
# At 0.5 V the collector current saturates near 5.6 mA at 25 C, so that table stops at 4 mA.
VCE_TABLES = {1.0: ("npn13g2_ft.csv", 8e-3), 0.5: ("npn13g2_ft_vce05.csv", 4.1e-3)}
IC_TARGETS = np.logspace(np.log10(10e-6), np.log10(8e-3), 30)


def npn_targets(vce):
    return IC_TARGETS[IC_TARGETS <= VCE_TABLES[vce][1] * 1.001]

# device, subckt, internal name, lengths (um), |VDS|, |VGS| top, sign
MOS = {
    "nmos": ("sg13_lv_nmos", "nsg13_lv_nmos", (0.13, 0.25, 0.5, 1.0), 0.6, 1.2, 1),
    "pmos": ("sg13_lv_pmos", "nsg13_lv_pmos", (0.13, 0.25, 0.5, 1.0), 0.6, 1.2, -1),
    "hv_nmos": ("sg13_hv_nmos", "nsg13_hv_nmos", (0.45, 1.0), 1.0, 2.0, 1),
}
MOS_W = 1.0
DIFFUSION = 0.34  # source and drain length of a single-finger device (kit z1), um


class SweepError(Exception):
    pass


def run_ngspice(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    text = log.read_text().lower()
    if result.returncode != 0:
        raise SweepError(f"ngspice exited with {result.returncode}, see {log}")
    # gmin stepping may warn of a singular matrix on its way and still converge, so that is left to the data checks
    for word in ("failed", "error", "no convergence", "timestep too small"):
        if word in text:
            raise SweepError(f"'{word}' in {log}")


def read_columns(path, count):
    # wrdata with wr_singlescale writes the scale once, then one column per vector
    if not path.exists():
        raise SweepError(f"missing output {path}")
    data = np.atleast_2d(np.loadtxt(path, skiprows=1))
    if data.shape[1] != count or not np.all(np.isfinite(data)):
        raise SweepError(f"bad data in {path}")
    return data


def emitter_area():
    card = (corner_header.MODELS / "sg13g2_hbt_mod.lib").read_text(errors="replace")
    block = card.split(".subckt npn13G2 ", 1)[1]
    length = float(re.search(r"\ble=([0-9.eE+-]+)", block).group(1))
    width = float(re.search(r"\bwe=([0-9.eE+-]+)", block).group(1))
    return length * 1e6, width * 1e6


def write_csv(path, comments, header, rows, formats):
    lines = [f"# {line}" for line in comments] + [",".join(header)]
    lines += [",".join(fmt.format(value) for fmt, value in zip(formats, row)) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# npn13G2

def npn_deck(vce, body):
    return "\n".join([
        f"* npn13G2 Nx=1 at VCE = {vce} V",
        ".include corner.spice",
        f"vc c 0 {vce}",
        "vb bias 0 0.8",
        "lb bias b 1",
        "iin 0 b dc 0 ac 1",
        "xq c b 0 0 npn13G2 Nx=1",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *body,
        "quit",
        ".endc",
        ".end",
        "",
    ])


def sweep_npn(folder, vce):
    # Gummel sweep first, so each AC point is biased by VBE at its exact collector current
    folder = folder / f"npn_vce{vce:g}"
    folder.mkdir(exist_ok=True)
    (folder / "corner.spice").write_text((folder.parent / "corner.spice").read_text())
    corner_header.write_spiceinit(folder)
    targets = npn_targets(vce)
    body = []
    for temp in TEMPS:
        body += [f"option temp={temp}", "dc vb 0.55 1.3 0.5m", f"wrdata gummel_{temp}.txt -i(vc)"]
    run_ngspice(folder, "npn_gummel", npn_deck(vce, body))

    vbe = {}
    for temp in TEMPS:
        data = read_columns(folder / f"gummel_{temp}.txt", 2)
        data = data[:np.argmax(data[:, 1]) + 1]
        current = data[:, 1]
        if np.any(np.diff(current) <= 0) or current[-1] < targets[-1]:
            raise SweepError(f"Gummel sweep at {temp} C is not monotonic or too short")
        vbe[temp] = np.interp(np.log(targets), np.log(current), data[:, 0])

    body = []
    for temp in TEMPS:
        body.append(f"option temp={temp}")
        for k, voltage in enumerate(vbe[temp]):
            body += [
                f"alter vb dc={voltage:.6f}",
                "op",
                f"wrdata op_{temp}_{k}.txt -i(vc)",
                "ac dec 20 1e8 1e12",
                f"wrdata ac_{temp}_{k}.txt -i(vc)",
            ]
    run_ngspice(folder, "npn_ac", npn_deck(vce, body))

    # fT = f |h21| read where |h21| falls through 4, far above the beta corner and below fT
    ft = {}
    for temp in TEMPS:
        values = []
        for k, target in enumerate(targets):
            current = read_columns(folder / f"op_{temp}_{k}.txt", 2)[0, 1]
            if abs(current / target - 1) > 0.01:
                raise SweepError(f"collector current {current:.4g} A missed {target:.4g} A at {temp} C")
            data = read_columns(folder / f"ac_{temp}_{k}.txt", 3)
            frequency, gain = data[:, 0], np.hypot(data[:, 1], data[:, 2])
            below = np.nonzero(gain < 4)[0]
            if len(below) == 0 or below[0] == 0:
                raise SweepError(f"|h21| does not cross 4 at {target:.4g} A, {temp} C")
            j = below[0]
            product = frequency[j - 1:j + 1] * gain[j - 1:j + 1]
            weight = np.log(gain[j - 1] / 4) / np.log(gain[j - 1] / gain[j])
            values.append(product[0] + weight * (product[1] - product[0]))
        ft[temp] = np.array(values)
    return vbe, ft


def write_npn(vce, vbe, ft):
    length, width = emitter_area()
    area = length * width
    targets = npn_targets(vce)
    density = targets * 1e3 / area
    comments = [
        f"generated by tables/sweep.py, regenerate with: {COMMAND}",
        f"npn13G2 Nx=1, typical corner (hbt_typ), VCE = {vce} V, emitter grounded, bn at gnd",
        f"emitter le x we = {length:.2f} x {width:.2f} um = {area:.4f} um2 from the model card, jc = ic / area",
        "vbe and ft at 25 C, cold at -20 C, hot at 110 C (typical libraries, temperature changed only), self-heating on",
        "base driven by VBE through 1 H for the exact ic, ft = f |h21| where |h21| falls through 4",
        "the model card is specified up to ic = 3 mA for Nx = 1",
    ]
    header = ["ic_ma", "jc_ma_per_um2", "vbe_v", "vbe_cold_v", "vbe_hot_v", "ft_ghz", "ft_cold_ghz", "ft_hot_ghz"]
    rows = zip(targets * 1e3, density, vbe[25], vbe[-20], vbe[110], ft[25] / 1e9, ft[-20] / 1e9, ft[110] / 1e9)
    formats = ["{:.5g}", "{:.5g}", "{:.5f}", "{:.5f}", "{:.5f}", "{:.4g}", "{:.4g}", "{:.4g}"]
    write_csv(TABLES / VCE_TABLES[vce][0], comments, header, rows, formats)
    return density


def plot_npn(densities, tables):
    figure, axis = plt.subplots(figsize=(5, 3.5), dpi=90)
    for vce, line in zip(VCE_TABLES, ("-", "--")):
        for temp, colour in ((-20, "b"), (25, "k"), (110, "r")):
            axis.semilogx(densities[vce], tables[vce][temp] / 1e9, colour + line, label=f"{temp} °C, VCE {vce} V")
    axis.set_xlabel("Jc (mA/µm²)")
    axis.set_ylabel("fT (GHz)")
    axis.set_title("npn13G2 Nx=1, typical")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.text(0.01, 0.01, "generated by tables/sweep.py", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(TABLES / "npn13g2_ft.png")
    plt.close(figure)


# MOS

def sweep_mos(folder, name):
    subckt, inner, lengths, vds, vgs_top, sign = MOS[name]
    area = MOS_W * DIFFUSION
    perimeter = 2 * (MOS_W + DIFFUSION)
    lines = [
        f"* {subckt} W = {MOS_W} um gm/ID",
        ".include corner.spice",
        "vg g 0 0",
        f"vd d 0 {sign * vds}",
    ]
    saves = []
    for k, length in enumerate(lengths):
        lines.append(
            f"xm{k} d g 0 0 {subckt} w={MOS_W}u l={length}u ng=1 "
            f"as={area:.4f}p ad={area:.4f}p ps={perimeter:.4f}u pd={perimeter:.4f}u"
        )
        saves += [f"@n.xm{k}.{inner}[{p}]" for p in ("ids", "gm", "cgg", "cgsol", "cgdol")]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saves),
        f"dc vg 0 {sign * vgs_top} {sign * 0.01}",
        f"wrdata mos_{name}.txt " + " ".join(saves),
        "quit",
        ".endc",
        ".end",
        "",
    ]
    run_ngspice(folder, f"mos_{name}", "\n".join(lines))

    data = read_columns(folder / f"mos_{name}.txt", 1 + 5 * len(lengths))
    if len(data) != round(vgs_top / 0.01) + 1:
        raise SweepError(f"{name} sweep has {len(data)} points")
    table = {}
    for k, length in enumerate(lengths):
        ids, gm, cgg, cgsol, cgdol = (np.abs(data[:, 1 + 5 * k + j]) for j in range(5))
        table[length] = (np.abs(data[:, 0]), ids / MOS_W * 1e6, gm / ids, gm / (2 * np.pi * (cgg + cgsol + cgdol)) / 1e9)
    return table


def write_mos(name, table):
    subckt, _, lengths, vds, _, _ = MOS[name]
    comments = [
        f"generated by tables/sweep.py, regenerate with: {COMMAND}",
        f"{subckt} W = {MOS_W} um, ng = 1, typical corner (mos_tt), 25 C, |VDS| = {vds} V, source and bulk at 0",
        f"as = ad = {MOS_W * DIFFUSION:.2f} um2, ps = pd = {2 * (MOS_W + DIFFUSION):.2f} um",
        "ft = gm / (2 pi Cgg), Cgg = cgg + cgsol + cgdol from the PSP operating point (intrinsic plus overlap)",
    ]
    header = ["l_um", "vgs_v", "id_ua_per_um", "gm_id_per_v", "ft_ghz"]
    rows = []
    for length in lengths:
        rows += [(length, *row) for row in zip(*table[length])]
    formats = ["{:.2f}", "{:.2f}", "{:.5g}", "{:.5g}", "{:.4g}"]
    write_csv(TABLES / f"{name}_gmid.csv", comments, header, rows, formats)

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.3), dpi=80)
    for length in lengths:
        _, density, efficiency, ft = table[length]
        shown = density > 1e-3
        left.semilogx(density[shown], efficiency[shown], label=f"L = {length} µm")
        right.plot(efficiency[shown], ft[shown], label=f"L = {length} µm")
    left.set_xlabel("ID/W (µA/µm)")
    left.set_ylabel("gm/ID (1/V)")
    right.set_xlabel("gm/ID (1/V)")
    right.set_ylabel("fT (GHz)")
    right.set_yscale("log")
    for axis in (left, right):
        axis.grid(True, which="both", alpha=0.3)
    left.legend(fontsize=8)
    figure.suptitle(f"{subckt}, |VDS| = {vds} V, typical, 25 °C", fontsize=10)
    figure.tight_layout()
    figure.savefig(TABLES / f"{name}_gmid.png")
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(usage=COMMAND, description=__doc__)
    parser.add_argument("--run", required=True, type=Path, help="run folder for decks and logs")
    args = parser.parse_args()

    folder = args.run.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(corner_header.header(corner_header.corner("typical")))
    corner_header.write_spiceinit(folder)

    try:
        npn = {vce: sweep_npn(folder, vce) for vce in VCE_TABLES}
        mos = {name: sweep_mos(folder, name) for name in MOS}
    except SweepError as error:
        raise SystemExit(f"sweep.py: {error}")

    densities = {vce: write_npn(vce, vbe, ft) for vce, (vbe, ft) in npn.items()}
    plot_npn(densities, {vce: ft for vce, (_, ft) in npn.items()})
    for name, table in mos.items():
        write_mos(name, table)


if __name__ == "__main__":
    main()
