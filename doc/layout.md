# Drawn main-tap selector

selector_main is the one drawn block. layout/selector_main.py draws it with gdstk from source in
`make build` (target `layout`), into build/layout/selector_main.gds, which is never committed. The
npn13G2 devices with Nx=1 are the kit's own cell from sg13g2_pr.gds. The kit has no cell for Nx=2,
so the msb selector's devices come from the kit's npn13G2 KLayout PCell, which passes the DRC deck.
MOS, rppd, cap_cmim and ptap1 come from the kit's KLayout PCells through the klayout Python
module. The script writes each PCell variant to build/layout/selector_main_devices.gds and then
places, wires and labels them.

![selector_main layout](plots/selector_main_layout.png)

The plot is drawn by `make layout-plot` (layout/plot.py) from the built GDS.

## Floorplan

The window-clock generator sits in the middle, between the lsb selector on its right and the msb
selector mirrored on its left. The generator is one row of columns between a gnd strap along the
bottom and a vcc strap along the top (M1, M2 and M3, 4 µm each). From left to right it holds two
summing cells (each a summing pair with its cascodes and its 12 µm tail), the ck0 phase followers,
two window followers, the cascode bias, the other two window followers, the ck90 phase followers
and the other two summing cells. The 15 µm cascode bypass capacitor lies over the window followers.

Each selector has, from the generator outwards, its tail, four window stages in a row with the
eight data devices above them in pairs, the three load resistors above those, and the eight input
dividers in two rows of four at the outer end. A divider is a serpentine of rppd strips (rs in two
strips, rg in four for the msb and eight for the lsb), with its speed-up capacitor over the strips.
LVS merges the strips in series back to the schematic's single resistors. The divider bases run to
the data devices on M3 tracks 1.6 µm apart.

The four window clocks leave the generator on M3 tracks that cross the whole block, so every
window clock carries the same wire to both selectors. The tracks are 2 µm apart in the order w0,
w2, w1, w3, with gnd between w2 and w1 and between the clocks and the base tracks. Two adjacent
tracks then never switch at the same time. The output pairs run on 0.8 µm M3 tracks to just past
the last data device, with a vcc line between the p and n tracks.

Currents set the wide wires: the msb tail (4.5 mA) rises on 0.6 µm M2 to a 1.2 µm M3 bar under its
window stages, and the summing tails (1.2 mA) on 0.6 µm M2. Signals are 0.3 µm. Every port is
labelled on metal in the top cell, and so are the window clocks w0 to w3, which benches probe.

## Figures

| Figure | Value | Run | Source |
|---|---|---|---|
| Size | 407.8 x 71.0 µm, 28954 µm² (selector_main.area_um2) | `signoff run signoff/selector_main.toml` | drawn layout |
| Wiring capacitance, all nets | 957 fF (selector_main.wiring_fF) | as above, pex | extracted layout |
| DRC, kit KLayout deck | 0 errors | as above | drawn layout |
| LVS, Magic and netgen | match | as above | drawn layout |
| Window clocks w0 to w3 | 26.7, 33.0, 33.8, 35.6 fF of wire each | extracted netlist, summed by net | extracted layout |
| Selector outputs | 10.4 to 12.6 fF of wire each | as above | extracted layout |
| Window lengths w0 to w3 | 61.96 to 62.80 ps over typical, slow, slow_cold and fast (schematic 62.41 to 62.62) | `python3 benches/blocks/win_tb.py --corner C --main build/signoff/selector_main/netlists/selector_main.spice` after `signoff run signoff/selector_main.toml` | extracted layout, clock_buffer loaded as in tx_slice |
| Window starts against the side taps' (clock_buffer) | -0.89 to +0.22 ps over the four corners (schematic -6.02 to -4.19 ps) | as above | extracted layout |

## How the coupling was found

The first drawing put the window clocks on tracks 0.8 µm apart in their natural order, and the
outputs side by side out to the far end. The lsb then settled only at 63.7 ps at slow (the
specification allows 50 ps), against 28.2 ps on the schematic. These runs, and the ones below up
to the final layout, fed the main tap's tails from ideal current sources. The bench now uses the
tail DAC, which adds about 3 ps at slow. We removed groups of capacitors from
the extracted netlist and reran the bench at slow. Without any wiring capacitance the lsb settled in
28.2 ps, without the capacitors to gnd and vcc in 61.2 ps, and without the coupling capacitors
between signals in 32.9 ps. The coupling between adjacent window clocks (22 fF a pair) and across
the output pair (14 fF) came first, because both sides of each such capacitor move in opposite
directions at once. The track order, spacing and shields above, and output tracks half as long,
brought slow to 43.0 ps (`signoff sim signoff/selector_main.toml selector --corner slow`), and
46.2 ps with the tail DAC in the clean-clone signoff run. Shields between every pair of window
clocks were tried first and gave 49.5 to 51.0 ps, because they doubled the clocks' capacitance to
gnd (41 to 48 fF).

## Window timing against the side taps

selector_main makes its own windows with a copy of clock_buffer's generator. Its window followers
drive two selectors (Nx=2 and Nx=1) against eight in clock_buffer, and its loads carry one follower
base against two, so on the schematic its windows start 4.2 to 6.0 ps before the side taps'. The
drawn block puts that delay back: the window tracks that cross the block (26.7 to 35.6 fF each)
slow the followers, and the load tracks (about 14 fF, 2.5 fF between neighbours) slow the loads,
so that on the extraction the load crossings come 1.4 to 2.4 ps after clock_buffer's and the
windows 0.9 ps before to 0.2 ps after the side taps' at every corner. Each window lasts 61.96 to
62.80 ps there; w3 is the shortest, as its load track is the heaviest (14.3 fF with 2.9 fF to the
cascode line) and w0 the longest with w2, its track the lightest (26.7 fF). The figures come from
benches/blocks/win_tb.py, which drives clock_buffer and selector_main from 50 ohm sources in exact
quadrature with every load of tx_slice on clock_buffer's outputs. They were taken while that
testbench still fed the tails from an ideal buffer of a diode reference. With the bias cell and
tail_dac in its place it converges at typical and fast only (typical: skew -1.07 to -0.45 ps on the
extraction), and at fast its side windows spread to 61.8 to 63.5 ps, which the whole lane does not
show (62.19 to 62.63 ps at fast, with the main windows 0.90 ps from the side taps'). The lane's own
figures at the four corners are in the datasheet.
