# ingtapdriver

ingtapdriver is a 16 GBd PAM4 (32 Gb/s) transmitter slice for a network switch port, on IHP
SG13G2. The CML data path and the output stage are npn13G2 at 2.5 V (vcc), and the serialiser's
front end is sg13_lv CMOS at 1.2 V (vdd). A five-tap FIR, c(-3) to c(1), is made by rotating the
inputs of quarter-rate selectors, so every tap reads a line that is stable over its whole window.
One design drives a short host channel (short preset, 60% swing) and a long backplane (long
preset, full swing).

```
 d[127:0], 250 MHz      32 lines, 1 GHz       8 lines, 4 GHz            16 GBd
 ----------------> mux4_cmos (x32) -> level_shifter (x32) -> mux4_cml (x8) -> D lines --+
   select_gen        static flip-flops    CMOS to CML          framed by clk1g          |
                                                                  latch_cml (x8) -> L lines
 ck0, ck90 (4 GHz) -> clock_buffer: window clocks w0..w3, retiming clocks, framing   |
                                                                                    v
             selector (x8), selector_main (main tap, own clock buffer) = pre-drivers
             -> tap_output (x5) with tail_dac (x5) -> output_network -> padp/padn
```

## Results

The table sums up doc/datasheet.md, which gives each preset's figures, the pins, registers,
handshake timing and plots. Figures come from transistors, with the main tap's selector (selector_main) as extracted from its
drawn layout and every other block as a schematic with estimated wire loads, or from the link model
where the table says so. A model figure is an estimate, which assumes the noise and jitter of the
specification (SNR_TX 33 dB, eta_0 8.2e-9 V²/GHz, sigma_RJ 0.01 UI, A_DD 0.02 UI) and no
crosstalk. A short transistor run proves no low error rate, so the symbol counts are given.

