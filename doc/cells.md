# Leaf cells of tx_slice

Each leaf cell is one file, circuits/NAME.spice, holding `.subckt NAME` with the ports below in this
order. A private subcircuit may sit in the same file if its name starts with `NAME_`. The top
wiring is circuits/tx_slice.spice. Every device is a kit device: npn13G2 (bn to gnd), sg13_lv or
sg13_hv MOS with as, ad, ps and pd given, rppd, cap_cmim and the ESD diodes. Each output that leaves a
cell carries its estimated wire load as a cap_cmim or a kit parasitic capacitor beside the driver,
named cw_*. selector_main is the exception: it is drawn (doc/layout.md), so its wiring comes from
the extraction and its schematic carries none.

## Supplies and levels

| Name | Meaning |
|---|---|
| vcc | 2.5 V CML supply, 2.375 to 2.625 V |
| vdd | 1.2 V CMOS supply, 1.14 to 1.26 V |
| gnd | common ground, substrate |
| U level | CML signal pair at the top of vcc: high within 30 mV of vcc, low 0.25 to 0.35 V below vcc |
| E level | a U-level signal moved down by one emitter follower (high about vcc minus VBE) |
| P level | the pre-driver output of a selector: high about vcc - 0.45 V, swing 0.25 to 0.35 V |

A U-level signal drives the upper pair of a two-level stack. An E-level clock or select drives the
lower pair. Tails are sg13_lv nmos current sources on the shared bias line vbt, except in tail_dac.
Three-level stacks do not fit in vcc at the slow_cold corner and are not used.

## Bias lines

| Net | Made in | Meaning |
|---|---|---|
| iref | bench | 100 µA into bias, through a real source |
| vbt | bias | gate bias of CML tails: an sg13_lv nmos of L = 0.5 µm carries about 100 µA for each 1 µm of W at VDS of 1 V, 90 µA at 0.5 V and 71 to 84 µA at 0.3 V |
| vbd | bias | reference of every tail_dac, scaled to 60% when swing is high |

## Clocks and windows

The bench drives ck0p/ck0n and ck90p/ck90n (4 GHz, high vcc, low vcc - 0.4 V at the source, 50 Ω
source resistance, 25 ps edges) and the CMOS clocks clk250 and clk1g. At t = 0 the rising edges of
ck0p, clk1g and clk250 coincide. A UI is 62.5 ps. Phase φk is high from k to k+2 UI, so φ0 = ck0p,
φ1 = ck90p, φ2 = ck0n and φ3 = ck90n.

Window j is [j, j+1) UI. The window clocks w0 to w3 are E-level and three-valued: wj is at its top
during window j, one step lower in the two neighbouring windows and two steps lower in the opposite
one, with steps of about 0.2 V. They are made by summing two phase pairs into each of four loads
(wj sits high when φj and φj+3 are both high). Each load drives two emitter followers, one for
the selectors (wj) and one for the latches (wlj), so that neither set slows the other. The lower
stage of a selector or latch_cml is four npn13G2 with a common emitter, one on each window clock, so
the branch on the highest clock takes the tail.

## Cells

