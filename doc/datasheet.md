# ingtapdriver datasheet

ingtapdriver sends 32 Gb/s as 16 GBd PAM4 from a switch ASIC's 256-bit word to a differential pad
pair. The word arrives at 125 MHz, the RTL 2:1 stage hands 128 bits (64 Gray-coded symbols) to the
slice at 250 MHz, and the slice serialises them in a static CMOS 4:1 to 1 GHz, a CML 4:1 to 4 GHz
and quarter-rate selectors that drive a five-tap current-mode FIR into 50 Ω loads. The taps take
their delayed copies of the data by reading other lines in each window, plus one 4 GHz latch, so
no tap needs a delay line.

Every figure below names the run that made it and whether it comes from the transistor schematic,
the model or an extracted layout. The main tap's selector (selector_main) is drawn, and every
bench that lists it simulates its extraction. Every other block is a schematic with estimated wire
loads.

## Presets

Tap weights are shares of the full swing (0.8 Vppd into 100 Ω at 16 mA of tail current). A code
step is 2% of the full swing. The main tap's code is 50 less the sum of the others, so the total tail
current and the swing stay fixed while the taps move.

| Preset | Swing | Starting codes (c(-3), c(-2), c(-1), c(0), c(1)) | Trained codes | Training figure |
|---|---|---|---|---|
| short | 60% | 0, 0, 2, 48, 0 | 0, 0, 4, 41, 5 | far-end eye height (worst case of any pattern) on the short channel |
| long | 100% | 0, 1, 10, 35, 4 | 0, 1, 6, 39, 4 | COM on the long channel |

Training starts from the plan's codes and moves them through the tap handshake. The far-end partner
of the logic bench (`python3 benches/logic.py --write-codes`, doc/logic.md) runs around the link
model with single-pole stand-in pulses in place of the transistor pulses, and writes the codes it
reaches to model/trained_codes.json, which the lane reads. On the short channel, which ends in the
bench receiver with no equaliser, the partner raises the far-end eye. The stand-in pulses are a
limit of this training (signoff/pending, trained_codes).

## Ports of tx_slice

| Port | Direction | Domain | Meaning |
|---|---|---|---|
| vcc, vdd, gnd | supply | | 2.5 V CML, 1.2 V CMOS, common ground |
| d0 to d127 | in | vdd, 250 MHz | 64 symbols a word, d[2s+1] the msb and d[2s] the lsb of symbol s |
| clk250, clk1g | in | vdd | aligned CMOS clocks |
| ck0p, ck0n, ck90p, ck90n | in | vcc | 4 GHz differential clocks, the n legs at 180° and 270° |
| code_m3_0 to code_p1_5 | in | vdd, static | 6-bit tail code of each tap (m3 is c(-3), p1 is c(1)) |
| trim0 to trim4 | in | vdd, static | main-tap LSB trim, offset binary, 8 is 0% |
| swing | in | vdd, static | high selects 60% swing (short preset) |
| iref | in | vcc | 100 µA reference |
| padp, padn | out | vcc | the differential output |

The trim ladder and comparator ports of the plan are not built yet.

## Electrical characteristics

