# ingtapdriver datasheet

ingtapdriver sends 32 Gb/s as 16 GBd PAM4 from a switch ASIC's 256-bit word to a differential pad
pair. The word arrives at 125 MHz, the RTL 2:1 stage hands 128 bits (64 Gray-coded symbols) to the
slice at 250 MHz, and the slice serialises them in a static CMOS 4:1 to 1 GHz, a CML 4:1 to 4 GHz
and quarter-rate selectors that drive a five-tap current-mode FIR into 50 Ω loads. The taps take
their delayed copies of the data by reading other lines in each window, plus one 4 GHz latch, so
no tap needs a delay line. One design serves two presets: the short preset runs the tails at 60%
into a short host channel, and the long preset runs full swing into a backplane.

Every figure below names the run that made it and says whether it comes from the link model, the
transistor schematic, an extracted layout or the routed logic. The main tap's selector
(selector_main) is drawn. Benches under `signoff` simulate its extraction, and the lane and model
benches run by hand read its schematic. Every other block is a schematic with estimated wire
loads. A model figure is an estimate that assumes the specification's noise and jitter (SNR_TX
33 dB, eta_0 8.2e-9 V²/GHz, sigma_RJ 0.01 UI, A_DD 0.02 UI) and no crosstalk. A transistor run
proves no low error rate, so its symbol count is given. A figure that no run has made is written
as not measured.

## Summary

The runs that the two summaries cite are these.

| Run | What it ran | Source |
|---|---|---|
| lane | lane bench of the clean-clone `signoff run signoff/lane.toml` of 38d8c69, at typical, slow, slow_cold and fast: block decks, training of both presets on their model, trim run, then 128 PRBS13 symbols through the slice and the short channel | schematic with the extracted selector_main, model for COM and training |
| lane, slow by hand | `python3 benches/lane.py --corner slow --plot doc/plots/eye_short_slow.png` on 35beb72, the same loop on one core, which stopped in its trim run after the block decks (380 CPU s) and training (see Plots) | model estimate on block decks with selector_main's schematic |
| model, typical by hand | `python3 benches/model.py --corner typical --jobs 1 --bathtub doc/plots/bathtub_long_typical.png` on 35beb72, 436 s of ngspice CPU | model estimate on block decks with selector_main's schematic |
| codes | `make codes` (benches/lane.py --corner typical --write-codes), recorded in model/trained_codes.json at 0d662f2 | model estimate on block decks with selector_main's schematic |
| rlm | `signoff sim signoff/lane.toml rlm` at the four corners on 252cdc4, with five mismatch samples each | extracted selector_main muxes, other blocks schematic |
| fir | fir bench of the clean-clone signoff run of 38d8c69 | schematic |
| lane, slow on 35beb72 | `signoff sim signoff/lane.toml lane --corner slow --samples 0 -j 1`, the lane loop at slow: block decks 401 s, training 20 s, trim run 96 s, lane deck 668 s of CPU, 128 symbols | schematic with the extracted selector_main, model for COM and training |
| rlm, typical on 35beb72 | `signoff sim signoff/lane.toml rlm --corner typical --samples 0`, 89 CPU s, the same trim code, flips, taps and figures as the rlm run's typical row | extracted selector_main muxes, other blocks schematic |
| out_tb | benches/blocks/out_tb.spice at the four corners (Electrical characteristics) | schematic |

Codes are given as c(-3), c(-2), c(-1), c(0), c(1), and corners in the order typical, slow,
slow_cold, fast. The summaries quote the lane run of 38d8c69. The clean-clone run of 5de234d, after
the side taps lost their neutralising capacitors and mux4_cml's retiming slave was sped up, gives
the lane figures in the sections below (for example 58.2 mV and 0.507 UI at slow, rlm_pads 0.959
to 0.972, COM 9.83 to 10.36 dB).

### Short preset

60% swing into the short channel (6.0 dB at 8 GHz, 200 fF of pad and ESD at each end), which ends
in the 100 Ω bench receiver with no equaliser.

