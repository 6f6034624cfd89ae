# ingtapdriver datasheet

ingtapdriver sends 32 Gb/s as 16 GBd PAM4 from a switch ASIC's 256-bit word to a differential pad
pair. The word arrives at 125 MHz, the RTL 2:1 stage hands 128 bits (64 Gray-coded symbols) to the
slice at 250 MHz, and the slice serialises them in a static CMOS 4:1 to 1 GHz, a CML 4:1 to 4 GHz
and quarter-rate selectors that drive a five-tap current-mode FIR into 50 Ω loads. The taps take
their delayed copies of the data by reading other lines in each window, plus one 4 GHz latch, so
no tap needs a delay line.

Every figure below names the run that made it and whether it comes from the transistor schematic,
the model or an extracted layout. Nothing has been laid out yet, so every transistor figure is
from the schematic with estimated wire loads.

## Presets

Tap weights are shares of the full swing (0.8 Vppd into 100 Ω at 16 mA of tail current). A code
step is 2% of the full swing. The main tap's code is 50 less the sum of the others, so the total tail
current and the swing stay fixed while the taps move.

| Preset | Swing | c(-3) | c(-2) | c(-1) | c(0) | c(1) | Codes (c(-3), c(-2), c(-1), c(0), c(1)) |
|---|---|---|---|---|---|---|---|
| short | 60% | 0 | 0 | -0.04 | 0.96 | 0 | 0, 0, 2, 48, 0 |
| long | 100% | 0 | 0.02 | -0.20 | 0.70 | -0.08 | 0, 1, 10, 35, 4 |

Training moves these starting points; the training logic is not built yet.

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
| Smallest D-line margin to its reading windows | 21.9 ps (fast) to 28.4 ps (slow_cold) | plan budget 12 ps | benches/blocks/cmlser_tb.py | schematic |
| Pre-driver (selector) output | 0.42 to 0.48 V below vcc, swing 0.28 to 0.32 V | all four corners | benches/blocks/sel_tb.py | schematic |
| Selector settling to 5% in its 62.5 ps window | 19 to 38 ps, but 62.5 ps at slow | slow misses, see doc/failures.md | benches/blocks/sel_tb.py | schematic |

The whole transistor lane (PRBS13 through pads and the short channel) does not work yet. At
slow_cold it runs and 54 of 128 symbols are wrong with the eye closed; at the other corners ngspice
stops on an idle tap's output device. The eye, symbol-error and energy rows therefore have no passing
figure, and every such row stands in signoff/pending.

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
current from a tap, folds into the vdd domain through hv pmos cascodes, and decides in a pmos
StrongARM latch on the rising edge of cmp_clk. An SR latch holds cmp_out until the next decision.
cmp_offset is offset binary (16 adds nothing), and a higher code moves the trip point towards a
lower inp - inn. The comparator draws about 110 µA from vcc.

| Parameter | Value | Conditions | Run | Source |
|---|---|---|---|---|
| Clock to latch decision | 511 to 553 ps (fast 373 ps) | 1 mV either side of the trip point | benches/blocks/trim_tb.py | schematic |
| Offset at cmp_offset 16 | -2.6 mV (fast -3.1 mV) | inputs from 40 kΩ, no mismatch | benches/blocks/trim_tb.py | schematic |
| Offset trim range | -22.4 to +21.1 mV (fast -23.9 to +19.7 mV), monotonic | codes 0, 8, 16, 24, 31 | benches/blocks/trim_tb.py | schematic |
| Offset trim step | 1.40 mV mean (1.2 to 1.8 mV between the codes tried) | | benches/blocks/trim_tb.py | schematic |

These figures come from typical and fast, each at vcc - 0.2 V and vcc - 0.6 V (the two agree
within 0.4 mV). At slow and slow_cold the comparator does not work yet: the trip point at code 16
moves to +9.8 and +9.2 mV and a decision 1 mV below it still reads high (doc/failures.md).

The level mismatch ratio (RLM) is the smallest of the three level spacings over their mean, from the
four static differential levels at the bench receiver. Neither rlm_untrimmed nor rlm_trimmed has
been measured. benches/rlm.py runs tx_trim under cocotb and decides each comparator clock in one
ngspice transient of the output stage, DAC, bias, ladder and comparator, but ngspice stops on the
output devices at the first change of the held symbol (doc/failures.md), so no run has finished.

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
