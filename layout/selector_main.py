#!/usr/bin/env python3
"""Layout of selector_main: the window-clock generator between the msb and lsb selectors."""
import argparse
import os
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_CELLS = KIT / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"
PCELLS = KIT / "libs.tech" / "klayout" / "python"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
TEXT = {metal: (LAYERS[metal][0], 25) for metal in METALS}


# Device variants, drawn by the kit's KLayout PCells
def variant_name(pcell, params):
    text = "_".join(f"{key}{value}" for key, value in params.items())
    return f"{pcell}_{text}".replace(".", "p").replace("u", "")


def write_devices(variants, path):
    """Each PCell variant becomes a plain cell of its own name."""
    sys.path += [str(PCELLS), str(PCELLS / "pycell4klayout-api" / "source" / "python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    library = pya.Library.library_by_name("SG13_dev")
    layout = pya.Layout()
    layout.dbu = 0.001
    for pcell, params in variants:
        pcell_id = library.layout().pcell_id(pcell)
        cell = layout.cell(layout.add_pcell_variant(library, pcell_id, params))
        plain = layout.create_cell(variant_name(pcell, params))
        plain.copy_tree(cell)
    keep = {variant_name(pcell, params) for pcell, params in variants}
    for cell in list(layout.each_cell()):
        if cell.name not in keep and cell.parent_cells() == 0:
            layout.delete_cell(cell.cell_index())
    layout.write(str(path))


def box_of(polygon):
    (x1, y1), (x2, y2) = polygon.bounding_box()
    return x1, y1, x2, y2


class Device:
    """A placed kit cell: its metal shapes, by layer, in block coordinates."""

    def __init__(self, cell, x, y):
        self.shapes = {}
        for polygon in cell.get_polygons():
            for metal in METALS + ["GatPoly"]:
                if (polygon.layer, polygon.datatype) == LAYERS[metal]:
                    x1, y1, x2, y2 = box_of(polygon)
                    self.shapes.setdefault(metal, []).append((x1 + x, y1 + y, x2 + x, y2 + y))
        for shapes in self.shapes.values():
            shapes.sort()


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        number, kind = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=number, datatype=kind))

    def wire(self, layer, points, width):
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.rect(layer, min(x1, x2) - half, min(y1, y2) - half,
                      max(x1, x2) + half, max(y1, y2) + half)

    def via(self, x, y, low, high, columns=1, rows=1, pad=0.4):
        """Stacked vias from metal low to metal high, with square pads on each metal."""
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last):
            cut = VIAS[level]
            size, pitch = (0.42, 0.84) if cut == "TopVia1" else (0.19, 0.45)
            width = (columns - 1) * pitch
            height = (rows - 1) * pitch
            for column in range(columns):
                for row in range(rows):
                    cx = x - width / 2 + column * pitch
                    cy = y - height / 2 + row * pitch
                    self.rect(cut, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
            below = 0.62 if cut == "TopVia1" else pad
            above = 1.64 if cut == "TopVia1" else pad
            self.rect(METALS[level], x - width / 2 - below / 2, y - height / 2 - below / 2,
                      x + width / 2 + below / 2, y + height / 2 + below / 2)
            self.rect(METALS[level + 1], x - width / 2 - above / 2, y - height / 2 - above / 2,
                      x + width / 2 + above / 2, y + height / 2 + above / 2)

    def label(self, layer, text, x, y):
        number, kind = TEXT[layer]
        self.cell.add(gdstk.Label(text, (x, y), layer=number, texttype=kind))

    def place(self, cell, x, y):
        self.cell.add(gdstk.Reference(cell, (x, y)))
        return Device(cell, x, y)


# Block plan (um)
HEIGHT = 71.0
GND_TOP = 4.0
VCC_BOTTOM = 67.0
FINGER_BOTTOM = 5.5
VBT_Y = 17.0
# Window clocks 2 um apart and in the order w0 w2 w1 w3, so that no two neighbours switch together
# (side by side at 0.8 um, adjacent phases coupled 22 fF each and slowed the selectors by 30 ps).
# gnd runs between w2 and w1 and between the clocks and the base tracks.
WINDOW_Y = [18.6, 22.6, 20.6, 24.6]
SHIELD_Y = [21.6, 25.5]
BASE_Y = [26.4 + 1.6 * track for track in range(8)]
TRACK = 0.3
ROW_Y = 33.0           # generator: phase and window followers, summing pairs
CASCODE_ROW_Y = 41.5   # generator: cascode devices
PHASE_Y = {"0n": 27.0, "0p": 28.6, "90n": 27.0, "90p": 28.6}
LOAD_Y = [45.6, 48.0, 50.4, 52.8]
CASCODE_Y = 55.2
LOAD_BODY_Y = 57.0
COLUMN = 7.6
# summing cells: the phase pair on their bases, and the window loads of the a and b cascodes
SUMMING = [("0n", "0p", 0, 2), ("0n", "0p", 1, 3), ("90n", "90p", 1, 3), ("90n", "90p", 2, 0)]

MUX_WINDOW_Y = 42.0
MUX_DATA_Y = 51.0
MUX_LOAD_Y = 61.0
MUX_COMMON_Y = 63.8
MUX_PITCH = 9.6
MUX_FIRST = 10.0
# the output pair has a vcc line between its tracks: side by side they coupled 5 fF
OUT_Y = {"p": 56.5, "n": 59.5}
OUT_SHIELD_Y = 58.0
TILE_X = 80.0
TILE_ROWS = (4.4, 37.6)
STRIP_PITCH = 1.4
STRIP_BOTTOM = 1.0

MSB = {"name": "m", "nx": 2, "tail": {"w": "40u", "ng": 4}, "load_w": 6.0, "load_l": "1.18u", "cm_l": "1.90u",
       "rs": 9.57, "rg": 51.4, "rg_segments": 4, "cap": "11.55u"}
LSB = {"name": "l", "nx": 1, "tail": {"w": "20u", "ng": 2}, "load_w": 3.0, "load_l": "1.15u", "cm_l": "1.87u",
       "rs": 19.4, "rg": 103.1, "rg_segments": 8, "cap": "8.2u"}


def nmos(w, ng=1):
    return ("nmos", {"w": w, "l": "0.5u", "ng": ng})


def rppd(w, l):
    return ("rppd", {"w": w, "l": l})


def cmim(side):
    return ("cmim", {"w": side, "l": side})


def segments(total, count):
    """Equal strips on the 10 nm grid whose lengths add up to the total exactly."""
    step = round(total / count, 2)
    return [step] * (count - 1) + [round(total - step * (count - 1), 2)]


def variants():
    wanted = [nmos("4u"), nmos("2u"), nmos("12u"), nmos("15u"),
              rppd("1u", "5.53u"), rppd("1u", "5.2u"), rppd("1u", "25u"), rppd("2u", "1.03u"),
              rppd("2u", "2.82u"), cmim("15u"), ("npn13G2", {"Nx": 2}), ("ptap1", {"w": "2u", "l": "2u"})]
    for mux in (MSB, LSB):
        wanted += [nmos(mux["tail"]["w"], mux["tail"]["ng"]), cmim(mux["cap"]),
                   rppd(f"{mux['load_w']:g}u", mux["load_l"]), rppd(f"{mux['load_w']:g}u", mux["cm_l"])]
        wanted += [rppd("0.5u", f"{length:g}u") for length in segments(mux["rs"], 2) + segments(mux["rg"], mux["rg_segments"])]
    unique = []
    for item in wanted:
        if item not in unique:
            unique.append(item)
    return unique


class Block(Drawing):
    def __init__(self, cells):
        super().__init__("selector_main")
        self.cells = cells

    # devices
    def device(self, pcell, params, x, y):
        return self.place(self.cells[variant_name(pcell, params)], x, y)

    def npn(self, x, y, nx=1):
        """An npn13G2 centred on its emitters at (x, y): the kit's own cell for Nx=1."""
        if nx == 1:
            device = self.place(self.cells["npn13G2"], x, y)
        else:
            device = self.device("npn13G2", {"Nx": nx}, x - 0.925 * (nx - 1), y)
        bars = sorted(device.shapes["Metal1"], key=lambda box: box[1])
        device.base, device.collector = bars[0], bars[-1]
        device.emitter = device.shapes["Metal2"][0]
        return device

    def bar_via(self, x, y):
        """Via1 on an npn bar, with an M2 pad that clears the emitter's M2."""
        self.rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect("Metal2", x - 0.145, y - 0.1, x + 0.145, y + 0.1)

    def base_to(self, device, x, y_to, cut_layer="Metal3"):
        """M2 from the base bar at x down or up to a track, and a via to the track's metal."""
        y = (device.base[1] + device.base[3]) / 2
        self.bar_via(x, y)
        start = y - 0.05 if y_to < y else y + 0.05
        self.wire("Metal2", [(x, start), (x, y_to)], TRACK)
        self.via(x, y_to, "Metal2", cut_layer)

    def collector_to(self, device, x, y_to, cut_layer="Metal3"):
        y = (device.collector[1] + device.collector[3]) / 2
        self.bar_via(x, y)
        start = y - 0.05 if y_to < y else y + 0.05
        self.wire("Metal2", [(x, start), (x, y_to)], TRACK)
        if cut_layer != "Metal2":
            self.via(x, y_to, "Metal2", cut_layer)

    def nmos(self, w, ng, x, y, gate_side=-1.0):
        """An nmos with its sources down to gnd and its gate contacts on top, returned with its drain strips."""
        device = self.device(*nmos(w, ng), x, y)
        strips = device.shapes["Metal1"]
        gates = device.shapes["GatPoly"]
        sources, drains = strips[0::2], strips[1::2]
        for strip in sources:
            self.rect("Metal1", strip[0], GND_TOP - 0.2, strip[2], strip[1] + 0.2)
        top = gates[0][3]
        for gate in gates:
            self.rect("GatPoly", gate[0], top - 0.1, gate[2], top + 0.55)
            cx = (gate[0] + gate[2]) / 2
            self.rect("Cont", cx - 0.08, top + 0.27, cx + 0.08, top + 0.43)
        contact_y = top + 0.35
        left = min(gate[0] for gate in gates)
        right = max(gate[2] for gate in gates)
        riser = left - 0.6 if gate_side < 0 else right + 0.6
        self.rect("Metal1", min(left, riser - 0.2), contact_y - 0.15, max(right, riser + 0.2), contact_y + 0.15)
        device.gate = (riser, contact_y)
        device.drains = drains
        return device

    def rppd(self, w, l, x, y):
        device = self.device(*rppd(w, l), x, y)
        device.bottom, device.top = sorted(device.shapes["Metal1"], key=lambda box: box[1])
        return device


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


# Window-clock generator, centred on x = 0
def follower(block, xc, kind, index, labels, clock=None):
    """Phase or window follower: nmos tail, rppd above it and the npn13G2 at the row."""
    w, l, width = ("4u", "5.53u", 1.0) if kind == "phase" else ("15u", "2.82u", 2.0)
    tail_device = block.nmos(w, 1, xc - 2.5, FINGER_BOTTOM)
    block.via(*tail_device.gate, "Metal1", "Metal2")
    block.wire("Metal2", [tail_device.gate, (tail_device.gate[0], VBT_Y)], TRACK)
    block.via(tail_device.gate[0], VBT_Y, "Metal2", "Metal3")
    resistor = block.rppd(f"{width:g}u", l, xc + 0.5, 6.2)
    drain = tail_device.drains[0]
    block.rect("Metal1", drain[0], resistor.bottom[1], resistor.bottom[0] + 0.2, resistor.bottom[3])

    device = block.npn(xc, ROW_Y)
    x, y = centre(resistor.top)
    block.via(x, y, "Metal1", "Metal2")
    block.wire("Metal2", [(x, y), (x, ROW_Y)], TRACK)
    block.wire("Metal2", [(x, ROW_Y), (xc, ROW_Y)], TRACK)
    track = PHASE_Y[index] if kind == "phase" else WINDOW_Y[index]
    block.via(x, track, "Metal2", "Metal3")

    base_y = centre(device.base)[1]
    block.bar_via(xc - 0.6, base_y)
    block.wire("Metal2", [(xc - 0.6, base_y), (xc - 2.4, base_y)], 0.2)
    if kind == "phase":
        block.via(xc - 2.4, base_y, "Metal2", "Metal4")
        block.wire("Metal4", [(xc - 2.4, base_y), (xc - 2.4, HEIGHT - 0.3)], 0.4)
        labels.append(("Metal4", clock, xc - 2.4, HEIGHT - 0.5))
    else:
        block.wire("Metal2", [(xc - 2.4, base_y), (xc - 2.4, LOAD_Y[index])], TRACK)
        block.via(xc - 2.4, LOAD_Y[index], "Metal2", "Metal3")
        load = block.rppd("2u", "1.03u", xc + 0.5, LOAD_BODY_Y)
        lx, ly = centre(load.bottom)
        block.via(lx, ly, "Metal1", "Metal2")
        block.wire("Metal2", [(lx, ly), (lx, LOAD_Y[index])], TRACK)
        block.via(lx, LOAD_Y[index], "Metal2", "Metal3")
        block.rect("Metal1", load.top[0], load.top[1], load.top[2], VCC_BOTTOM + 0.5)
    block.collector_to(device, xc, VCC_BOTTOM + 0.5, cut_layer="Metal2")


def summing(block, xs, base_a, base_b, load_a, load_b):
    """One summing pair with its cascodes and tail, two columns wide."""
    xa, xb = xs + COLUMN / 2, xs + 1.5 * COLUMN
    xm = (xa + xb) / 2
    tail_device = block.nmos("12u", 1, xm - 1.03, FINGER_BOTTOM)
    block.via(*tail_device.gate, "Metal1", "Metal2")
    block.wire("Metal2", [tail_device.gate, (tail_device.gate[0], VBT_Y)], TRACK)
    block.via(tail_device.gate[0], VBT_Y, "Metal2", "Metal3")
    drain = tail_device.drains[0]
    block.via(xm, drain[3] - 0.6, "Metal1", "Metal2", rows=2)
    block.wire("Metal2", [(xm, drain[3] - 0.6), (xm, ROW_Y)], 0.6)

    for x, base, load, side in ((xa, base_a, load_a, "a"), (xb, base_b, load_b, "b")):
        lower = block.npn(x, ROW_Y)
        upper = block.npn(x, CASCODE_ROW_Y)
        via_x = x + 0.6 if side == "a" else x - 0.6
        block.base_to(lower, via_x, PHASE_Y[base])
        block.collector_to(lower, x, CASCODE_ROW_Y - 0.5, cut_layer="Metal2")
        block.collector_to(upper, x, LOAD_Y[load])
    block.wire("Metal2", [(xa + 0.6, ROW_Y), (xb - 0.6, ROW_Y)], 0.6)


def generator(block, labels):
    kinds = (["sum", "sum", "phase", "phase", "window", "window", "cascode",
              "window", "window", "phase", "phase", "sum", "sum"])
    widths = {"sum": 2 * COLUMN, "phase": COLUMN, "window": COLUMN, "cascode": 4.0}
    total = sum(widths[kind] for kind in kinds)
    x = -total / 2
    phases = iter([("0p", "ck0p"), ("0n", "ck0n"), ("90p", "ck90p"), ("90n", "ck90n")])
    windows = iter(range(4))
    cells = iter(SUMMING)
    cascode_lines = []
    for kind in kinds:
        width = widths[kind]
        if kind == "sum":
            summing(block, x, *next(cells))
            cascode_lines.append((x, x + width))
        elif kind == "phase":
            phase, clock = next(phases)
            follower(block, x + width / 2, "phase", phase, labels, clock)
        elif kind == "window":
            index = next(windows)
            follower(block, x + width / 2, "window", index, labels)
        else:
            cascode_bias(block, x + width / 2)
        x += width

    # cascode bases, one M1 line a pair of cells, up to the cascode track
    line_y = CASCODE_ROW_Y - 1.14
    for first, second in ((cascode_lines[0], cascode_lines[1]), (cascode_lines[2], cascode_lines[3])):
        block.wire("Metal1", [(first[0] + COLUMN / 2, line_y), (second[1] - COLUMN / 2, line_y)], 0.24)
        riser = first[1]
        block.via(riser, line_y, "Metal1", "Metal2")
        block.wire("Metal2", [(riser, line_y), (riser, CASCODE_Y)], TRACK)
        block.via(riser, CASCODE_Y, "Metal2", "Metal3")
    block.wire("Metal3", [(-total / 2 + COLUMN, CASCODE_Y), (total / 2 - COLUMN, CASCODE_Y)], TRACK)

    # generator tracks
    for index, phase in enumerate(("0n", "0p")):
        block.wire("Metal3", [(-total / 2 + 1, PHASE_Y[phase]), (-total / 2 + 2 * 2 * COLUMN + 2 * COLUMN - 1, PHASE_Y[phase])], TRACK)
    for index, phase in enumerate(("90n", "90p")):
        block.wire("Metal3", [(total / 2 - 1, PHASE_Y[phase]), (total / 2 - (2 * 2 * COLUMN + 2 * COLUMN) + 1, PHASE_Y[phase])], TRACK)
    for index, y in enumerate(LOAD_Y):
        block.wire("Metal3", [(-total / 2 + 1, y), (total / 2 - 1, y)], TRACK)
    return total


def cascode_bias(block, xc):
    device = block.nmos("2u", 1, xc - 1.5, FINGER_BOTTOM)
    block.via(*device.gate, "Metal1", "Metal2")
    block.wire("Metal2", [device.gate, (device.gate[0], VBT_Y)], TRACK)
    block.via(device.gate[0], VBT_Y, "Metal2", "Metal3")
    drop = block.rppd("1u", "25u", xc + 0.3, 6.2)
    drain = device.drains[0]
    block.rect("Metal1", drain[0], drop.bottom[1], drop.bottom[0] + 0.2, drop.bottom[3])
    upper = block.rppd("1u", "5.2u", xc + 0.3, LOAD_BODY_Y)
    x, y = centre(drop.top)
    top_y = centre(upper.bottom)[1]
    block.via(x, y, "Metal1", "Metal2")
    block.via(x, top_y, "Metal1", "Metal2")
    block.wire("Metal2", [(x, y), (x, top_y)], TRACK)
    block.via(x, CASCODE_Y, "Metal2", "Metal3")
    block.rect("Metal1", upper.top[0], upper.top[1], upper.top[2], VCC_BOTTOM + 0.5)

    # bypass capacitor over the window followers, plate on the cascode track and top on vcc
    capacitor = block.device(*cmim("15u"), xc - 7.5, LOAD_Y[0] - 0.6)
    block.via(x, CASCODE_Y, "Metal3", "Metal5")
    top = capacitor.shapes["TopMetal1"][0]
    block.rect("TopMetal1", xc - 2.0, top[3] - 1.0, xc + 2.0, VCC_BOTTOM + 2.0 + 0.82)
    block.via(xc, VCC_BOTTOM + 2.0, "Metal3", "TopMetal1")


# Selectors, the lsb to the right of the generator and the msb mirrored to its left
class Side:
    def __init__(self, edge, sign):
        self.edge, self.sign = edge, sign

    def x(self, local):
        return self.edge + self.sign * local

    def left(self, local, width):
        """Left edge in block coordinates of a device whose near edge sits at local x."""
        return self.x(local) if self.sign > 0 else self.x(local) - width


def mux(block, side, spec, labels):
    name = spec["name"]
    nx = spec["nx"]
    X = side.x
    pitch = 2 * MUX_PITCH

    # tail
    tail_width = {1: 1.18, 2: 1.94, 4: 3.82}[spec["tail"]["ng"]]
    tail = block.nmos(spec["tail"]["w"], spec["tail"]["ng"], side.left(1.5, tail_width), FINGER_BOTTOM, gate_side=-side.sign)
    block.via(*tail.gate, "Metal1", "Metal2")
    block.wire("Metal2", [tail.gate, (tail.gate[0], VBT_Y)], TRACK)
    block.via(tail.gate[0], VBT_Y, "Metal2", "Metal3")
    drain_y = tail.drains[0][3] - 0.6
    for strip in tail.drains:
        block.via((strip[0] + strip[2]) / 2, drain_y, "Metal1", "Metal2", rows=2)
    xs = [(strip[0] + strip[2]) / 2 for strip in tail.drains]
    riser = sum(xs) / len(xs)
    block.wire("Metal2", [(min(xs), drain_y), (max(xs), drain_y)], 0.6)
    block.wire("Metal2", [(riser, drain_y), (riser, MUX_WINDOW_Y)], 0.6)
    block.via(riser, MUX_WINDOW_Y, "Metal2", "Metal3", columns=2, rows=2)
    block.wire("Metal3", [(riser, MUX_WINDOW_Y), (X(MUX_FIRST + 3 * pitch), MUX_WINDOW_Y)], 1.2)

    tiles = tile_row(block, side, spec, labels)
    for k in range(4):
        xk = X(MUX_FIRST + k * pitch)
        window = block.npn(xk, MUX_WINDOW_Y, nx)
        block.via(xk, MUX_WINDOW_Y, "Metal2", "Metal3")
        block.base_to(window, xk, WINDOW_Y[k])
        block.collector_to(window, xk, MUX_DATA_Y, cut_layer="Metal2")
        block.wire("Metal2", [(xk - MUX_PITCH / 2, MUX_DATA_Y), (xk + MUX_PITCH / 2, MUX_DATA_Y)], 0.6)
        for offset, track, out in ((-MUX_PITCH / 2, k, "n"), (MUX_PITCH / 2, 4 + k, "p")):
            x = xk + side.sign * offset
            data = block.npn(x, MUX_DATA_Y, nx)
            block.base_to(data, x, BASE_Y[track])
            tile_x, tile_y = tiles[track]
            block.wire("Metal3", [(x, BASE_Y[track]), (tile_x, BASE_Y[track])], TRACK)
            block.via(tile_x, BASE_Y[track], "Metal2", "Metal3")
            block.wire("Metal2", [(tile_x, BASE_Y[track]), (tile_x, tile_y)], TRACK)
            block.collector_to(data, x, OUT_Y[out])

    # loads
    width = spec["load_w"]
    w = f"{width:g}u"
    first = side.left(38.8 - width / 2, width)
    second = side.left(48.4 - width / 2, width)
    loads = {}
    for out, left in (("p", first), ("n", second)):
        load = block.rppd(w, spec["load_l"], left, MUX_LOAD_Y)
        x, y = centre(load.bottom)
        block.via(x, y, "Metal1", "Metal2")
        block.wire("Metal2", [(x, y), (x, OUT_Y[out])], TRACK)
        block.via(x, OUT_Y[out], "Metal2", "Metal3")
        loads[out] = load
    top_p, top_n = loads["p"].top, loads["n"].top
    block.rect("Metal1", min(top_p[0], top_n[0]), top_p[1], max(top_p[2], top_n[2]), top_p[3])
    middle = (min(top_p[0], top_n[0]) + max(top_p[2], top_n[2])) / 2
    upper = block.rppd(w, spec["cm_l"], middle - width / 2, MUX_COMMON_Y)
    block.rect("Metal1", middle - 0.5, top_p[1], middle + 0.5, upper.bottom[3])
    block.rect("Metal1", upper.top[0], upper.top[1], upper.top[2], VCC_BOTTOM + 0.5)

    # output tracks out to the far edge
    end = X(MUX_FIRST + 3 * pitch + MUX_PITCH / 2 + 3.0)
    for out in ("p", "n"):
        block.wire("Metal3", [(X(MUX_FIRST - MUX_PITCH / 2), OUT_Y[out]), (end, OUT_Y[out])], 0.8)
        labels.append(("Metal3", f"{name}out{out}", end - side.sign * 0.5, OUT_Y[out]))
    shield = (X(MUX_FIRST - MUX_PITCH / 2 - 1.5), end + side.sign * 1.0)
    block.wire("Metal3", [(shield[0], OUT_SHIELD_Y), (shield[1], OUT_SHIELD_Y)], TRACK)
    for x in shield:
        block.via(x, OUT_SHIELD_Y, "Metal2", "Metal3")
        block.wire("Metal2", [(x, OUT_SHIELD_Y), (x, VCC_BOTTOM + 0.5)], 0.4)

    return X(TILE_X + 4 * tile_width(spec) + 1.0), tail.gate[0]


def tile_width(spec):
    strips = 2 + spec["rg_segments"]
    cap = float(spec["cap"].rstrip("u"))
    return max(cap + 2.4, 0.7 + (strips - 1) * STRIP_PITCH + 0.5 + 0.8)


def tile_row(block, side, spec, labels):
    """Input dividers: series strips, the strips to gnd and the speed-up capacitor over them."""
    name = spec["name"]
    width = tile_width(spec)
    lengths = segments(spec["rs"], 2) + segments(spec["rg"], spec["rg_segments"])
    cap = spec["cap"]
    cap_side = float(cap.rstrip("u"))
    base_x = {}
    for row, bottom in enumerate(TILE_ROWS):
        for k in range(4):
            polarity = "p" if row == 0 else "n"
            pin = f"{name}i{k}{polarity}"
            local = TILE_X + k * width
            strips = []
            for index, length in enumerate(lengths):
                left = side.left(local + 0.7 + index * STRIP_PITCH, 0.5)
                strips.append(block.rppd("0.5u", f"{length:g}u", left, bottom + STRIP_BOTTOM))
            for index in range(len(strips) - 1):
                end = "top" if index % 2 == 0 else "bottom"
                first, second = getattr(strips[index], end), getattr(strips[index + 1], end)
                block.rect("Metal1", min(first[0], second[0]), first[1], max(first[2], second[2]), first[3])
            last = strips[-1].bottom
            block.rect("Metal1", last[0], bottom - 0.5, last[2], last[3])

            # base: stack to M5 and the island that takes the capacitor's top plate
            first, second = strips[1].bottom, strips[2].bottom
            bx, by = (first[0] + second[2]) / 2, centre(first)[1]
            block.via(bx, by, "Metal1", "TopMetal1")
            base_x[k if row == 0 else 4 + k] = (bx, by)

            # input: stack to M5 under the plate
            ix, iy = centre(strips[0].bottom)
            block.via(ix, iy, "Metal1", "Metal5")
            block.rect("Metal5", ix - 0.2, iy, ix + 0.2, bottom + 1.6)
            labels.append(("Metal3", pin, ix, iy))

            capacitor = block.device(*cmim(cap), side.left(local + 1.0, cap_side), bottom + 1.9)
            top = capacitor.shapes["TopMetal1"][0]
            block.rect("TopMetal1", bx - 0.82, by, bx + 0.82, top[1] + 1.0)

    # gnd rail under the upper row, tied to the strap at the far edge
    far = TILE_X + 4 * width + 0.5
    rail = TILE_ROWS[1] - 0.45
    block.rect("Metal1", side.x(TILE_X), rail - 0.15, side.x(far + 0.5), rail + 0.15)
    block.rect("Metal1", side.x(far - 0.5), GND_TOP - 0.2, side.x(far + 0.5), rail + 0.15)
    return base_x


def straps(block, left, right):
    for layer in ("Metal1", "Metal2", "Metal3"):
        block.rect(layer, left, 0.0, right, GND_TOP)
        block.rect(layer, left, VCC_BOTTOM, right, HEIGHT)
    x = left + 1.0
    while x < right - 1.0:
        for y in (1.0, 3.0, VCC_BOTTOM + 1.0, VCC_BOTTOM + 3.0):
            block.via(x, y, "Metal1", "Metal3", columns=2, rows=2)
        x += 5.0
    x = left + 3.5
    while x < right - 3.0:
        block.device("ptap1", {"w": "2u", "l": "2u"}, x, 1.0)
        x += 10.0


def draw(cells):
    block = Block(cells)
    labels = []
    half = generator(block, labels) / 2
    ends = {}
    gates = {}
    for spec, sign in ((LSB, 1), (MSB, -1)):
        ends[spec["name"]], gates[spec["name"]] = mux(block, Side(sign * (half + 1.0), sign), spec, labels)

    # window clocks and tail bias across the block
    # All four run out to the last window stage, so that every window clock carries the same wire
    reach = half + 1.0 + MUX_FIRST + 3 * 2 * MUX_PITCH
    for k, y in enumerate(WINDOW_Y):
        block.wire("Metal3", [(-reach, y), (reach, y)], TRACK)
        labels.append(("Metal3", f"w{k}", half + 1.0 + MUX_FIRST + k * 2 * MUX_PITCH, y))

    # shields, dropped to the strap at both ends
    drop = reach + 2.4
    for y in SHIELD_Y:
        block.wire("Metal3", [(-drop, y), (drop, y)], TRACK)
        for x in (-drop, drop):
            block.via(x, y, "Metal2", "Metal3")
    for x in (-drop, drop):
        block.wire("Metal2", [(x, GND_TOP - 0.5), (x, SHIELD_Y[-1])], 0.4)
    block.wire("Metal3", [(gates["m"], VBT_Y), (gates["l"], VBT_Y)], TRACK)
    labels.append(("Metal3", "vbt", 0.0, VBT_Y))

    left, right = ends["m"] - 2.0, ends["l"] + 2.0
    straps(block, left, right)
    labels += [("Metal3", "vcc", 0.0, HEIGHT - 2.0), ("Metal3", "gnd", 0.0, 2.0)]
    for layer, text, x, y in labels:
        block.label(layer, text, x, y)
    return block


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build" / "layout" / "selector_main.gds"))
    args = parser.parse_args()
    out = Path(args.gds)
    out.parent.mkdir(parents=True, exist_ok=True)

    devices = out.with_name("selector_main_devices.gds")
    write_devices(variants(), devices)
    library = gdstk.read_gds(str(devices))
    kit = gdstk.read_gds(str(KIT_CELLS))
    cells = {cell.name: cell for cell in library.cells}
    npn = next(cell for cell in kit.cells if cell.name == "npn13G2")
    cells["npn13G2"] = npn

    block = draw(cells)
    result = gdstk.Library("selector_main", unit=1e-6, precision=1e-9)
    result.add(block.cell, *block.cell.dependencies(True))
    result.write_gds(str(out))
    return block


if __name__ == "__main__":
    main()