| Cell | Ports, in order | Notes |
|---|---|---|
| select_gen | vdd gnd clk250 clk1g sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 ck1b ck1bb | sel k is high from k + 0.5 to k + 1.5 ns after a clk250 rising edge, from clk250 sampled on clk1g falling edges, so no divider runs free. ck1b is clk1g buffered for the 32 mux4_cmos flip-flops, ck1bb its complement |
| mux4_cmos | vdd gnd d0 d1 d2 d3 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 ck1b ck1bb q | transmission gates, then a static flip-flop that samples on the ck1b rising edge at k + 1 ns, which closes window k |
| level_shifter | vcc vdd gnd vbt in outp outn | CMOS in (0 to vdd), U-level pair out. One more instance carries ck1b as c1gp/c1gn |
| clock_buffer | vcc gnd vbt ck0p ck0n ck90p ck90n c1gp c1gn w0 w1 w2 w3 kp0 kn0 kp90 kn90 f1p0 f1n0 f2p0 f2n0 f1p1 f1n1 f2p1 f2n1 f1p2 f1n2 f2p2 f2n2 f1p3 f1n3 f2p3 f2n3 wl0 wl1 wl2 wl3 | w0 to w3 for the eight side selectors and wl0 to wl3, the same windows from their own followers, for the eight latch_cml. kp/kn are E-level 4 GHz clocks for the mux4_cml retiming flip-flops. f1 and f2 of line ℓ are E-level 1 GHz framing selects, taken from c1g and retimed by φℓ-1 in a chain from line 0 to line 3 |
| mux4_cml | vcc gnd vbt i0p i0n i1p i1n i2p i2n i3p i3n f1p f1n f2p f2n ckp ckn outp outn | reads i0 to i3 in that order, one each 250 ps, and retimes on the rising edge of ckp - ckn, which is φℓ-1 for line ℓ. Output D, U level, 0.26 V from the retiming slave's 2.2 mA into 118 Ω |
| latch_cml | vcc gnd vbt dp dn wt wa wb wc qp qn | transparent while wt is the highest window clock, holding otherwise. Line ℓ has wt = wlℓ+2 |
| selector | vcc gnd vbt i0p i0n i1p i1n i2p i2n i3p i3n w0 w1 w2 w3 outp outn | input k is passed in window k. Loads: a common-mode rppd to vcc dropping 0.45 V, then one rppd each side, so the output is at P level. Polarity of a tap is set by swapping p and n at the instance |
| selector_main | vcc gnd vbt ck0p ck0n ck90p ck90n mi0p mi0n mi1p mi1n mi2p mi2n mi3p mi3n li0p li0n li1p li1n li2p li2n li3p li3n moutp moutn loutp loutn | the main tap's msb (mi, mout) and lsb (li, lout) selectors with their own window-clock buffer, which copies the one in clock_buffer |
| tap_output | vcc gnd mp mn lp ln padp padn tm tl | msb pair on mp/mn with tail tm, lsb pair on lp/ln with tail tl. Collectors to the pads. Parameter nx sets the device size for the tap's largest current. A neutralising capacitor runs from each pair base to the pad opposite its collector. The side taps use tap_output_pairs from the same file (same ports), which leaves those capacitors out |
| tail_dac | vcc vdd gnd vbd c0 c1 c2 c3 c4 c5 t0 t1 t2 t3 t4 tm tl (parameter wcas) | 6-bit code c (CMOS, static), trim t (offset binary, 8 = 0 %). tm sinks 2/3 and tl 1/3 of code × 0.32 mA at full swing; tl is scaled by 1 + (t - 8) %. |
| output_network | vcc gnd padp padn | 50 Ω rppd loads to vcc, ESD diodes to vcc and gnd, pad capacitance: 200 fF a side in all |
| bias | vcc vdd gnd iref swing vbt vbd | the reference mirror and the 60 % swing scaling |
| trim_ladder | vcc vdd gnd padp padn tap_select0 ... tap_select6 trim_mode0 trim_mode1 cmp_inp cmp_inn | one string of 160 equal rppd units from vcc to each pad, tap k at k/160 of vcc - Vpad; trim_mode picks the strings and the comparator inputs, and 0 (mission mode) floats the strings behind 10 kΩ. In tx_slice it sits on padp and padn and feeds the comparator on cmp_inp and cmp_inn |
| trim_comparator | vcc vdd gnd vbt inp inn cmp_clk cmp_offset0 ... cmp_offset4 cmp_out | hv nmos preamp from vcc folded to vdd, double-tail latch on the rising edge of cmp_clk, SR latch on the output; cmp_offset is offset binary (16 adds nothing). In tx_slice it takes vbt from bias and reads the ladder |

## Lines and taps

Symbol 4q + ℓ travels on line ℓ. Line ℓ has an msb and an lsb pair, D (from mux4_cml) and L (from
latch_cml). The selector input k of each tap is wired to:

| Tap | Input k | Polarity |
|---|---|---|
| c(-3) | D k | inverted |
| c(-2) | D k-1 | true |
| c(-1) | D k-2 | inverted |
| c(0) | L k+1 | true |
| c(1) | L k | inverted |