| Row of the specification | Limit | Result | Run | Source |
|---|---|---|---|---|
| PRBS13 through pads and short channel, typical | 0 errors | 0 errors in 128 symbols | `signoff run signoff/lane.toml`, bench lane (block decks, training, trim and lane in one run a corner) | schematic, extracted selector |
| PRBS13 with the extracted selector, every corner | 0 errors, 127 symbols or more | 0 in 128 at typical, slow, slow_cold and fast | as above | schematic, extracted selector |
| Smallest far-end eye, short preset, slow | ≥ 40 mV, ≥ 0.3 UI | slow 58.2 mV, 0.507 UI; slow_cold 65.7 mV, 0.552 UI (typical 62.4 mV, 0.519 UI; fast 67.2 mV, 0.563 UI) | as above, with each corner's own trained codes | schematic, extracted selector |
| Model against transistor eye | ≤ 20% | 5.3% typical, 7.8% slow, 7.6% slow_cold, 5.0% fast | as above | model estimate against schematic, extracted selector |
| Level mismatch at the pads while PRBS13 runs, interference removed by a linear fit | ≥ 0.95 | 0.971 typical, 0.972 slow, 0.970 fast (trim code 8), 0.959 slow_cold (trim code 9), each at the code of the run's own trim sequence | as above | schematic, extracted selector |
| Windows w0 to w3 (project row) | 61.5 to 63.5 ps | 62.19 to 62.65 ps typical, 62.35 to 62.59 slow, 62.18 to 62.63 slow_cold, 62.20 to 62.73 fast | as above | schematic |
| selector_main's windows against the side taps' (project row) | ≤ 2 ps | 0.73 ps typical, 0.49 slow, 0.46 slow_cold, 0.90 fast | as above | extracted selector |
| D lines settled to 5% before their c(-3) and c(-2) reads (project row) | ≥ 0 ps | 18.3 ps typical, 8.9 ps slow, 11.2 ps slow_cold, 26.1 ps fast (project row now at least 8 ps) | as above | schematic |
| Line margin to the reading windows, c(0)'s reads included (plan budget 12 ps) | | 21.6 ps typical, 27.8 ps slow, 25.2 ps slow_cold, 16.9 ps fast | 20.1 ps typical, 25.5 ps slow, 23.5 ps slow_cold, 15.7 ps fast | schematic, extracted selector |
| Largest output-stage VCE (kit limit 1.6 V) | | 1.223 V typical, 1.172 V slow, 1.291 V slow_cold, 1.242 V fast | as above | schematic, extracted selector |
| COM, long channel, DER 1e-4 | ≥ 3 dB | 10.29 dB typical, 9.83 dB slow, 10.21 dB slow_cold, 10.36 dB fast | `signoff run signoff/lane.toml`, bench lane, from its block decks | model estimate on pulses with the extracted selector |
| Tap lines: pulse centres, peaks, msb over lsb | ≤ 0.25 UI, ≤ 5%, 1.7 to 2.3 | worst tap: 0.022 to 0.030 UI, 0.11 to 0.44%, 1.932 to 2.007 at the four corners | as above | transistor block decks, extracted selector |
| Main-tap selector settling to 5% of final value | ≤ 50 ps | 19.9 ps typical, 37.9 ps slow, 21.7 ps slow_cold, 15.2 ps fast; 25.8 ps at hot_high and 35.0 ps at slow_hot_high (110 °C, vcc 2.625 V, project corners) | `signoff run signoff/selector_main.toml`, bench selector, fed by latch_cml cells | extracted layout |
| Main-tap selector DRC and LVS | 0 errors, match | no violation; 132 devices and 27 ports match | as above | drawn layout |
| FIR code step, every code of every tap | 2% ±1%, monotonic | 1.85 to 2.22% at the four corners, 1.55 to 2.32% over 5 mismatch samples at typical, no reversal | `signoff run signoff/lane.toml`, bench fir | schematic |
| Level mismatch after trim | ≥ 0.95 | 0.9868 to 1.0000 at the four corners (slow 0.9975 untrimmed and trimmed; slow_cold 0.9999 untrimmed, 0.9868 trimmed, one code off); 0.9909 to 0.9997 over the 20 mismatch samples (untrimmed 0.9584 to 0.9997), none more than 0.0056 below its untrimmed ratio (a code is about 0.013) | `signoff run signoff/lane.toml`, bench rlm | extracted selector_main's output muxes, other blocks schematic |
| Energy, long preset | ≤ 14 pJ/bit | not measured, the power bench is not built | | |
| Logic bench | 0 failures, time-out on an untrimmable part, no unknown output after reset | 0 failures, time-out raised, 0 unknown outputs; the 14 level-offset trim cases (±8.6 mV) all within a code of their best code; 4 runs of the ±8.5% sweep end at code 0 or 16 instead of the flag and stay as listed misses | `signoff run signoff/lane.toml`, bench logic | RTL in Icarus |
| Routed logic: setup and hold slack at the slow and fast Liberty corners with a 5% derate, routing violations | ≥ 0 ns, 0 | setup 0.244 ns slow, 1.509 ns fast; hold 0.240 ns slow, 0.120 ns fast; derate 5%; 0 violations; 10,185 cells | `signoff run signoff/lane.toml`, bench flow (the stock OpenROAD flow, doc/flow.md) | routed logic |
| Return loss to 8 GHz (stretch) | ≥ 10 dB | 9.37 dB typical, 8.22 dB slow, 8.50 dB slow_cold, 10.36 dB fast, lowest at 8 GHz, with neutralising capacitors on the main tap only and the trim ladder and comparator on the pads in mission mode (8.82, 7.72, 7.98 and 9.79 dB with them on all five taps) | `signoff run signoff/lane.toml`, bench rl | schematic, extracted selector |

The figures come from the clean-clone `signoff run` of 5de234d, the commit before this table
was written, which carries neutralising capacitors on the main tap only and mux4_cml's faster
retiming slave. At every corner the lane bench runs the driver's block decks, computes COM and the
line figures from them, trains tx_logic on the model built from them for both presets, runs the
trim sequence on transistors, and then the whole lane with the short preset's codes and the trim
code so found, comparing 128 PRBS13 symbols (symbols 16 to 143 of the pattern); a short run proves
no low error rate. d[] reaches the slice at the routed logic's own arrivals, d[63:0] from clk250's
falling edge and d[127:64] from its rising edge (doc/logic.md). The trim sequence now takes a
reference for each pass, which cancels an offset common to the four levels, and found code 8 at
typical, slow and fast and 9 at slow_cold. In the run of 38d8c69 rlm_pads rose with it from 0.953
to 0.965 at slow and from 0.959 to 0.972 at fast against the run of 9dbc9d0, where the
one-reference sequence found 9.
The far-end eye at
typical, written by `make lane PLOT=doc/plots/eye_short_typical.png` from an earlier deck run
standalone with the schematic selector (0 errors in 128 symbols, 66.1 mV and 0.543 UI), is
doc/plots/eye_short_typical.png. The same command no longer runs through: standalone, the lane
and rlm benches read selector_main's schematic, whose trim deck stops 16 ns in with a time step
too small (signoff/pending, lane_standalone), so no far-end eye at slow is drawn. The bathtub on
the long channel at typical (model estimate) is doc/plots/bathtub_long_typical.png, from
`python3 benches/model.py --corner typical --jobs 1 --bathtub` on 35beb72. The training trace of both presets (codes against handshake
requests) is doc/plots/training_trace.png, drawn by `python3 benches/plot_training.py` from the
training folder of a `signoff sim signoff/lane.toml lane --corner typical` run of the same loop.
COM against the number of active taps is recorded by `make margin-vs-taps` in
doc/margin_vs_taps.md and doc/plots/margin_vs_taps.png (model estimate on block decks with the
schematic selector, run of 7fc3e25). c(0) alone gives 5.54 to 5.92 dB at the four corners, and
with c(-1) 9.97 to 10.40 dB; c(1), c(-2) and c(-3) add at most 0.01 dB.
Every row that is not met, and every part not built, stands in signoff/pending with its measured
figure and reason. The channels are the project's own RLGC models (doc/plots/channel_loss.png,
from `python3 -m model.channel plot --out doc/plots/channel_loss.png`), 6.0 dB (short) and 16.0 dB
(long) at 8 GHz, and no compliance with any standard is claimed.