| Parameter | Value | Specification | Run | Source |
|---|---|---|---|---|
| Swing | 0.610 of the full swing, 0.617 at slow | 60% | out_tb | schematic |
| Starting codes | 0, 0, 2, 48, 0 | | tx_logic's reset values (doc/logic.md) | RTL |
| Trained codes, committed record | 0, 0, 3, 42, 5, worst-case far-end eye 31.82 mV | | codes, typical | model estimate |
| Trained codes of each corner | 0, 1, 5, 39, 5 (worst-case eye 28.4 mV); 0, 1, 6, 38, 5; 0, 0, 3, 42, 5; 0, 0, 2, 43, 5 | | lane | model estimate on that corner's block decks |
| Trained codes, slow, selector_main's schematic | 0, 0, 5, 40, 5, worst-case far-end eye 28.93 mV | | lane, slow by hand | model estimate |
| The slow corner again on 35beb72 | codes 0, 1, 6, 38, 5 (worst-case eye 24.68 mV), 0 errors in 128, eye 55.43 mV and 0.481 UI, model's eye 50.86 mV, rlm_pads 0.965, as in the lane run | | lane, slow on 35beb72 | schematic, extracted selector |
| Four levels at the pads while PRBS13 runs, interference removed by the fit | -170.3, -55.6, +54.1 and +169.3 mV at slow, trim code 8; not written down at the other corners | | lane, slow on 35beb72 | schematic, extracted selector |
| Symbol errors | 0 of 128 at every corner | 0 errors in 127 symbols or more | lane | schematic, extracted selector |
| Smallest far-end eye, height and width | 61.8 mV and 0.517 UI, 55.4 mV and 0.481 UI, 63.5 mV and 0.532 UI, 66.0 mV and 0.556 UI | ≥ 40 mV and ≥ 0.3 UI at slow | lane, 128 symbols | schematic, extracted selector |
| Model's eye for the same codes and symbols | 58.7, 50.9, 59.7 and 63.6 mV, 5.0, 8.2, 6.1 and 3.7% from the transistor eye | ≤ 20% | lane | model estimate |
| Level mismatch at the pads while PRBS13 runs | 0.973, 0.965, 0.960, 0.972 at trim codes 8, 8, 9, 8 | ≥ 0.95 after trim | lane | schematic, extracted selector |
| Level mismatch of the trim run | the trim runs at full swing (long preset) | | | |
| FIR code step | not measured at 60% swing (the fir bench runs at full swing) | | | |
| Energy per bit | the power bench's figures are in their own section | | | |
| Return loss | not measured with these codes (the rl bench holds the long preset's, see its section) | | | |

### Long preset

Full swing into the long channel (16.0 dB at 8 GHz) and the specification's reference receiver,
a CTLE and a DFE, with COM at a detector error ratio of 1e-4.

| Parameter | Value | Specification | Run | Source |
|---|---|---|---|---|
| Swing | 0.783 to 0.808 Vppd into 100 Ω, main tap at code 50 | 0.8 Vppd | out_tb | schematic |
| Starting codes | 0, 1, 10, 35, 4 | | tx_logic's reset values (doc/logic.md) | RTL |
| Trained codes, committed record | 0, 0, 4, 43, 3, COM 10.29 dB | | codes, typical | model estimate |
| Trained codes | 0, 1, 5, 40, 4 at typical, COM 9.79 dB; not written down at the other corners | | lane | model estimate on the block decks |
| Trained codes, slow | 0, 1, 5, 40, 4, COM 9.60 dB | | lane, slow on 35beb72 | model estimate on the block decks, extracted selector |
| Trained codes, slow, selector_main's schematic | 0, 1, 7, 40, 2, COM 9.26 dB | | lane, slow by hand | model estimate |
| Four levels at the bench receiver, block decks with the clocks running, main tap alone at code 50 | -399.4, -134.0, +131.8 and +397.0 mV at typical, -388.9, -132.4, +126.7 and +384.3 mV at slow | | model, typical by hand; lane, slow by hand | transistor block decks |
| Four static levels at the bench receiver, trim deck, main tap alone at code 50 and trim 8 | -405.0, -135.0, +135.0 and +405.0 mV at typical | | rlm, typical on 35beb72 | extracted selector_main muxes, other blocks schematic |
| COM with the grid-searched codes | 10.21, 9.75, 10.12 and 10.30 dB (codes under Long channel, model estimate) | ≥ 3 dB | lane | model estimate on pulses with the extracted selector |
| The same, selector_main's schematic | 10.27 dB at typical (0, 0, 4, 43, 3), 9.97 dB at slow (0, 0, 4, 46, 0) | ≥ 3 dB | model, typical by hand; lane, slow by hand | model estimate |
| Level mismatch of the block decks' levels, untrimmed | 0.9975, 0.9905, 0.9986, 0.9985 | | lane bench of the clean-clone signoff run of 9dbc9d0 (model/README.md) | transistor block decks, extracted selector |
| Level mismatch of the trim run, untrimmed and trimmed | 0.9999 and 0.9999, 0.9975 and 0.9975, 0.9999 and 0.9868, 1.0000 and 1.0000; 0.9909 to 0.9997 trimmed over 20 mismatch samples | ≥ 0.95 after trim | rlm | extracted selector_main muxes, other blocks schematic |
| FIR code step | 1.85 to 2.22% of full swing at the four corners, 1.55 to 2.32% over five mismatch samples at typical, no reversal | 2% ±1%, monotonic | fir | schematic |
| Energy per bit at typical | the power bench's figure is in its own section | ≤ 14 pJ/bit | | |
| Return loss to 8 GHz | see its section (rl bench, recorded long codes 0, 0, 4, 43, 3) | ≥ 10 dB (stretch) | | |

The lane bench prints the trained codes of both presets and the pads' fitted levels at every
corner, and only those above were written down. The trim run reads static levels of the main tap
alone at full swing, and the code it finds serves both presets.

## Presets

Tap weights are shares of the full swing (0.8 Vppd into 100 Ω at 16 mA of tail current), and a
code step is 2% of it. The main tap's code is 50 less the sum of the others, so the total tail
current and the swing stay fixed while the taps move. The swing pin scales every tail to 60% for
the short preset.

Training starts from the preset's codes and moves them through the tap handshake. At every corner
the lane bench first runs the driver's block decks, builds the link model from their pulses,
levels and output impedance, and runs tx_logic's training cases on that model in Icarus with the
logic bench's far-end partner (doc/logic.md), for both presets. On the short channel the partner
raises the far-end eye (worst case of any pattern), and on the long channel COM. The lane then runs
with the short preset's codes, so every corner uses codes trained on its own transistor pulses.
model/trained_codes.json keeps the codes that `make codes` reaches at typical on the schematic
selector, and the rl bench reads the long preset from it.

## Pins

### tx_slice

| Port | Direction | Domain | Meaning |
|---|---|---|---|
| vcc, vdd, gnd | supply | | 2.5 V CML, 1.2 V CMOS, common ground |
| d0 to d127 | in | vdd, 250 MHz | 64 symbols a word, d[2s+1] the msb and d[2s] the lsb of symbol s |
| clk250, clk1g | in | vdd | aligned CMOS clocks |
| ck0p, ck0n, ck90p, ck90n | in | vcc | 4 GHz differential clocks, the n legs at 180° and 270° |
| code_m3_0 to code_p1_5 | in | vdd, static | 6-bit tail code of each tap (m3 is c(-3), p1 is c(1)) |
| trim0 to trim4 | in | vdd, static | main-tap LSB trim, offset binary, 8 is 0% |
| swing | in | vdd, static | high selects 60% swing (short preset) |
| tap_select0 to tap_select6 | in | vdd, static | trim ladder tap, k reads k/160 of vcc - Vpad below vcc |
| trim_mode0, trim_mode1 | in | vdd, static | ladder strings and comparator inputs, 0 is mission mode (see Level-mismatch trim) |
| cmp_offset0 to cmp_offset4 | in | vdd, static | comparator offset trim, offset binary, 16 adds nothing |
| cmp_clk | in | vdd | trim comparator clock, decides on the rising edge |
| cmp_out | out | vdd | trim comparator decision, high when its + input is above its - input |
| iref | in | vcc | 100 µA reference |
| padp, padn | out | vcc | the differential output |

Outside a trim run the logic holds trim_mode at 0, tap_select at 0 and cmp_clk low. The lane and rl
benches tie the same values and cmp_offset 16 through kit tie cells, and load cmp_out with a kit
buffer input, so the pads carry the ladder and the slice draws the comparator's current.

### tx_logic

Every output is reset asynchronously by rst_n. The d, code, trim and ladder outputs drive the
slice pins of the same names bit for bit (code_m3[0] drives code_m3_0, d[5] drives d5).

| Port | Direction | Width | Clock | Meaning |
|---|---|---|---|---|
| clk125, clk250 | in | 1 | | word clock, and the 2:1 clock with rising edges aligned to it |
| rst_n | in | 1 | | asynchronous reset, active low |
| word | in | 256 | clk125 | 128 Gray-coded symbols, word[2s + 1] = g1 and word[2s] = g0 of symbol s, symbol 0 first |
| addr, wdata, write | in | 5, 16, 1 | clk125 | register write while write is high |
| rdata | out | 16 | | the register at addr, combinational |
| request | in | 10 | asynchronous | two bits a tap (Handshake timing) |
| status | out | 15 | clk125 | three bits a tap |
| timeout | out | 1 | clk125 | an answered request was held past HANDSHAKE_LIMIT |
| loopback | in | 256 | clk125 | looped-back PRBS13, in the order of word |
| error_count | out | 16 | clk125 | PRBS13 checker count, saturating |
| d | out | 128 | clk250 | d[63:0] on the falling edge, d[127:64] on the rising edge |
| code_m3, code_m2, code_m1, code_0, code_p1 | out | 6 each | clk125 | tail codes of the active preset |
| trim, swing | out | 5, 1 | clk125 | main-tap LSB trim, 60% swing for the short preset |
| tap_select, trim_mode, cmp_offset, cmp_clk | out | 7, 2, 5, 1 | clk125 | trim ladder and comparator |
| cmp_out | in | 1 | cmp_clk | comparator decision |

## Registers

The register file sits on a 5-bit address and 16-bit data bus clocked by clk125. doc/logic.md
lists every field and reset value. Writes saturate at the top of each field.

| Address | Registers | Use |
|---|---|---|
| 0x00, 0x01 | CONTROL, COMMAND | data source, preset select and checker enable; trim start and error clear |
| 0x02 to 0x09 | SHORT_M3 to SHORT_P1, LONG_M3 to LONG_P1 | side-tap codes of each preset (c(0) follows from them) |
| 0x0A to 0x0F | TRIM, SETTLE, TAP_WAIT, VOTES, TRIM_LIMIT, HANDSHAKE_LIMIT | trim code, trim waits and limits, handshake time-out |
| 0x10 to 0x17 | TRIM_STATUS, TRIM_FLIPS, TRIM_LADDER, OFFSET, ERRORS, MAIN_CODE, TRIM_LADDER_B, TRIM_SHIFTS | read-only results of the trim run, the checker and c(0) |

## Handshake timing

Each tap has a two-bit request (hold, increment, decrement) and a three-bit status (updated, at
maximum, at minimum), as doc/logic.md describes. The partner's requests are asynchronous to
clk125. They pass two synchroniser flip-flops, and the handshake registers its answer on the next
edge, so the status arrives on the third clk125 rising edge, counting the first edge that samples
the request. The code register moves on the same edge and reaches the slice pins one edge later.
The status holds until the request returns to hold, and clears three edges after that. A request
that changes just before an edge may miss it, so a partner should allow one cycle more than the
table gives.

| Figure | clk125 edges | At 125 MHz |
|---|---|---|
| Synchroniser | 2 | 16 ns |
| Request to status | 3 | 24 ns |
| Request to code at the slice pins | 4 | 32 ns |
| Release to status cleared | 3 | 24 ns |
| Request held to timeout | HANDSHAKE_LIMIT + 4, so 4100 at the reset value | 32.8 µs at the reset value |
| Release to timeout cleared | 3 | 24 ns |

The counts follow from the RTL (rtl/tx_logic.sv and rtl/tx_handshake.sv), and a probe run
confirmed them. That run drove tx_logic in Icarus through the logic bench's harness on 35beb72 and
counted edges, with HANDSHAKE_LIMIT at 40 and at 100 (44 and 104 edges to timeout). The probe is
not one of the logic bench's cases. The bench itself checks looser bounds in every signoff run:
c(0)'s request is answered within 4 edges (main_tap_answer), and timeout rises between
HANDSHAKE_LIMIT and HANDSHAKE_LIMIT + 5 edges (handshake_timeout_counts_cycles).

## Plots

| Plot | Shows | Drawn by | Run | Source |
|---|---|---|---|---|
| doc/plots/channel_loss.png | insertion loss of both channels and their vector fits | `python3 -m model.channel plot --out doc/plots/channel_loss.png` | committed at 1bdaa37 | model |
| doc/plots/eye_short_typical.png | far-end eye, short preset, typical, 128 symbols | `make lane PLOT=doc/plots/eye_short_typical.png` | standalone lane committed at e4a5b8a (0 errors, 66.1 mV, 0.543 UI), before the trim ladder was wired and d[] took the routed arrivals | schematic, selector_main's schematic |
| doc/plots/bathtub_long_typical.png | error probability of the worst line against the sampling offset, long channel, typical, grid-searched codes | benches/model.py --bathtub | model, typical by hand | model estimate |
| doc/plots/training_trace.png | codes against handshake requests, both presets, typical | benches/plot_training.py | `signoff sim signoff/lane.toml lane --corner typical`, committed at 5667616 (eye -21.6 to 29.0 mV, COM 5.11 to 9.76 dB) | model, RTL in Icarus |
| doc/plots/margin_vs_taps.png | COM against active taps at the four corners | `make margin-vs-taps` | run of 7fc3e25 | model estimate |
| doc/plots/selector_main_layout.png | selector_main as drawn | `make layout-plot` | committed at 65bfbbb | drawn layout |
| doc/plots/tx_logic_layout.png | tx_logic placed and routed | `make flow-plot` | flow bench run of 3ce412c | routed logic |

There is no far-end eye at slow. The lane run by hand at slow stopped in its trim run, 16 ns into
the trim deck, with "timestep too small" on a device of selector_main's msb mux
(xselmain.xmsb.xu0p), so it never reached the lane deck. benches/rlm.py run by hand stops in the
same place at slow and at typical, and so does `signoff sim` of the rlm bench with --schematic,
while the same `signoff sim` on the extraction passed at typical on 35beb72 (doc/failures.md).
`make lane` runs the standalone loop at typical and was not run. The lane on the extraction at slow
(lane, slow on 35beb72) passed, but the bench as signoff runs it draws no eye.

## Electrical characteristics

| Parameter | Value | Conditions | Run | Source |
|---|---|---|---|---|
| Symbol rate | 16 GBd PAM4, 32 Gb/s | | | |
| Full swing | 0.783 to 0.808 Vppd | main tap at code 50, 100 Ω far end, all four corners | benches/blocks/out_tb.spice | schematic |
| Short preset swing | 0.610 of full (0.617 at slow) | swing bit high | benches/blocks/out_tb.spice | schematic |
| Level spacing, smallest over largest step | 0.998 or better | static levels, all four corners | benches/blocks/out_tb.spice | schematic |
| FIR code step | 1.85 to 2.22% of full swing, no reversal | every code in each tap's register range, all four corners (FIR code steps below) | `signoff run signoff/lane.toml`, bench fir | schematic |
| Trim range | -7.9% to +7.9% (slow: -7.8% to +7.7%) | main-tap LSB tail, 17 codes | benches/blocks/out_tb.spice | schematic |
| Output rise and fall, 10 to 90% | 30.6 / 28.9 ps (slow 36.1 / 34.3 ps) | at the pads, far end 200 fF and 100 Ω | benches/blocks/out_tb.spice | schematic |
| Pad capacitance a side | 307 fF (slow 336 fF) with the neutralising capacitors on all five taps, of which 200 fF pad and ESD and 40 fF those capacitors; with them on the main tap only (15.7 fF), as the slice now has them, the lane's block decks at slow fit 311 fF against 337 fF before | 1 to 8 GHz | benches/blocks/out_tb.spice | schematic |
| Largest output-stage VCE | 1.33 V | PAM4 pattern, fast corner (limit 1.6 V) | benches/blocks/out_tb.spice | schematic |
| Bias settling to 1% after power-up | vbd 242 ns (fast) to 350 ns (slow), 252 to 273 ns at typical and slow_cold; vbt 78 to 82 ns at typical and slow_cold | bias with the five tail DACs, supplies ramped over 0.5 ns | start-up runs of benches/blocks/bias_tb.spice carried past its 10 ns (typical, slow_cold); the fast and slow runs are not recorded | schematic |
| Smallest D-line margin to its reading windows | 20.3 ps (typical), 25.8 ps (slow), 23.8 ps (slow_cold), 15.9 ps (fast) | plan budget 12 ps, real selector and latch loads, 8 ns runs judged from 4 ns | benches/blocks/cmlser_tb.py | schematic |
| D-line settling to 5% before the c(-3) read starts | 19.5 ps (typical), 10.6 ps (slow), 13.3 ps (slow_cold), 27.0 ps (fast); c(-2) reads 73 ps or more | retiming slave 2.2 mA into 118 Ω on an Nx=2 data pair, mux4_cml 4.82 mA at typical | benches/blocks/cmlser_tb.py | schematic |
| Pre-driver (selector) output | 0.42 to 0.48 V below vcc, swing 0.28 to 0.32 V | all four corners | benches/blocks/sel_tb.py | schematic |
| Side selector settling to 5% in its 62.5 ps window | 22.0 ps typical, 40.4 ps slow, 24.9 ps slow_cold, 17.6 ps fast, 38.9 ps at slow_hot_high (ss, 110 °C, vcc 2.625 V) | 12% input divider, real side tap (tap_output_pairs, no neutralising capacitors) and far-end loads, 64 symbols | benches/blocks/sel_tb.py | schematic |
| Main-tap selector settling to 5%, latest of msb and lsb | 19.9 ps typical, 37.9 ps slow, 21.7 ps slow_cold, 15.2 ps fast, 25.8 ps hot_high, 35.0 ps slow_hot_high (limit 50 ps) | selector_main fed by latch_cml cells, main tap with its tail DAC at code 50, 40 PRBS7 symbols a selector | `signoff run signoff/selector_main.toml`, bench selector | extracted layout |
| Differential return loss, 10 MHz to 8 GHz | 9.37 dB typical, 8.22 dB slow, 8.50 dB slow_cold, 10.36 dB fast, lowest at 8 GHz (stretch goal 10 dB); 8.82, 7.72, 7.98 and 9.79 dB while every tap carried neutralising capacitors | long preset's recorded codes (0, 0, 4, 43, 3), symbol 0 held, 50 Ω ports, trim ladder and comparator in mission mode, neutralising capacitors on the main tap only | `signoff sim signoff/lane.toml rl --corner CORNER` at each corner | schematic, extracted selector |

The out_tb rows were run again, at the four corners, after tail_dac's msb reference was doubled
and tap_output gained its neutralising capacitors: the capacitors added 40 fF to each pad and
about 1 ps to the output edges. The other out_tb rows read the same to the digits given, except
the smallest full swing, 0.783 instead of 0.785 Vppd.

Only the main tap carries neutralising capacitors now. Taking them off the four side taps took
24.2 fF off each pad and raised the return loss by 0.50 to 0.57 dB at every corner, so fast meets
the stretch goal while typical, slow and slow_cold stay 0.6 to 1.8 dB short of it. A shunt
capacitance into 50 Ω, fitted to the earlier figures and reduced by 24.2 fF, gives the new ones
within 0.16 dB.

vbd carries about 16 pF of tail_dac reference gates, which sets the power-up time. The lane
therefore holds its clocks and data for 360 ns after its 2 ns supply ramp, which covers the slow
corner's 350 ns, so a power-up takes that long by design. The lane measures no settling itself.
It prints vbd and vbt at the data start, and benches/blocks/dac_settle_tb.py reads the main tap's
tails there. bias_tb in the tree runs only 10 ns of start-up and reports neither line within 1% by
then, so the settling row cannot be repeated from it as it stands. The later tail_dac change left
the reference gates on vbd as they were, and the row was not run again.

## Lane, short preset, short channel

PRBS13 from d[] through every transistor block, the pads and the short channel into the 100 Ω bench
receiver at 60% swing, comparing 128 symbols (16 to 143 of the pattern) at each corner. Each run
is one loop: the block decks, training on their model, the trim sequence of tx_trim on the
transistor output stage, ladder and comparator (as the rlm bench runs it), and then the whole lane
with the codes and the trim code so found, with the trim ladder and comparator in tx_slice held in
mission mode. The figures come from the lane bench of the clean-clone `signoff run
signoff/lane.toml` of 5de234d, with the extracted main-tap selector and every other block as a
schematic. d[] reaches the slice at the routed logic's arrivals (doc/logic.md). A short run proves
no low error rate.

| Corner | Symbol errors | Smallest eye | Codes c(-3), c(-2), c(-1), c(0), c(1) | Trim code | rlm_pads | Model's eye, error |
|---|---|---|---|---|---|---|
| typical | 0 of 128 | 62.4 mV, 0.519 UI | 0, 0, 5, 40, 5 | 8 | 0.971 | 59.1 mV, 5.3% |
| slow | 0 of 128 | 58.2 mV, 0.507 UI | 0, 0, 5, 40, 5 | 8 | 0.972 | 53.7 mV, 7.8% |
| slow_cold | 0 of 128 | 65.7 mV, 0.552 UI | 0, 0, 3, 42, 5 | 9 | 0.959 | 60.7 mV, 7.6% |
| fast | 0 of 128 | 67.2 mV, 0.563 UI | 0, 0, 2, 43, 5 | 8 | 0.970 | 63.8 mV, 5.0% |

| Corner | Line margin | Largest output VCE | Windows w0 to w3 | Main-to-side window skew | D-line settling margin | CPU: block decks, training, trim, lane deck |
|---|---|---|---|---|---|---|
| typical | 20.1 ps | 1.224 V | 62.19 to 62.65 ps | 0.73 ps | 18.30 ps | 517 s, 22 s, 106 s, 790 s |
| slow | 25.5 ps | 1.176 V | 62.35 to 62.59 ps | 0.49 ps | 8.92 ps | 496 s, 21 s, 105 s, 737 s |
| slow_cold | 23.5 ps | 1.289 V | 62.18 to 62.63 ps | 0.46 ps | 11.19 ps | 621 s, 24 s, 99 s, 932 s |
| fast | 15.7 ps | 1.242 V | 62.20 to 62.73 ps | 0.90 ps | 26.10 ps | 637 s, 23 s, 91 s, 982 s |

The model's eye is the link model's smallest far-end eye for the same codes and the same 128
symbols, built from the same run's block decks (model estimate), and the error is its distance
from the transistor eye as a share of the latter. A window runs from the instant its clock rises
through the previous window's clock to the next window's start, over the judged part of the run.
The skew compares selector_main's own windows with the side taps' at each boundary. The line
margin includes c(0)'s reads of the L lines on selector_main's windows. The D-line settling margin
is the time from a D line coming within 5% of its step to the start of the c(-3) or c(-2) read of
that value. rlm_pads is the IEEE Std 802.3 level mismatch ratio of the pads' four level means,
after a least-squares fit that removes the interference of three symbols either side, sampled in
the middle of the pads' error-free span, at the trim code that the run's own trim sequence found.
The trim sequence with a reference for each pass settles on code 8 at typical, slow and fast and
on code 9 at slow_cold, where the one-reference sequence found 9 at slow, slow_cold and fast, and
rlm_pads rose from 0.953 to 0.965 at slow and from 0.959 to 0.972 at fast with it. The trim
reads static levels of the main tap alone, while the pads carry every tap and the pattern's
interference, so the two can disagree by a code.

The trim ladder and comparator cost 0.8 mV of eye at typical and about a third more CPU time in
the lane deck (the ladder adds about 7500 equations). The output pairs' neutralising capacitors
cost 2.1 to 3.1 mV of eye against the run before them. Before the lane deck's ck90 delay was
written to 0.01 ps, ck90 started 2.5 ps early, windows w0 and w2 lasted 60 ps and w1 and w3 65 ps,
and the eye was 46.7 mV at slow_cold. Before tail_dac's two references were matched in settling,
the main tap's msb tail was 9% low at the lane's data start at slow_cold and the pads' level ratio
was 0.83 there (doc/failures.md). With the plan's preset (no c(1)) the eye was 27.1 mV at slow,
which is why training on the short channel aims at the far-end eye.

## Drawn main-tap selector

selector_main (the main tap's msb and lsb selectors with their own window-clock generator) is
drawn by layout/selector_main.py (doc/layout.md). The figures come from the clean-clone
`signoff run signoff/selector_main.toml`, whose configuration adds the hot, high-supply corners
hot_high (tt, 110 °C, vdd 1.26 V, vcc 2.625 V) and slow_hot_high (ss, the same) to the locked four.
The selector bench feeds selector_main from latch_cml cells whose inputs come from copies of
mux4_cml's retiming stage, all clocked by clock_buffer from 50 Ω sources, and loads it with the
main tap, its tail DAC at code 50, the pads and 100 Ω. It runs one transient: an operating point
with the clocked blocks unpowered, a 1 ns ramp and a 250 ns hold, then 40 PRBS7 symbols a
selector.

| Figure | Value | Source |
|---|---|---|
| Size | 407.8 x 71.0 µm, 28954 µm² | drawn layout |
| DRC, kit KLayout deck | no violation | drawn layout |
| LVS | 132 devices and 27 ports match | drawn layout |
| Wiring capacitance, all nets | 957 fF | extracted layout |
| Settling to 5%, msb | 17.0 ps typical, 36.6 ps slow, 18.5 ps slow_cold, 12.6 ps fast, 23.0 ps hot_high, 33.2 ps slow_hot_high | extracted layout |
| Settling to 5%, lsb | 19.9 ps typical, 37.9 ps slow, 21.7 ps slow_cold, 15.2 ps fast, 25.8 ps hot_high, 35.0 ps slow_hot_high (limit 50 ps) | extracted layout |
| The same before tap_output's neutralising capacitors, latest of msb and lsb | 21.9 ps typical, 62.0 ps slow (missed), 23.5 ps slow_cold, 16.7 ps fast | extracted layout |
| Bench cost | 246 to 283 CPU s a corner | |

Before tap_output carried its neutralising capacitors, the lsb output on an isolated 0 at slow
reached -0.257 V at the window centre against its settled -0.286 V and never entered the 5% band.
The output pair's base-collector capacitance carried the pad's slow approach back to the selector
output (doc/failures.md).

The lane, the model's pulse runs and the rl bench all simulate this extraction.

## FIR code steps

benches/fir.py holds bias, the five tail DACs and output pairs, the pad network and the floating
100 Ω far end (200 fF a side), wired as in tx_slice, with the code pins driven through kit buffers
and the pre-driver legs at the selector's levels. One tap moves at a time with the others at code 0,
and each code is read with msb and lsb both high and both low. A step is the change of the far-end
differential amplitude from one code to the next, as a share of that corner's full swing (the main
tap at code 50). The codes covered are the register ranges: c(-3) 0 to 3, c(-2) 0 to 6, c(-1) 0 to
17, c(0) 0 to 50 and c(1) 0 to 5, 81 steps in all.

| Run | Smallest step | Largest step | Reversals | Full swing in this run |
|---|---|---|---|---|
| typical | 1.885% | 2.206% | 0 | 0.810 Vppd |
| slow | 1.846% | 2.220% | 0 | 0.817 Vppd |
| slow_cold | 1.886% | 2.202% | 0 | 0.795 Vppd |
| fast | 1.889% | 2.206% | 0 | 0.795 Vppd |
| typical, 5 mismatch samples | 1.546% to 1.867% | 2.244% to 2.318% | 0 | 0.754 to 0.866 Vppd |

These come from the fir bench of the clean-clone `signoff run signoff/lane.toml` (schematic). Without mismatch the smallest step
is c(0)'s last (49 to 50) and the largest its first. Each step is divided by the fir bench's own
full swing in the last column, not by the out_tb figure of the electrical characteristics. The mismatch samples draw each device's
mismatch in turn, so the neutralising capacitors that tap_output gained changed every sample's draws. No row of the specification covers the spread
of the full swing under mismatch, which the trim does not correct.

## Long channel, model estimate

The link model takes each tap's pulses at the pads from transistor runs of the driver as wired in
tx_slice at the corner (five tap decks started from a supply ramp, with latch_cml cells and copies
of mux4_cml's retiming flip-flop on the lines), sends them through the 16 dB long channel into the
specification's CTLE and DFE, and computes COM at DER 1e-4 with SNR_TX 33 dB, eta_0 8.2e-9 V²/GHz,
sigma_RJ 0.01 UI and A_DD 0.02 UI after a full grid search of the FIR codes and g_DC. The noise and
jitter terms follow IEEE Std 802.3 Annex 93A (equations 93A-30 and 93A.1.7.2, model/README.md).

| Corner | COM | Codes c(-3), c(-2), c(-1), c(0), c(1) | g_DC | Centre spread | Peak spread | msb/lsb | R, C (a leg) | Block decks CPU |
|---|---|---|---|---|---|---|---|---|
| typical | 10.21 dB | 0, 0, 3, 46, 1 | -20 dB | 0.025 UI | 0.11% | 1.967 to 2.001 | 101.0 Ω, 306 fF | 488 s |
| slow | 9.75 dB | 0, 0, 4, 46, 0 | -19 dB | 0.029 UI | 0.44% | 1.932 to 2.007 | 123.3 Ω, 337 fF | 452 s |
| slow_cold | 10.12 dB | 0, 0, 4, 46, 0 | -19 dB | 0.030 UI | 0.35% | 1.971 to 1.999 | 109.8 Ω, 329 fF | 568 s |
| fast | 10.30 dB | 0, 0, 3, 47, 0 | -20 dB | 0.022 UI | 0.14% | 1.968 to 2.001 | 90.9 Ω, 279 fF | 573 s |

Each row comes from the lane bench of the clean-clone `signoff run` of 38d8c69, which runs the
block decks with the extracted main-tap selector before training, and is an estimate with no
crosstalk. The pulses are measured against the pads' idle level and cut where their leftover falls
under 0.5% of the peak (6 UI after the cursor window for c(-3), 5 UI for c(-2) and 4 UI for the
others at every corner). c(0)'s largest leftover after 4 UI is 0.03 to 0.10% of its peak. Cut at
8 UI instead, c(0) moves COM by 0.000, -0.040, +0.014 and 0.000 dB and the model eye's error by
-0.36, +0.13, -0.46 and -0.25 points at typical, slow, slow_cold and fast.
The line figures are the worst tap's spread of pulse centres and peaks over its four lines and
two bits, and its msb over lsb peak. Before the transmitter noise and the dual-Dirac jitter were
brought to the annex's form, the same pulses gave COM about 1.7 dB higher (doc/failures.md).
doc/plots/bathtub_long_typical.png shows the bathtub at typical, drawn from an earlier version of
the block decks (before the supply-ramp start and the idle-level pulse plan).

### Margin against active taps

`make margin-vs-taps` runs each corner's block decks once and then repeats the model's grid search
with c(0) alone and with c(-1), c(1), c(-2) and c(-3) added in that order. The inactive taps stay
at code 0 and c(0) takes the codes they leave. The record with every step's codes is
doc/margin_vs_taps.md, and doc/plots/margin_vs_taps.png draws it against the 3 dB limit. The
figures below come from its run at 7fc3e25 (model estimate, block decks with the schematic
main-tap selector, 29.8 CPU minutes on one core).

| Active taps | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| c(0) alone | 5.65 dB | 5.54 dB | 5.63 dB | 5.92 dB |
| c(0) and c(-1) | 10.26 dB | 9.97 dB | 10.29 dB | 10.40 dB |
| all five | 10.27 dB | 9.97 dB | 10.30 dB | 10.40 dB |

c(0) alone clears the limit at every corner, and c(-1) at 3 or 4 codes brings 4.4 to 4.7 dB more.
c(1) adds 0.01 dB at typical and slow_cold and nothing at slow and fast, and the search leaves
c(-2) and c(-3) at code 0 at every corner. The five-tap row is the full search. It reads 0.06 to
0.22 dB above the lane's figures in the table above, which came from the extracted selector in
the signoff run of 9dbc9d0.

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
decisions come out right. The range spans codes 0 to 31. It is not monotonic: where a carry
reaches bit 3 or bit 4 the trip point moves back up, because the lower bits weigh more than
their share.

benches/blocks/trim_ladder_tb.py measures the tap fractions of both strings through the
comparator input mux, with the pads at vcc - 0.2 V and vcc - 0.6 V behind 50 Ω. Each tap is read
99.5 ns after it was selected (schematic, no mismatch). The padn string reads in trim_mode 1, the
padp string in trim_mode 2.

| Tap | 0 | 1 | 8 | 53 | 80 | 114 | 127 |
|---|---|---|---|---|---|---|---|
| Ideal, k/160 | 0.000% | 0.625% | 5.000% | 33.125% | 50.000% | 71.250% | 79.375% |
| typical, padn string | 0.038% | 0.662% | 5.036% | 33.150% | 50.019% | 71.261% | 79.382% |
| typical, padp string | 0.040% | 0.666% | 5.035% | 33.151% | 50.018% | 71.263% | 79.380% |
| slow, padn string | 0.052% | 0.677% | 5.049% | 33.159% | 50.026% | 71.265% | 79.385% |
| slow, padp string | 0.055% | 0.676% | 5.050% | 33.160% | 50.025% | 71.264% | 79.386% |
| slow_cold, padn string | 0.042% | 0.666% | 5.039% | 33.153% | 50.021% | 71.261% | 79.383% |
| slow_cold, padp string | 0.040% | 0.666% | 5.040% | 33.155% | 50.020% | 71.264% | 79.386% |
| fast, padn string | 0.030% | 0.656% | 5.029% | 33.146% | 50.015% | 71.259% | 79.382% |
| fast, padp string | 0.030% | 0.656% | 5.030% | 33.145% | 50.018% | 71.260% | 79.383% |

| Corner | Largest deviation from k/160, padn string | padp string |
|---|---|---|
| typical | 0.038% (tap 0) | 0.041% (tap 1) |
| slow | 0.052% (tap 1) | 0.055% (tap 0) |
| slow_cold | 0.042% (tap 0) | 0.041% (tap 2) |
| fast | 0.031% (tap 1) | 0.031% (tap 2) |

Deviations are shares of vcc - Vpad, over the eleven taps read (0, 1, 2, 7, 8, 53, 80, 85, 114,
126 and 127). What remains is mostly the drop across the strings' supply switch, which puts tap k
at e + (k/160)(1 - e), where e is the switch's share of the string's resistance. With the first,
40 µm switch e was 0.245% (fast) to 0.415% (slow), and the switch is now eight times wider. The
trim reads rho and lambda through the same switch, so most of the drop cancels. Carried through
tx_trim's table (rho from the first tap that reads below padp, then lambda(rho) on the ladder), the
trim's target now moves by -0.003% to -0.004% of vcc - Vn at the rho that the rlm bench finds (taps
51 to 58), and by +e/2, at most 0.028% at slow, when an AC-coupled far end puts rho below e. With
the 40 µm switch these were -0.021% to -0.031% and up to 0.21% (about 0.4 of a trim code). The
shifts are computed from the measured fractions and the table, not simulated. With the wider
switch, benches/rlm.py gave trim 8 at typical and slow with the earlier trim sequence (rho tap
54 and 58, lambda tap 114 and 116).

The level mismatch ratio (RLM) is the smallest of the three level spacings over their mean, from
the four static differential levels at the bench receiver (floating 100 Ω and 200 fF a side).
benches/rlm.py runs tx_trim under cocotb in Icarus and decides every comparator clock in one
ngspice transient of bias, selector_main's msb and lsb muxes, the main tap's DAC and output stage
at code 50, the output network, the ladder and the comparator. The bench copies the two muxes with
their loads, input dividers and wiring out of the netlist it is given (the extraction under
signoff) and leaves out the window generator. Each window line is held at the level that an
operating point of the whole selector_main gives with its window clocks held as the lane holds
them before its clocks start, behind 22 Ω, the window followers' output resistance. Every L line
carries the symbol from a source behind latch_cml's 140 Ω load and wire. The deck starts from a
2 ns supply ramp with uic and finds no operating point. The untrimmed levels are read at trim 8
before the run, and the trimmed levels at the code that the run found, each in mission mode after
496 ns at that trim code with the strings on and 100 ns with them off. The comparator is read where
the logic samples it, at the clock edge that ends cmp_clk's high time.

| Run | rlm_untrimmed | rlm_trimmed | Trim code (flips) | Pass A rho, lambda tap | Pass B rho, lambda tap | Decisions | CPU |
|---|---|---|---|---|---|---|---|
| typical | 0.9999 | 0.9999 | 8 (6, 6) | 54, 114 | 53, 113 | 25 | 90 s |
| typical, sample 1 | 0.9968 | 0.9968 | 8 (7, 7) | 54, 114 | 54, 114 | 23 | 84 s |
| typical, sample 2 | 0.9958 | 0.9954 | 9 (7, 9) | 54, 114 | 54, 114 | 23 | 82 s |
| typical, sample 3 | 0.9980 | 0.9980 | 8 (7, 7) | 54, 114 | 54, 114 | 23 | 84 s |
| typical, sample 4 | 0.9757 | 0.9982 | 6 (5, 5) | 54, 114 | 54, 114 | 27 | 86 s |
| typical, sample 5 | 0.9672 | 0.9974 | 5 (4, 3) | 54, 114 | 53, 113 | 30 | 97 s |
| slow | 0.9975 | 0.9975 | 8 (6, 9) | 60, 117 | 59, 117 | 24 | 79 s |
| slow, sample 1 | 0.9853 | 0.9967 | 10 (10, 10) | 60, 117 | 61, 118 | 25 | 84 s |
| slow, sample 2 | 0.9965 | 0.9909 | 9 (6, 11) | 61, 118 | 59, 117 | 26 | 91 s |
| slow, sample 3 | 0.9741 | 0.9951 | 12 (9, 14) | 60, 117 | 59, 117 | 28 | 105 s |
| slow, sample 4 | 0.9986 | 0.9986 | 8 (6, 9) | 61, 118 | 59, 117 | 24 | 85 s |
| slow, sample 5 | 0.9660 | 0.9989 | 5 (5, 4) | 59, 117 | 59, 117 | 28 | 90 s |
| slow_cold | 0.9999 | 0.9868 | 9 (7, 10) | 57, 116 | 57, 116 | 24 | 91 s |
| slow_cold, sample 1 | 0.9963 | 0.9931 | 9 (7, 10) | 57, 116 | 57, 116 | 24 | 80 s |
| slow_cold, sample 2 | 0.9953 | 0.9959 | 9 (7, 10) | 57, 116 | 57, 116 | 24 | 93 s |
| slow_cold, sample 3 | 0.9984 | 0.9984 | 8 (6, 9) | 57, 116 | 57, 116 | 24 | 93 s |
| slow_cold, sample 4 | 0.9692 | 0.9971 | 6 (5, 6) | 57, 116 | 57, 116 | 26 | 94 s |
| slow_cold, sample 5 | 0.9584 | 0.9957 | 5 (4, 4) | 57, 116 | 57, 116 | 29 | 91 s |
| fast | 1.0000 | 1.0000 | 8 (6, 9) | 51, 112 | 50, 112 | 24 | 76 s |
| fast, sample 1 | 0.9997 | 0.9997 | 8 (7, 7) | 50, 112 | 50, 112 | 23 | 69 s |
| fast, sample 2 | 0.9972 | 0.9972 | 8 (7, 7) | 51, 112 | 50, 112 | 23 | 94 s |
| fast, sample 3 | 0.9950 | 0.9950 | 8 (6, 7) | 51, 112 | 50, 112 | 24 | 88 s |
| fast, sample 4 | 0.9768 | 0.9918 | 7 (5, 6) | 51, 112 | 50, 112 | 26 | 84 s |
| fast, sample 5 | 0.9830 | 0.9951 | 7 (5, 7) | 51, 112 | 50, 112 | 25 | 80 s |

Every row comes from one `signoff sim signoff/lane.toml rlm --corner X -j 2` at each of the four
corners on 252cdc4, which runs the corner and its five mismatch samples (extracted selector_main,
the other blocks as schematics), with the trim sequence in which each pass reads its own rho. Every one of the
24 runs gives both figures and meets the specification's 0.95, and no pass needed a retry (both
shifts are 0 in every run). The mismatch samples are those of the earlier runs, with the same
untrimmed figures. The trim lifts every sample that starts below 0.98 to 0.9918 or better. A
code from the best costs about 0.013 of RLM (0.0142 in the logic bench's pad model, 0.0131 in the
slow_cold run above), so that is a code's worth in ratio terms. No sample ends more than half of
that below its untrimmed figure: the largest drops are slow sample 2 (0.9965 to 0.9909, flips
6 and 11), slow_cold sample 1 (0.9963 to 0.9931) and typical sample 2 (0.9958 to 0.9954). With
rho read once at symbol 11 for both passes, slow sample 2 had flipped 10 codes apart (5 and 15)
and ended at 0.9784, because an offset common to the four levels, 7 to 9 mV by the spread of its
flips, entered the reference once (doc/failures.md). Its passes now flip 5 codes apart, either
side of the best code.