Indices are modulo 4. D ℓ moves inside window ℓ-1, ideally 31 ps after its start, and L ℓ moves at
the start of window ℓ+2.

## Loads that each output must drive

| Output | Load |
|---|---|
| mux4_cmos q | one level_shifter input, 10 fF of wire |
| level_shifter out | one mux4_cml input pair, 15 fF of wire a side |
| mux4_cml out (D) | three selector inputs and one latch_cml input, 30 fF of wire a side |
| latch_cml out (L) | two selector inputs (selector_main and c(1)), 30 fF of wire a side |
| selector out | one tap_output pair, 20 fF of wire a side |
| tap_output collectors | output_network and the channel, which block testbenches model as 100 Ω across the pads |
| clock_buffer w (each) | eight selector lower-stage bases, 30 fF of wire |
| clock_buffer wl (each) | eight latch_cml lower-stage bases, 30 fF of wire |
| clock_buffer kp/kn | eight mux4_cml retiming clock pairs, 40 fF of wire a side |

## Word and bit order

A clk250 period carries 64 symbols, s = 0 to 63 in time order, with msb = d[2s+1] and lsb = d[2s].
Symbol s leaves in 1 GHz frame k = s div 16, on line ℓ = s mod 4, in the mux4_cml quarter
q = (s mod 16) div 4. The mux4_cmos of line ℓ, bit b and quarter q takes d[2(16k + 4q + ℓ) + b] on
its input k.

## Crossed corners

The four locked corners pair slow process with low supplies and fast process with high supplies.
To find blocks that depend on that pairing, every block testbench was also run once at five crossed
corners. They are not locked corners and are not part of sign-off. `python3 benches/blocks/crossed.py
CORNER RUN` writes the corner header and the kit's .spiceinit into a run folder, and the testbench is
then run there as at a locked corner.

| Corner | MOS | Temperature | vdd | vcc | res, cap, hbt |
|---|---|---|---|---|---|
| slow_cold_high | ss | -20 °C | 1.26 V | 2.625 V | wcs |
| fast_hot_low | ff | 110 °C | 1.14 V | 2.375 V | bcs |
| fast_slow_passives | ff | 25 °C | 1.2 V | 2.5 V | wcs |
| slow_fast_passives | ss | 25 °C | 1.2 V | 2.5 V | bcs |
| fast_hot_high | ff | 110 °C | 1.26 V | 2.625 V | bcs |

Every figure below comes from the transistor schematic with estimated wire loads, one run a corner.
The limits are those of the locked corners: npn13G2 VCE at most 1.6 V, sg13_lv at most 1.32 V
between any two terminals, and the main tap's selectors settled to 5% within 50 ps of their
62.5 ps window. sel_tb compares 64 symbols a selector. cmlser_tb was run for 6 ns with a 2 ps step
ceiling and judged from 3 ns on, which gives two to seven moves a line. The locked corners are
listed for comparison, from the same testbenches and the same settings.

| Corner | sel_tb 5% settling, side / main msb / main lsb (ps) | symbol errors | largest npn13G2 VCE | largest sg13_lv difference | lowest selector tail | cmlser_tb smallest D margin (ps) | smallest L margin (ps) |
|---|---|---|---|---|---|---|---|
| slow_cold_high | 26.1 / 24.3 / 28.3 | 0 | 1.546 V | 1.013 V | 0.55 V | 19.0 (D2l) | 50.9 (L2m) |
| fast_hot_low | 23.0 / 22.5 / 24.5 | 0 | 1.270 V | 1.045 V | 0.63 V | 29.0 (D2l) | 53.4 (L2m) |
| fast_slow_passives | 28.9 / 26.6 / 29.6 | 0 | 1.468 V | 0.944 V | 0.52 V | 17.7 (D2l) | 50.3 (L2m) |
| slow_fast_passives | 17.7 / 18.6 / 20.6 | 0 | 1.380 V | 1.076 V | 0.60 V | 29.6 (D3m) | 53.9 (L2m) |
| fast_hot_high | 24.0 / 22.5 / 23.5 | 0 | 1.285 V | 1.280 V | 0.88 V | 29.4 (D2l) | 53.6 (L2m) |
| typical | 22.7 / 22.2 / 25.2 | 0 | 1.427 V | 1.010 V | 0.56 V | 24.7 (D2l) | 52.2 (L2m) |
| slow | 45.8 / 36.7 / 37.7 | 0 | 1.375 V | 1.007 V | 0.54 V | 15.1 (D2l) | 49.7 (L2m) |
| slow_cold | 25.8 / 25.4 / 28.4 | 0 | 1.523 V | 0.912 V | 0.32 V | 18.7 (D2l) | 50.7 (L2m) |
| fast | 16.5 / 17.1 / 19.1 | 0 | 1.422 V | 1.154 V | 0.65 V | 28.8 (D3m) | 54.3 (L2m) |