## Drawn selector

The main tap's selector with its window-clock generator (selector_main) is the one drawn block
(doc/layout.md, doc/plots/selector_main_layout.png). layout/selector_main.py draws it with gdstk
from the kit's own npn13G2 cell and its KLayout PCells in every `make build`, and the GDS is never
committed. The clean-clone `signoff run signoff/selector_main.toml` found no DRC violation and matched
132 devices and 27 ports in LVS, and the selector bench, fed by latch_cml cells, met its settling
limit at the four locked corners and at the two hot, high-supply corners that the configuration adds.

| Figure | Value | Source |
|---|---|---|
| Size | 407.8 x 71.0 µm, 28954 µm² | drawn layout |
| Wiring capacitance, all nets | 957 fF | extracted layout |
| Window clocks w0 to w3 | 26.7, 33.0, 33.8 and 35.6 fF of wire | extracted layout |
| Settling to 5%, latest of msb and lsb, fed by latch_cml cells | 19.9 ps typical, 37.9 ps slow, 21.7 ps slow_cold, 15.2 ps fast, 25.8 ps hot_high, 35.0 ps slow_hot_high (limit 50 ps) | extracted layout |
| The same before tap_output's neutralising capacitors | 21.9 ps typical, 62.0 ps slow (missed), 23.5 ps slow_cold, 16.7 ps fast | extracted layout |
| The same, fed by stand-in latch currents (the former bench, no neutralising capacitors) | 21.3 ps typical, 46.2 ps slow, 22.6 ps slow_cold, 16.0 ps fast | extracted layout |
| Windows against the side taps' in the lane | 0.45 to 0.90 ps | extracted layout |

The lane, the model's pulse runs and the rl bench simulate this extraction. The fault
fault_open_clock_via (tests/faults/open_clock_via.patch) leaves out the via between one window
stage's base and its clock track, and LVS catches it.

## Running

Each command installs the Python packages it needs into `.venv` on first use.

| Command | What it does |
|---|---|
| `make layout` | draws the main-tap selector (layout/selector_main.py) into build/layout/selector_main.gds; `make build` does this too |
| `make layout-plot` | draws doc/plots/selector_main_layout.png from that GDS |
| `make lane` | (stops in its trim run on this tree, see signoff/pending) the lane bench's loop at the typical corner: the driver's block decks, tx_logic's training on their model for both presets, the trim sequence on transistors, then PRBS13 through pads and the short channel with those codes and trim, printing every figure with the model's eye beside the transistors'; it writes the eye to build/lane/eye_short_typical.png and the training trace to build/lane/training_trace.png (`make lane PLOT=doc/plots/eye_short_typical.png` redraws the committed eye) |
| `make model` | the lane bench's block decks at typical with COM on the long channel and the line figures, stopping before training |
| `make codes` | training at typical on the block decks' model, into model/trained_codes.json |
| `make margin-vs-taps` | COM on the long channel at typical, slow, slow_cold and fast for 1 to 5 active taps (c(0) alone, then c(-1), c(1), c(-2) and c(-3) added), from the model's grid search over the active taps only, on each corner's block decks (schematic selector); writes doc/margin_vs_taps.md and doc/plots/margin_vs_taps.png in about 30 CPU minutes, and MARGIN_JOBS=3 runs three corners side by side |
| `make test` | the tests only |
| `make logic` | the logic's cocotb bench in Icarus |
| `make flow` | the stock OpenROAD flow on tx_logic into build/flow, then its timing at the slow and fast Liberty corners (benches/flow.py, doc/flow.md) |
| `make flow-plot` | draws doc/plots/tx_logic_layout.png from the last `make flow` |
| `make check` | the tests, then `signoff run` on both configurations in signoff/ side by side, with `-j` shares that add up to the machine's cores (selector_main.toml 1, lane.toml the rest); each configuration's output is written to build/logs/ and printed when it ends |