The corners without mismatch start within 0.3% of equal spacing, so those runs show that the loop
closes and where it lands. At slow_cold the trim lands one code above trim 8, which costs 1.3% of
RLM (0.9999 to 0.9868); the trapezoidal rule rings by 1 to 2 mV on the comparator inputs during
long steps, which sets decisions that close to the threshold (doc/failures.md).

With the whole selector_main in the deck and the earlier sequence, the four corners gave the same
trim codes, flips, taps and decision counts as the muxes alone, with every level within 0.04 mV,
at 147 to 156 CPU s a run. Its mismatch samples differ from these in the muxes' own devices. Its
slow sample 5 (untrimmed 0.9510) timed out in pass B, whose threshold lay about 4 codes below trim
0, because the two passes did not cancel a level offset of about 8.6 mV. That deck has not been run
with the present sequence.

Before selector_main drove the deck, bench sources at the selector's P levels behind unity-gain
voltage sources drove the output pairs, and the run started from an operating point. Those runs
(schematic) gave 0.9998 and 0.9998 at typical, 0.9986 and 0.9986 at slow, 0.9994 and 0.9864 at
slow_cold and 0.9998 and 0.9868 at fast (untrimmed and trimmed), at the same trim codes, and took
76 to 77 CPU s a run.

The bench runs with settle_cycles 9 and tap_cycles 5, because the comparator inputs need about
48 ns to settle after a trim or ladder step in this deck. The logic acts on a decision a cycle after
it samples it, so a ladder step reaches the next decision 56 ns later and a trim step 88 ns later.
tx_trim finds the comparator offset and each pass's rho by successive approximation (5 and 7
decisions), so a run takes 23 to 30 decisions, and the bench fails a run that goes past 84, the
longest that the sequence can make. A run costs 69 to 105 CPU s, nearly all of it in ngspice, 3,180 to
3,900 time points at 3.7 to 3.9 Newton iterations each. The CPU seconds of identical runs varied
by 15% with the load of the machine in earlier runs (typical took 105 and 121 s for the same 7835
iterations).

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

These block figures predate two changes: mux4_cml's retiming slave now runs 2.2 mA, so a mux4_cml
draws 4.82 mA instead of 2.75 mA at typical (cmlser_tb, schematic), about 16.6 mA more for the
eight, and each tail_dac's msb reference draws about 53 µA more at full swing.