| Parameter | Value | Conditions | Run | Source |
|---|---|---|---|---|
| Symbol rate | 16 GBd PAM4, 32 Gb/s | | | |
| Full swing | 0.785 to 0.808 Vppd | main tap at code 50, 100 Ω far end, all four corners | benches/blocks/out_tb.spice | schematic |
| Short preset swing | 0.610 of full (0.617 at slow) | swing bit high | benches/blocks/out_tb.spice | schematic |
| Level spacing, smallest over largest step | 0.998 or better | static levels, all four corners | benches/blocks/out_tb.spice | schematic |
| c(0) code step | 1.84 to 2.22% of full swing, monotonic | codes 1 to 50, all four corners | benches/blocks/out_tb.spice | schematic |
| Trim range | -7.9% to +7.9% (slow: -7.8% to +7.7%) | main-tap LSB tail, 17 codes | benches/blocks/out_tb.spice | schematic |
| Output rise and fall, 10 to 90% | 29.5 / 27.6 ps (slow 35.3 / 33.1 ps) | at the pads, far end 200 fF and 100 Ω | benches/blocks/out_tb.spice | schematic |
| Pad capacitance a side | 267 fF (slow 292 fF), of which 200 fF pad and ESD | | benches/blocks/out_tb.spice | schematic |
| Largest output-stage VCE | 1.33 V | PAM4 pattern, fast corner (limit 1.6 V) | benches/blocks/out_tb.spice | schematic |
| Bias settling after power-up | vbt 78 to 82 ns, vbd 252 to 273 ns, to 1% | typical and slow_cold | benches/blocks/bias_tb.spice | schematic |
| Smallest D-line margin to its reading windows | 15.1 ps (slow) to 28.8 ps (fast); L lines 49.7 ps or more | plan budget 12 ps, real selector and latch loads, 6 ns runs with 2 to 7 transitions a line | benches/blocks/cmlser_tb.py | schematic |
| Pre-driver (selector) output | 0.42 to 0.48 V below vcc, swing 0.28 to 0.32 V | all four corners | benches/blocks/sel_tb.py | schematic |
| Selector settling to 5% in its 62.5 ps window | side 16.5 to 45.8 ps, main tap msb 17.1 to 36.7 ps and lsb 19.1 to 37.7 ps (slowest at slow) | real tap and far-end loads, 64 symbols a selector, all four corners, before the main selector was drawn | benches/blocks/sel_tb.py | schematic |
| Main-tap selector settling to 5%, latest of msb and lsb | 21.3 ps typical, 46.2 ps slow, 22.6 ps slow_cold, 16.0 ps fast (limit 50 ps) | selector_main alone, latch-driven lines, main tap with its tail DAC at code 50, 40 PRBS7 symbols a selector | `signoff run signoff/selector_main.toml`, bench selector | extracted layout |
| Differential return loss, 10 MHz to 8 GHz | 9.73 dB typical, 8.45 dB slow, 8.76 dB slow_cold, 10.80 dB fast, lowest at 8 GHz (stretch goal 10 dB) | long preset's trained codes, symbol 0 held, 50 Ω ports | `signoff run signoff/lane.toml`, bench rl | schematic, extracted selector |

## Lane, short preset, short channel

PRBS13 from d[] through every transistor block, the pads and the short channel into the 100 Ω bench
receiver, with the short preset's trained codes (0, 0, 4, 41, 5) at 60% swing, comparing 128
symbols (16 to 143 of the pattern) at each corner. The figures come from the lane bench of the
clean-clone `signoff run signoff/lane.toml`, with the extracted main-tap selector and every other
block as a schematic. A short run proves no low error rate.

| Corner | Symbol errors | Smallest eye | Line margin | Largest output VCE | Lane deck CPU |
|---|---|---|---|---|---|
| typical | 0 of 128 | 57.0 mV, 0.522 UI | 23.1 ps | 1.232 V | 1252 s |
| slow | 0 of 128 | 52.1 mV, 0.527 UI | 13.7 ps | 1.181 V | 1182 s |
| slow_cold | 0 of 128 | 46.7 mV, 0.534 UI | 17.2 ps | 1.292 V | 1533 s |
| fast | 0 of 128 | 56.3 mV, 0.526 UI | 28.8 ps | 1.238 V | 1600 s |

With the schematic selector and its estimated wire loads the same bench gave 58.5, 52.7, 46.5 and
57.3 mV. Standalone runs of `python3 benches/lane.py` with the schematic selector read 59.4, 56.4,
46.3 and 58.8 mV, because signoff's netlist orders the devices differently and the start-up takes
another numerical path.

The specification's 40 mV and 0.3 UI at slow are met at both slow temperatures. With the plan's
preset (no c(1)) the eye was 27.1 mV at slow, which is why training on the short channel now aims
at the far-end eye. The link model's eye for the same codes and symbols, from the driver's block
decks (`python3 benches/lane.py --corner C --agreement`, model estimate, run before the selector
was drawn), is 65.2 mV at typical and 64.3 mV at fast, 9.7% and 9.2% above the standalone
transistor eyes of the same runs. The slow corners were not run that way, and
CI leaves the model out of the lane because of its cost. The lane carries no trim ladder or
comparator yet (signoff/pending).