The VCE and sg13_lv figures include the clock_buffer in sel_tb. The plan's budget for a line margin
is 12 ps.

| Corner | cmos_tb window errors | switch drain | cascode VCE | out_tb full swing (Vppd) | code steps 1 to 50 | output VCE, sg13_lv drain | return loss at 8 GHz | bias_tb vbt, 1 µm tail |
|---|---|---|---|---|---|---|---|---|
| slow_cold_high | 0 of 320 | 1.24 V | 1.51 V | 0.815 | 1.89 to 2.20%, 0 reversed | 1.27 V, 1.04 V | 8.5 dB | 0.902 V, 103 µA |
| fast_hot_low | 0 of 320 | 1.10 V | 1.40 V | 0.789 | 1.85 to 2.18%, 0 reversed | 1.16 V, 0.81 V | 10.2 dB | 0.872 V, 103 µA |
| fast_slow_passives | 0 of 320 | 1.17 V | 1.45 V | 0.852 | 1.87 to 2.22%, 0 reversed | 1.24 V, 0.84 V | 8.3 dB | 0.801 V, 105 µA |
| slow_fast_passives | 0 of 320 | 1.18 V | 1.43 V | 0.743 | 1.89 to 2.20%, 0 reversed | 1.23 V, 1.03 V | 10.6 dB | 0.931 V, 102 µA |
| fast_hot_high | 0 of 320 | 1.21 V | 1.56 V | 0.807 | 1.85 to 2.18%, 0 reversed | 1.16 V, 0.82 V | 10.3 dB | 0.873 V, 104 µA |

sel_tb found no wrong symbol and cmos_tb no wrong sample at any crossed corner, and no device went
past its limit. The closest are the window followers of selector_main at slow_cold_high (VCE
1.546 V), the level shifter's npn13G2 cascode at fast_hot_high (VCE 1.56 V) and the select
followers' tails in clock_buffer at fast_hot_high (1.280 V). cmlser_tb measures line timing only,
not the order of the data. At slow_fast_passives the full swing is 0.743 Vppd, 7% under 0.8 Vppd,
and the cause was not traced. The code steps are shares of each corner's own full swing and stay
inside 2% ±1%. With slow passives the return loss at 8 GHz is 8.3 to 8.5 dB, as at the locked slow
corners. bias_tb's start-up ran 10 ns and, as at the locked corners, vbt and vbd had not settled by
then. The cmlser_tb run at slow_cold_high was run to its end separately, with the same 6 ns and
2 ps ceiling (clock_buffer 36.9 mA, mux4_cml 2.8 mA from 3 to 6 ns).

## Hot corners with a high supply

The data bases of a selector sit at a fixed share of the pin voltage, while the window clocks sit
one VBE below vcc. So the window devices lose VCE as vcc and temperature rise, and no locked corner
is hot with a high supply. Two corners cover the case: hot_high (tt, 110 °C, vdd 1.26 V,
vcc 2.625 V, typical passives) and slow_hot_high (ss with res, cap and hbt wcs as at slow, at the
same temperature and supplies). signoff/selector_main.toml defines them, and signs off the
selector there. benches/corner_header.py reads them from that file by name, so
`python3 benches/selector.py --corner hot_high` and `python3 benches/lane.py --corner hot_high` set
up there, and `python3 benches/blocks/crossed.py CORNER RUN` writes their header for a block
testbench.