`.ci/run` installs the Debian packages it uses, checks that every tool below is on PATH and that
$FLOW_HOME holds the OpenROAD flow, and then runs `make check`. On a clean clone of 5de234d with an
empty HOME it took 39.2 minutes of wall time on 8 cores, and 630 tests passed. signoff/lane.toml
ended SIGNOFF OPEN with only the energy row open, which the pending list holds, and
signoff/selector_main.toml SIGNOFF PASS. The run of 38d8c69 before it took 37.2 minutes, with
lane.toml's spec check 33.9 minutes, its faults 2.5 and selector_main.toml done after about 24
minutes side by side. Other simulations ran on the machine beside both runs, so the kernel's CPU
counts are not CI's alone. In the run of 38d8c69 the benches
print their own CPU time:

| Bench | CPU minutes | Share |
|---|---|---|
| lane, four corners | 91.5 | block decks 34.7 (452 to 573 s a corner), COM search 0.2, training 1.3, trim runs 6.4, lane decks 48.9 (644 to 837 s a corner); 20.3 to 25.4 minutes a corner |
| rlm, four corners and 20 mismatch samples | 38.3 | 82 to 119 s a run |
| flow, routed logic | 25.7 | 11.0 minutes of wall time on 3 threads: synthesis, floorplan, placement, clock tree, global and detailed route, fill, and the timing at two corners |
| selector, six corners | 14.3 | 126 to 148 s a corner |
| fir, four corners and 5 mismatch samples | 9.2 | 58 to 64 s a run |
| rl, four corners | 1.3 | |

The faults (about 7 CPU minutes), DRC (about 19 minutes on one core in this run, 10 when the
machine is quieter), the tests, LVS, extraction and the package installs come on top. The flow
bench started about 23 minutes after CI began, once the short benches had freed a core token, and
ended about 2 minutes after the last lane corner. CI's time is still above
the specification's aim of 30 minutes (signoff/pending, ci_time).

Each `make layout`, and so each `make build`, prints "Warning: Python package 'psutil' not found!"
twelve times. The kit's PCell library reads the names of the running processes with psutil to
decide the `#ifdef KLAYOUT` blocks of twelve of its PCell modules, and warns once for each module
when psutil is missing. The warning is harmless here. Under python3 from make no process name
holds "klayout", so those blocks go the same way with psutil or without it. Of the PCells that the
layout script draws, only ptap1 has such a block, and there it changes the parameter list, not
the shapes.

The project needs these tools on PATH: ngspice 45, Icarus Verilog, Yosys with read_slang,
OpenROAD and KLayout, with the OpenROAD flow scripts in $FLOW_HOME for the flow bench, and
`signoff`, the project's sign-off command. signoff runs the benches at the typical, slow, slow_cold and fast corners and
holds every figure to the specification's limits in signoff/lane.limits.toml and
signoff/selector_main.limits.toml. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending, which the check prints first.

The Python packages are those the specification names (numpy, scipy, scikit-rf, cocotb, gdstk),
with matplotlib for plots, pytest for tests, and klayout, whose Python module runs the kit's
PCells for the layout script. signoff's own DRC, LVS and extraction use KLayout, Magic and Netgen.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a leaf cell, and tx_slice.spice (generated by tx_slice.py) |
| rtl/ | tx_logic and its modules (SystemVerilog) |
| flow/ | the stock OpenROAD flow's configuration for tx_logic, its SDC and the slice's d[] constraints |
| benches/ | the lane, fir, rlm, model, margin, logic and flow benches with their measurement code, block testbenches in benches/blocks/ |
| model/ | the channel models and their ngspice fit, the link model and its block simulations |
| layout/ | the main-tap selector's layout script and the layout plot script |
| tables/ | the device tables (gm/ID, fT against current density) and their generator |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | cell contract, datasheet, design review, failure notes, plots |
| tests/ | pytest tests, with inputs written here in tests/cases/ |