## Drawn main-tap selector

selector_main (the main tap's msb and lsb selectors with their own window-clock generator) is
drawn by layout/selector_main.py (doc/layout.md). The figures come from the clean-clone
`signoff run signoff/selector_main.toml`, which ended SIGNOFF PASS.

| Figure | Value | Source |
|---|---|---|
| Size | 407.8 x 71.0 µm, 28954 µm² | drawn layout |
| DRC, kit KLayout deck | no violation | drawn layout |
| LVS | 132 devices and 27 ports match | drawn layout |
| Wiring capacitance, all nets | 957 fF | extracted layout |
| Settling to 5%, latest of msb and lsb | 21.3 ps typical, 46.2 ps slow, 22.6 ps slow_cold, 16.0 ps fast (limit 50 ps) | extracted layout |
| Bench cost | 181 to 237 CPU s a corner | |

The lane, the model's pulse runs and the rl bench all simulate this extraction.

## FIR code steps

benches/fir.py holds bias, the five tail DACs and output pairs, the pad network and the floating
100 Ω far end (200 fF a side), wired as in tx_slice, with the code pins driven through kit buffers
and the pre-driver legs at the selector's levels. One tap moves at a time with the others at code 0,
and each code is read with msb and lsb both high and both low. A step is the change of the far-end
differential amplitude from one code to the next, as a share of that corner's full swing (the main
tap at code 50). The codes covered are the register ranges: c(-3) 0 to 3, c(-2) 0 to 6, c(-1) 0 to
17, c(0) 0 to 50 and c(1) 0 to 5, 81 steps in all.

| Run | Smallest step | Largest step | Reversals | Full swing |
|---|---|---|---|---|
| typical | 1.884% | 2.206% | 0 | 0.810 Vppd |
| slow | 1.842% | 2.221% | 0 | 0.816 Vppd |
| slow_cold | 1.843% | 2.204% | 0 | 0.794 Vppd |
| fast | 1.889% | 2.206% | 0 | 0.795 Vppd |
| typical, 5 mismatch samples | 1.646% to 1.815% | 2.211% to 2.355% | 0 | 0.764 to 0.859 Vppd |

These come from the fir bench of the clean-clone `signoff run signoff/lane.toml` (schematic). Without mismatch the smallest step
is c(0)'s last (49 to 50) and the largest its first. No row of the specification covers the spread
of the full swing under mismatch, which the trim does not correct.

## Long channel, model estimate

The link model takes each tap's pulse at the pads from short transistor runs of the driver as
wired in tx_slice at the corner, sends it through the 16 dB long channel into the specification's
CTLE and DFE, and computes COM at DER 1e-4 with SNR_TX 33 dB, eta_0 8.2e-9 V²/GHz, sigma_RJ
0.01 UI and A_DD 0.02 UI, after a full grid search of the FIR codes and g_DC (model/README.md).

| Corner | COM | Codes c(-3), c(-2), c(-1), c(0), c(1) | g_DC |
|---|---|---|---|
| typical | 11.85 dB | 0, 0, 4, 46, 0 | -20 dB |
| fast | 11.95 dB | 0, 0, 3, 43, 4 | -18 dB |
| slow_cold | 11.72 dB | 0, 0, 4, 46, 0 | -20 dB |
| slow | 11.77 dB, with the step limiter only, schematic selector | 0, 0, 4, 46, 0 | -20 dB |