At VCE 0.5 V the npn13G2 fT at the selectors' 2.3 mA is 294 GHz at 25 °C and 219 GHz at 110 °C,
against 350 and 301 GHz at 1.0 V (tables/npn13g2_ft_vce05.csv and tables/npn13g2_ft.csv). Above
2.5 mA it falls steeply at 0.5 V.

The window device's VCE and the data device's add up to the low output level less the tail
voltage. The low output is vcc less 0.7 V of load drop and the tail is vcc less two VBE, so the sum
is about two VBE less 0.7 V whatever the supply, about 1.0 V at 110 °C. Both devices can't have
0.7 V at once. Only lower window clocks or a higher P level would give them more, and clock_buffer
and tap_output set those. The divider chooses the share between the two.

With the divider at 16% of the pin voltage, the lane and the main tap's extracted selector met
every limit at both hot corners (first table). The side selector in sel_tb, though, took 62.3 ps to
settle at slow_hot_high, with its window devices at 0.44 V and its data devices at 0.55 V. The side
taps' divider now takes 12% (selector_shift), which moves about 0.1 V from the data devices to the
window devices. selector_main keeps 16%, since its figures meet their limits and its divider is
drawn.

| Figure, 16% divider | hot_high | slow_hot_high | Limit |
|---|---|---|---|
| selector_main settling to 5%, extracted | 29.3 ps | 41.3 ps | 50 ps |
| selector_main window devices, smallest VCE while on, msb and lsb | 0.387 and 0.397 V | 0.402 and 0.413 V | |
| selector_main data devices, smallest VCE while on, msb and lsb | 0.545 and 0.545 V | 0.537 and 0.538 V | |
| lane, symbol errors | 0 in 128 | 0 in 128 | 0 |
| lane, far-end eye | 61.9 mV, 0.517 UI | 59.8 mV, 0.530 UI | 40 mV, 0.3 UI |
| lane, line margin | 21.4 ps (D1l) | 14.5 ps (D1m) | plan budget 12 ps |
| lane, largest output VCE | 1.171 V | 1.219 V | 1.6 V |
| lane, side selectors' window VCE while on | 0.347 to 0.397 V | 0.363 to 0.401 V | |
| lane, side selectors' data VCE while on | 0.538 to 0.596 V | 0.496 to 0.570 V | |
| sel_tb, side selector settling | 31.2 ps | 62.3 ps | |

The selector_main figures come from benches/selector.py on the extraction of
`signoff run signoff/selector_main.toml`, run by hand with the corner's header through the
SIGNOFF_ variables. The same run at slow gave signoff's own 46.2 ps. The lane figures come from the
schematic selector. At both hot corners the lane deck stopped 7.5 ps after the clocks' start (NaN
in an output device's self-heating, then a time step too small), so these runs, and those in the
next table, add a breakpoint every picosecond over the first 400 ps of clocks. A VCE while on is the
smallest over the times when the device's window clock is the highest.

With the 12% divider, sel_tb and the lane gave the figures below. The lane's figures barely moved.
At hot_high sel_tb found no operating point (gmin and source stepping failed on a clock_buffer
follower, with and without the old operating point as a start), so hot_high has the lane only. The
16% figures at slow, slow_cold and fast are those of the crossed-corner table above.

| sel_tb side selector | typical | slow | slow_cold | fast | slow_hot_high |
|---|---|---|---|---|---|
| settling, 16% divider | 22.7 ps | 45.8 ps | 25.8 ps | 16.5 ps | 62.3 ps |
| settling, 12% divider | 22.0 ps | 40.4 ps | 24.9 ps | 17.6 ps | 38.9 ps |
| settling, 12% divider and tap_output's neutralising capacitors | 23.0 ps | 42.4 ps | 26.9 ps | 17.6 ps | 40.0 ps |
| settling, 12% divider, tap_output_pairs as in tx_slice | 22.0 ps | 40.4 ps | 24.9 ps | 17.6 ps | 38.9 ps |
| window VCE while on, 12% | 0.576 V | 0.554 V | 0.649 V | 0.565 V | 0.526 V |
| data VCE while on, 12% | 0.540 V | 0.468 V | 0.528 V | 0.599 V | 0.469 V |
| symbol errors, 12% | 0 | 0 | 0 | 0 | 0 |