Each comes from the model bench of the clean-clone `signoff run`, whose pulse runs use the
extracted main-tap selector (slow from a standalone run of `python3 benches/model.py --corner slow
--step-limiter` before the selector was drawn), and is an estimate with no crosstalk. With the
schematic selector the same bench gave 11.94, 12.09 and 11.94 dB. At slow the pulse runs stop at the first clock edge with fixed 4 ps steps, and run
through only with the lane's quadrature step limiter (`--step-limiter`, 77 CPU minutes), which CI
does not carry, so CI's model run stops there (signoff/pending). On the schematic selector at typical,
the fixed 4 ps steps and the limiter both gave 11.94 dB. The long preset's starting codes give 6.83 dB at typical. doc/plots/bathtub_long_typical.png
shows the bathtub at typical.

## Level-mismatch trim

The far end does not track our rppd loads, so the trim measures the load ratio on the pad itself.
trim_ladder holds one string of 160 equal rppd units (1 µm square, about 53 kΩ) from vcc to each
pad. Tap k of a string reads vcc - (k/160)(vcc - Vpad) for k = 0 to 127, so a step is 0.625% and a
rounded ratio is within 0.31%. Both strings are switched on at their vcc end in every trim mode, so
the pads carry the same 11 µA, and in mission mode they float behind 32 units (10 kΩ) at the pad
end. tap_select and trim_mode are level-shifted to vcc, and every switch is an hv pmos with no DC
current through it.

| trim_mode | Strings | Comparator + input | Comparator - input |
|---|---|---|---|
| 0 | off (mission mode) | padn string tap | padn string tap |
| 1 | on | padn string tap | padp |
| 2 | on | padn | padp string tap |
| 3 | on | padn string tap | padn string tap (offset zeroing) |

trim_comparator reads inputs at vcc - 0.2 to vcc - 0.6 V with an hv nmos pair, which draws no
current from a tap, and folds into the vdd domain through hv pmos cascodes onto rhigh loads near
0.2 V. A double-tail latch decides on the rising edge of cmp_clk. Its pmos first stage integrates
the two preamp outputs onto ia and ib, and its second stage, cross-coupled inverters on a clocked
nmos tail, drops the output whose pull-up is released first. No stack in the latch is more than
two devices high, so it resolves at vdd 1.14 V. An inverter on each latch output feeds an SR latch
that holds cmp_out until the next decision. cmp_offset is offset binary (16 adds nothing), and a
higher code moves the trip point towards a lower inp - inn. The comparator draws about 110 µA
from vcc.

| Corner | Clock to latch decision | Offset at cmp_offset 16 | Offset trim range | Mean trim step |
|---|---|---|---|---|
| typical | 360 ps | -2.5 mV | -21.5 to +20.2 mV | 1.34 mV |
| slow | 436 to 448 ps | -2.0 mV | -23.4 to +26.8 mV | 1.61 mV |
| slow_cold | 401 to 418 ps | -2.1 mV | -17.7 to +16.8 mV | 1.11 mV |
| fast | 294 ps | -2.6 mV | -22.5 to +19.3 mV | 1.35 mV |

These come from benches/blocks/trim_tb.py at each corner (schematic, no mismatch), with both
inputs fed from 40 kΩ at vcc - 0.2 V and at vcc - 0.6 V; the two common modes agree within
0.4 mV. The delay is taken 1 mV either side of the trip point at cmp_offset 16, where both
decisions come out right. The range spans codes 0 to 31 and is monotonic over the codes tried
(0, 8, 16, 24, 31).

benches/blocks/trim_ladder_tb.py measures the tap fractions of both strings through the
comparator input mux, with the pads at vcc - 0.2 V and vcc - 0.6 V behind 50 Ω.

| Tap | 0 | 1 | 8 | 53 | 80 | 114 | 127 |
|---|---|---|---|---|---|---|---|
| Ideal, k/160 | 0.000% | 0.625% | 5.000% | 33.125% | 50.000% | 71.250% | 79.375% |
| padn string | 0.305% | 0.928% | 5.290% | 33.322% | 50.156% | 71.329% | 79.437% |
| padp string | 0.455% | 0.931% | 5.290% | 33.317% | 50.183% | 71.283% | 79.440% |

The fractions are shares of vcc - Vpad at typical (schematic, no mismatch), each read 99.5 ns
after the tap changed. Each tap sits about 0.3% of the span further from vcc than k/160 at the
top of the string, shrinking towards the pad end, which is the drop across the strings' supply
switch. rho and lambda are both read through it, so most of it cancels in the trim. The padp
string's tap 0 is the first window after the change from trim_mode 1 to 2, and we take its extra
0.15% as settling. A jump of many taps needs more than 20 ns to settle (held for 20 ns instead,
the taps read up to 1.7% off). The other corners were not run.

The level mismatch ratio (RLM) is the smallest of the three level spacings over their mean, from
the four static differential levels at the bench receiver (floating 100 Ω and 200 fF a side).
benches/rlm.py runs tx_trim under cocotb in Icarus and decides every comparator clock in one
ngspice transient of bias, the main tap's DAC and output stage at code 50, the output network,
the ladder and the comparator. The pre-drivers are bench sources at the selector's P levels behind
150 Ω and 20 fF. The untrimmed levels are read at trim 8 before the run, and the trimmed levels at
the code that the run found.

| Run | rlm_untrimmed | rlm_trimmed | Trim code (flips) | rho tap, lambda tap | Decisions | CPU |
|---|---|---|---|---|---|---|
| typical | 0.9996 | 0.9996 | 8 (6, 9) | 54, 114 | 17 | 119 s |
| slow | 0.9985 | 0.9985 | 8 (6, 7) | 58, 116 | 17 | 124 s |
| slow_cold | 0.9990 | 0.9860 | 9 (7, 10) | 57, 116 | 17 | 125 s |
| fast | 0.9992 | 0.9876 | 9 (6, 10) | 51, 112 | 18 | 121 s |
| typical, mismatch sample 1 | 0.9962 | 0.9960 | 7 (6, 6) | 54, 114 | 18 | 128 s |
| typical, mismatch sample 2 | 0.9997 | 0.9998 | 8 (7, 7) | 54, 114 | 16 | 123 s |
| slow_cold, mismatch sample 1 | 0.9994 | 0.9959 | 8 (7, 9) | 57, 116 | 16 | 121 s |
| slow_cold, mismatch sample 2 | 0.9985 | 0.9980 | 8 (7, 9) | 57, 116 | 16 | 124 s |

The rows without mismatch are runs of `python3 benches/rlm.py --corner CORNER`, the mismatch
samples runs of `signoff sim` on the rlm bench with two samples (schematic). Every run meets the
specification's 0.95. Without mismatch the untrimmed part is already within 0.2% of equal spacing,
so these runs show that the loop closes and where it lands, not how much it corrects. At slow_cold
and fast the trim lands one code above trim 8, which costs about 1.2% of RLM; the trapezoidal
rule rings by 1 to 2 mV on the comparator inputs during long steps, which sets decisions that
close to the threshold (doc/failures.md). signoff runs the rlm bench at every corner and with five
mismatch samples at each. In the clean-clone run 17 of the 20 samples trimmed to 0.9912 or better,
and three found no operating point (signoff/pending).

The bench runs with settle_cycles 8 and tap_cycles 4, because the comparator inputs need about
48 ns to settle after a trim or ladder step in this deck. tx_trim finds the comparator offset and
rho by successive approximation (5 and 7 decisions), so a run takes 16 to 18 decisions and about
2 CPU minutes.

## Supply current by block

Currents at typical, from each block's own testbench (schematic). The clock buffer and the CML 4:1
were not measured on their own, so no total is given here, and the energy per bit waits for the
power bench.

| Block | vcc | vdd | Run |
|---|---|---|---|
| Tails, bias and DAC references, long preset | 17.72 mA | 5 nA | benches/blocks/out_tb.spice |
| level_shifter (33) | 11.59 mA | 2.99 mA with select_gen and 32 mux4_cmos | benches/blocks/cmos_tb.spice |
| selector (8) | 8 × 2.33 mA | | benches/blocks/sel_tb.py |
| selector_main, with its window buffer | 16.4 mA | | benches/blocks/sel_tb.py |
| latch_cml (8) | 8 × 2.3 mA | | benches/blocks/sel_tb.py |