For the tap_output_pairs row the deck that benches/blocks/sel_tb.py writes was run with its side tap's
call changed to tap_output_pairs, since the script still gives that tap the neutralising capacitors.

| Lane with the 12% divider | hot_high | slow_hot_high | slow |
|---|---|---|---|
| symbol errors | 0 in 128 | 0 in 128 | 0 in 128 |
| far-end eye | 61.7 mV, 0.518 UI | 59.7 mV, 0.530 UI | 56.1 mV, 0.535 UI |
| line margin | 21.1 ps (D1l) | 14.0 ps (D1m) | 13.5 ps (D1m) |
| largest output VCE | 1.171 V | 1.219 V | 1.185 V |
| side selectors' window VCE while on | 0.422 to 0.489 V | 0.439 to 0.501 V | 0.469 to 0.532 V |
| side selectors' data VCE while on | 0.457 to 0.509 V | 0.404 to 0.474 V | 0.416 to 0.479 V |

The lane at slow was run standalone, so its eye is not comparable with signoff's 52.1 mV at 16%,
which reads the extracted selector. The lanes at typical, slow_cold and fast were not rerun with
the 12% divider. A lane deck cost 1218 to 1341 CPU seconds. selector_main's settling at the locked
corners with the new dividers on its input lines, from the same extraction, is 21.3 ps at typical,
46.3 ps at slow, 22.6 ps at slow_cold and 16.0 ps at fast, against 21.3, 46.2, 22.6 and 16.0 ps
before.

The lane deck now carries the damped 200 GHz sine and the picosecond breakpoints over the first
400 ps of clocks itself. Run as committed at hot_high (`python3 benches/lane.py --corner hot_high`,
schematic selector, the new tail_dac and the 12% divider, but mux4_cml's retiming output as it was
before its 1.75 mA slave), it gave 0 errors in 128 symbols, a far-end eye of 66.2 mV and 0.551 UI,
windows of 62.41 to 62.55 ps, a line margin of 22.7 ps, rlm_pads 0.967 at trim code 8 and a largest
output VCE of 1.170 V, for 1395 CPU seconds of deck. With mux4_cml's new retiming output as well,
the committed deck gave the figures below.

| Lane, committed deck | hot_high | slow_hot_high |
|---|---|---|
| symbol errors | 0 in 128 | 0 in 128 |
| far-end eye | 66.1 mV, 0.550 UI | 66.8 mV, 0.558 UI |
| line margin | 22.9 ps | 27.4 ps |
| D-line settling margin at the c(-3) and c(-2) reads | 10.6 ps | 1.2 ps |
| windows w0 to w3 | 62.41 to 62.55 ps | 62.42 to 62.57 ps |
| rlm_pads at trim code 8 | 0.966 | 0.967 |
| largest output VCE | 1.170 V | 1.221 V |
| lane deck CPU | 1162 s | 1153 s |

Fed by latch_cml cells instead of the stand-in currents, the extracted selector_main missed at slow
(62.0 ps). tap_output then gained neutralising capacitors (doc/failures.md). Since then,
signoff/selector_main.toml runs the selector bench at hot_high and slow_hot_high as well as the four
locked corners, so the case is judged in CI. `signoff run signoff/selector_main.toml` gave the
following, on the extraction, 40 PRBS7 symbols a selector with no errors:

| selector_main settling to 5% | typical | slow | slow_cold | fast | hot_high | slow_hot_high |
|---|---|---|---|---|---|---|
| msb | 17.0 ps | 36.6 ps | 18.5 ps | 12.6 ps | 23.0 ps | 33.2 ps |
| lsb | 19.9 ps | 37.9 ps | 21.7 ps | 15.2 ps | 25.8 ps | 35.0 ps |

The lane was not rerun at the hot corners with the neutralising capacitors.

