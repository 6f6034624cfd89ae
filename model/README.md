# Link model

The link model estimates the channel operating margin (COM) of the long channel from the
transistor driver. At each corner, short ngspice runs of the driver as wired in tx_slice give
every tap's pulse at the pads, the four static levels and the output impedance. The model moves
those pulses through our own RLGC channel (model/channel.py) into the reference receiver of the
specification, a CTLE and a DFE, and computes COM at a detector error ratio of 1e-4. A full grid
search over the FIR codes and the CTLE gain picks the codes that training starts from.

Figures from the model are estimates. They assume the noise and jitter below, they carry no
crosstalk, and the channels are the project's own models, not those of any standard.

## Block simulations (blocks.py)

Each tap has a run of its own, with that tap at its largest code (3, 6, 17, 50 or 5) and every
other tap at code 0. A deck holds bias, clock_buffer, the eight latch_cml, one retiming flip-flop
of mux4_cml (mux4_cml_retime, with the mux's vbt decoupling) for each of the eight D lines and
tx_driver, with the static pins on the kit's tie cells and a 100 Ω bench receiver across the pads.
The calls of clock_buffer, the latches and tx_driver, and the clock pair of each retiming flop,
are read from circuits/tx_slice.spice, so a deck is wired as the slice is. The latch window
outputs of clock_buffer therefore carry the eight latches, kp and kn carry the eight retiming
flops, and every D line carries its three selector inputs, its latch and the flop's own wire.

| Run | Codes | What it gives |
|---|---|---|
| tap_m3, tap_m2, tap_m1, tap_p1 | the tap alone at 3, 6, 17 or 5 | eight isolated pulses: one symbol on each of the four lines, msb alone and then lsb alone |
| tap_0 | c(0) alone at 50 | the eight pulses of c(0), then the four static levels and the output impedance |

No deck has an operating point. As in the lane, the supplies ramp over 2 ns from uic with every
clock and line source held, and the clocks start at 360 ns, once vbd, which carries about 16 pF of
DAC reference gates, is within 1% at every corner. KLU is used, which is safe because no
operating point is solved. The 4 GHz clocks come through 50 Ω with 25 ps edges. The 1 GHz framing
input c1g runs as the level shifter gives it (1 kΩ and 15 fF, 40 ps edges, 200 ps after each frame
starts). The input of each retiming flop stands for the select tree's last stage, which swings
0.26 V from its 0.3 mA load (about 870 Ω) with 30 ps edges. Symbol n sits on line n mod 4's input
from 3 UI before its slot to 1 UI after it, so the flop samples it in the middle and the D line
moves inside window n - 1, as in the lane. The L lines come from the latches themselves.

We first ran the whole mux4_cml on every line, with its 32 inputs from level-shifter sources, and
one tap's deck took 452 s of CPU at typical (7 ns of clocks). Only the retiming flop sets a D
line's edge and load, and the capture flops and select tree (66 of the mux's 78 npn13G2) only
decide which value it samples, so the decks carry the flop alone.

For 500 ps from the clocks' start two 1 pF capacitors on 50 GHz sines in quadrature, connected to
nothing else, bound the time step by truncation error, and after that a 40 GHz pair does. A 25 GHz
pair after the start stopped the slow corner. The damped 200 GHz sine and the 1 ps breakpoints
of the lane's start are left out: they made about 60% of the time points of a 4.4 ns deck, and slow
starts without them. The maximum step is 2 ns. It matters only where no limiter runs, mostly in the
hold, whose time points it about halves. The lane's 1 ns gave the same pulses within 0.006 mV, and
5 ns stopped the c(1) run at typical while the bias settled.

Pulses are seven symbols apart from symbol 12, so that they walk the lines 0, 3, 2, 1 for the
msb and again for the lsb, and after the last one the lines rest at symbol 0 for 16 symbols. Each
pulse's D window is found in the run itself: the side windows' hand-overs come from w0 to w3, and
the D window of a symbol is the window of its line's index whose middle the isolated symbol covers
on its D line. The first pulse is the first positive stretch of its line, and the others must sit
their symbol distance from it.

Every pulse is measured against the idle level of the pads. Each window hand-over leaves a glitch
of a few mV at the pads, the same in every clock period, and the idle level and its glitches drift
by a few tenths of a mV over a run (0.3 mV in the c(0) run at typical). So we take a clock
period's template of the idle pads from two periods before the first pulse's D window up to its
cut, and another over the last clock period of the quiet stretch, and we take their linear
interpolation in time out of the whole run.

A pulse is cut from 2 UI before its cursor window until the run's last pulse, which has nothing
after it, leaves less than 0.5% of its peak (rms over every later UI of the quiet stretch up to the
late template), but at least 4 and at most 8 UI after the window. A tail that is still above 0.5%
at 8 UI fails the run. c(-3) needs 6 UI, because the idle taps' selectors read its lines in the
four windows after its own and kick the pads each time (1.7% of its peak in the sixth UI at
typical), c(-2) 5 UI and the others 4 UI. A cut longer than 5 UI reaches into its successor's, so
there the earlier pulse is taken as the last pulse's tail scaled by the ratio of their peaks, and
that share is subtracted from the later cut. The axis runs from 2 UI before the D window to 12 UI
after it, and a pulse is zero outside its cut. The lane prints where each tap's cut ends.

The earlier plan cut every pulse at 4 UI and took its baseline over the UI before the cut. That UI
lay on the previous pulse's last kick, about 2.4% of it for c(-3), so the peak spread over the
lines (1.67 to 2.47% at the four corners) measured the plan and not the lines (design review W1).
With the idle level, the block decks at typical (schematic selector, run standalone) gave a peak
spread of 0.085%, where the earlier plan read 1.96%.

Every line moves in every deck, because the L lines are latched copies of the D lines, so the
other taps carry no current while one is probed. The pads therefore sit above their working common
mode in the runs of the side taps (at 3 codes of c(-3) only 1 mA flows). In the decks before
these, the rest of the 50 codes sat on taps that read held lines.

The levels come from the c(0) run, which has the static codes (c(0) at 50). After the last pulse
the lines carry eight symbols of 3, then of 2, then of 1, and each level is the pads' mean over
the last clock period of its run, read three UI after the D windows (c(0) reads its symbol three
windows on). Level 0 is the mean over the clock period before the first pulse's baseline. The
levels are means with the clocks running, so the hand-over glitches are in them. With symbol 1
on every line the clocks then stop in window 0, and 1 ns later a ±1 V step through two kit
resistors of about 5 kΩ drives a differential current of about 0.2 mA into the pads. The current
is measured at the pad end of each resistor. The output resistance is the settled step's dV/dI
less the 100 Ω load. The admittance at 2, 4, 6 and 8 GHz is the ratio of the spectra of dI/dt and
dV/dt over the step, less the load, and the capacitance is the mean of Im(Y)/ω there, as the ac
sweep of the earlier static deck took it. Both are given as before, the differential resistance
and the capacitance of one leg.

The pulses of one tap must agree across the four lines and the two bits (design review S1). The
bench prints the worst tap's figures: the spread of the eight pulse centres (midpoint of the
half-height crossings) in UI, the largest distance of one line's peak from the four-line mean in
percent, and the smallest and largest msb over lsb. The tolerances are 0.25 UI, 5% and 2 ± 15%.
A mis-rotated selector input or an msb/lsb swap breaks them.

## Link and receiver (link.py)

The driver is taken as a Norton source behind its measured output impedance (the 100 Ω bench
load fixes the source current, which then drives the channel's input impedance). The far end
is 100 Ω differential with 200 fF on each leg. The channel's bulk delay is taken out, and the model
works on a grid of 32 samples a UI over 256 UI.

The steps follow the channel operating margin of IEEE Std 802.3-2022, Annex 93A. The equation
numbers here and in link.py are that annex's, taken from the public COM reference code of IEEE
802.3 and from the PyChOpMarg implementation, which label their steps with them. The annex's own
text was not read. The settings that the annex leaves open come from the DFE reference-model
contribution, which was read. The model's tests check known answers of these equations, not
agreement with either implementation.

| Step | Annex 93A | In link.py |
|---|---|---|
| CTLE H_ctf and receiver filter H_r | 93A.1.4 | `ctle`, `noise_filter` |
| Pulse at the sampler | 93A.1.5 | `tap_pulses`, `combine` |
| Sampling point (Mueller-Muller), DFE by zero forcing, FOM with sigma_TX, sigma_ISI, sigma_J and sigma_N | 93A-25 to 93A-36 | `mueller_muller`, `dfe_coefficients`, `variances`, `figure_of_merit` |
| Transmitter noise sigma_TX² = h(t_s)² 10^(-SNR_TX/10) | 93A-30 | `transmitter_variance` |
| Interference distribution | 93A-39, 93A-40 | `interference_pdf` |
| Gaussian noise of sigma_TX, sigma_RJ and sigma_N, dual-Dirac jitter p_DD | 93A-41 to 93A-43 | `gaussian_sigma`, `gaussian_pdf`, `jitter_pdf` |
| Interference and noise combined, A_ni at DER_0 | 93A-37, 93A-45 | `total_pdf`, `noise_amplitude` |
| COM = 20 log10(A_s / A_ni) | 93A.1 | `com_of_cursors` |

| Setting | Value | Source |
|---|---|---|
| CTLE | g_DC -20 to 0 dB in 1 dB steps, f_z = f_p1 = 6.4 GHz, f_p2 = 16 GHz | specification |
| DFE | b_max(1) = 0.85, b_max(2..N_b) = 0.3, N_b = 24 | specification; N_b from the Table 93A-1 settings in the DFE reference-model contribution |
| receiver filter | fourth-order Butterworth at f_r = 0.75 f_b (12 GHz) | Table 93A-1 settings in that contribution |
| noise and jitter | SNR_TX 33 dB, eta_0 8.2e-9 V²/GHz, sigma_RJ 0.01 UI, A_DD 0.02 UI | specification |
| error ratio | DER_0 1e-4, PAM4 | specification |
| level mismatch | R_LM from the four static levels (untrimmed) | block simulation |

The transmitter noise and the jitter are those of the annex. The transmitter noise is
sigma_TX² = h(t_s)² 10^(-SNR_TX/10), where h(t_s) is the line's own cursor after the receiver
filter and the CTLE, so at SNR_TX 33 dB it is 5e-4 of the cursor's square. h_J(n) is the slope of
the pulse at each cursor in V/UI. The random jitter adds sigma_RJ² sigma_X² times the sum of
h_J(n)² to the Gaussian. The dual-Dirac jitter is a distribution of its own, p_DD, built like the
interference: each cursor A_DD h_J(n) takes the four PAM4 levels with equal probability, and the
cursors' distributions are convolved. Two jitter cursors of 6 mV and 1 mV, for example, give 16
points of 1/16 each between -7 and +7 mV. p_DD is convolved with the Gaussian and then with the
interference, and A_ni is read where that distribution reaches DER_0.

One choice goes beyond the annex. The four lines are not averaged away: the sampling point and the
DFE are set on the mean pulse of the four lines, but each line's own interference is kept, and COM
is the worst of the four. A tap that reads the wrong line in one window therefore shows in COM
(design review R8).

The grid search covers every code within range (c(-3) 0 to 3, c(-2) 0 to 6, c(-1) 0 to 17, c(1) 0
to 5, and c(0) = 50 less their sum, 3024 sets) at every g_DC. The best worst-line figure of merit
wins, and only the winner's COM is computed from the full distribution. It takes about 7 s of CPU.

## Functions for other parts

| Function | Returns |
|---|---|
| `grid_search(pulses, channel)` | `(codes, com_db)`: the best codes as `{"m3", "m2", "m1", "0", "p1"}` unsigned counts, and their COM |
| `com_db(pulses, channel, codes)` | COM in dB of given codes, with the best g_DC |
| `evaluate`, `search` | the same with g_DC, FOM, each line's COM and the DFE taps |
| `eye_height_mv(pulses, codes, channel="short", symbols=None)` | the smallest of the three far-end eyes in mV at the best phase, with no receiver: of a periodic pattern of PAM4 levels 0..3 from each line's msb and lsb pulses, or the worst case of any pattern without `symbols`. The short channel defaults to the short preset's 60% swing |
| `eye_height_mv(..., symbols, compared=slice)` | the same for a pattern sent once, with level 0 on the lines before and after it, judged only at the compared positions |
| `blocks.simulate(header, netlist, vcc, folder, corner)` | `(pulses, checks)`: the `Pulses` of the corner and the S1 check of each tap |
| `blocks.run_decks(header, netlist, vcc, folder, taps)` | a `TapRun` for each named tap: its pulses per code, and for c(0) the levels and the output impedance as well |
| `agreement.model_eye_mv(header, netlist, vcc, folder, codes)` | the model's short-channel eye in mV for the lane's codes and PRBS13 pattern, from the full `Pulses` of `blocks.simulate` |

`channel` is "short" or "long", or a transfer on the model's frequency grid. Codes must satisfy
c(0) = 50 less the side codes, and any other input fails with `ModelError`.

## Running

Under signoff the lane bench (benches/lane.py) runs the block decks at each corner, one ngspice
run at a time, and prints COM on the long channel with the searched codes (com_code_TAP, apart
from the trained codes that the lane prints as code_TAP), the S1 figures and the cut of each tap,
before it goes on to training, the trim run and the lane deck. `make model`, which is
`python3 benches/lane.py --corner typical --model`, stops after COM. For c(0) it also prints
main_tail_pct, the largest rms of c(0)'s last pulse in a UI after 4 UI in percent of its peak, and
COM of the same codes with c(0) cut at 4 UI and at 8 UI (com_main_cut4_db, com_main_cut8_db). The
lane adds the model eye's error with c(0) cut at 4 and 8 UI.

`python3 benches/model.py --corner typical` runs the same block decks in build/model/typical (two
ngspice runs at once) and prints COM, the codes found, the S1 figures and the CPU seconds. It exits
non-zero when a run fails or a figure cannot be computed, and leaves the S1 figures to their rows.
`--taps m1` runs only the decks of the named taps, prints their S1 figures and exits 1 with "the
driver's lines disagree" when one is out of tolerance, which is the command of
fault_c_m1_rotation. `--pulses build/model/typical/pulses.npz` repeats the model part on the pulses
of an earlier run, and `--bathtub FILE` draws the bathtub. The tests are tests/test_link.py,
tests/test_blocks.py and tests/test_agreement.py.

The lane runs `agreement.model_eye_mv` after its own deck. It judges the same 128 PRBS13 symbols
as the lane, with the symbols before them sent on the lines as the lane sends them, so the eye
depends on the lane's pattern and not on a periodic repeat of it. The model's eye is the best
common phase for the three eyes on a 1/32 UI grid, where the lane takes each eye at its own best
phase on a 1/64 UI grid.

## Results

Model estimates from the lane bench of the clean-clone `signoff run` of 9dbc9d0, whose block decks
read the extracted main-tap selector, with the idle-level pulse plan. COM is on the long channel
with the grid-searched codes. The line figures are the worst tap's, R is differential and C is a
leg. The cuts ended 6, 5, 4, 4 and 4 UI after the cursor window for c(-3) to c(1) at every corner.

| Corner | COM (dB) | Codes c(-3), c(-2), c(-1), c(0), c(1) | g_DC (dB) | R_LM | Line figures: centre spread, peak spread, msb/lsb | Outer level (mV) | R (Ω) | C (fF) | c(0) after 4 UI | COM, c(0) cut at 8 UI | Block decks CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 10.21 | 0, 0, 3, 46, 1 | -20 | 0.9975 | 0.025 UI, 0.11%, 1.967 to 2.001 | 396.9 | 101.0 | 306.1 | 0.033% | 10.21 | 616 s |
| slow | 9.75 | 0, 0, 4, 46, 0 | -19 | 0.9905 | 0.029 UI, 0.44%, 1.932 to 2.007 | 384.1 | 123.3 | 337.0 | 0.096% | 9.71 | 580 s |
| slow_cold | 10.12 | 0, 0, 4, 46, 0 | -19 | 0.9986 | 0.030 UI, 0.35%, 1.971 to 1.999 | 387.8 | 109.8 | 328.9 | 0.035% | 10.13 | 695 s |
| fast | 10.30 | 0, 0, 3, 47, 0 | -20 | 0.9985 | 0.022 UI, 0.14%, 1.968 to 2.001 | 392.6 | 90.9 | 279.1 | 0.055% | 10.30 | 712 s |

"c(0) after 4 UI" is the largest rms of c(0)'s last pulse in a UI after 4 UI, as a share of its
peak. With c(0) cut at 8 UI the model eye's error against the lane moved by -0.36, +0.13, -0.46 and
-0.25 points at typical, slow, slow_cold and fast (5.01 to 4.65%, 9.26 to 9.39%, 6.06 to 5.60% and
4.70 to 4.44%). The block decks of a `signoff sim signoff/lane.toml lane --corner slow` run of the
same decks, measured again with the earlier plan's extraction (baseline over the UI before each
cut, cuts at 4 UI), gave a COM of 9.79 dB and a peak spread of 2.09% on c(-3), against 9.75 dB and
0.17% with the idle level. Their model eyes agreed within 0.6 mV for both the codes trained before
(0, 0, 5, 40, 5) and after (0, 1, 6, 38, 5), so slow's larger model error comes with the new codes,
not with the plan.

The paragraphs and the variant table below were measured on the decks before the idle-level plan
(COM before the annex's noise terms, a 4 UI cut and 7 quiet symbols after the last pulse).

The table's runs used a 1 ns maximum step. With 2 ns, the same decks under the corner headers and
extracted netlist of `signoff sim`, run two or three at a time outside it, gave every figure in the table
to the digits shown, with pulses within 0.006 mV of the earlier ones. A corner then has about 13660
time points instead of 14550 and 3 to 4% fewer Newton iterations (53548 against 55728 at typical,
49975 against 51915 at slow, 62646 against 64932 at slow_cold and 63516 against 65575 at fast).
Scaled by the iterations, the CPU of the table becomes about 675, 830, 770 and 860 s. The CPU of
those runs themselves (730 to 1040 s) is not comparable, as the machine was busy. `signoff sim` at
typical with 2 ns gave the same figures in 692 s of ngspice CPU, against 702 s in the table.

The decks before these (operating points from nodesets, PWL lines through 150 Ω into 30 fF, the
other taps' codes on held lines) gave 11.87, 11.95 and 11.65 dB at typical, fast and slow_cold in
the clean-clone signoff run, line figures of 0.019 to 0.026 UI, 0.33 to 1.44% and 1.958 to 2.002,
and no figure at slow. The largest peak spread then came from c(-3) at every corner: its line 0
pulse was 1.8% above the four-line mean for the msb and 2.0% below it for the lsb at typical (2.4%
and 2.5% at slow_cold). A standalone run with the first pulse one or two clock periods later gave
the same peaks within 0.003 mV, so the start did not cause it. It came from the pulse plan, whose
baselines sat on the previous pulse's last kick (Block simulations above, design review W1). The levels are means with the
clocks running and sit 1 to 2% inside the earlier static ones (±404.9 and ±135.0 mV at typical).

A corner costs 12 to 15 minutes of ngspice CPU in the table, against a goal of 4. Those runs
shared the machine with other benches, and the same decks ran 10 to 25% faster on a quieter one
(653 s at typical, and 716 s for a whole signoff sim at slow). The time points do not depend on
the corner: the c(0) run has about 4050 and each of the other four about 2600, of which about 400
went to the 360 ns settle with a 1 ns maximum step, and about 220 go to it with 2 ns. A point takes 3.6 (slow) to 4.5 (fast) Newton
iterations. About 80% of the time is device evaluation, about 11.5 ms an iteration for about 480
npn13G2, 700 PSP MOSFETs (530 of them in the five tail DACs, idle or not) and 340 r3_cmc resistors.
KLU factors in 10% of the time and solves in 3%, where the default solver took twice as long to
factor. The pads are shared, so the five taps need five code settings, and their 40 isolated
pulses need 17.5 ns of clocks at about 2 ps steps: some 8400 time points and 380 s of device
evaluation before any settle. Four minutes is out of reach with the transistor driver in these
decks. In the clocked part of the c(-3) run at typical, half the steps sit at the 40 GHz limiter's
3 to 4 ps and a third are under 1.5 ps, bunched around the clock edges, and none of the variants
below that keeps the figures saves more than a few percent, so a corner stays above 10 CPU minutes.
The cost was measured on these variants (the c(-1) deck unless named):

| Decks | Corner | ngspice CPU of one deck | Outcome |
|---|---|---|---|
| whole mux4_cml on every line, the lane's start (damped 200 GHz sine, 1 ps breakpoints) | typical | 452 s for 7 ns of clocks | about 38 minutes a corner |
| retiming flops, the lane's start | typical | 293 s, c(0) 360 s | the start took 3000 of 4800 clocked points |
| retiming flops, 50 GHz pair throughout, 5 ns maximum step | slow | 128 s, c(0) 191 s | runs |
| 50 GHz for 500 ps, then 25 GHz | slow | | stopped 0.69 ns after the clocks' start |
| 50 GHz for 500 ps, then 40 GHz, 5 ns maximum step | slow, typical | 106 s | the c(1) deck at typical stopped at 38 ns |
| 50 GHz for 500 ps, then 33 GHz, 1 ns maximum step | slow | 103 to 110 s, c(0) 169 s | all five run, but the c(-1) pulses moved by 0.17 mV rms (1.8 mV at most) against 50 GHz, twice the 40 GHz figure |
| 50 GHz for 500 ps, then 40 GHz, 1 ns maximum step | typical | 115 s, c(0) 178 s | 653 s a corner |
| the same with a 2 ns maximum step (kept) | all four | 177 time points and 370 to 440 iterations fewer a deck | 6% fewer time points and 3 to 4% fewer iterations a corner, pulses within 0.006 mV |
| pulses five symbols apart | slow | 111 s, c(0) 183 s | the pulses moved by 0.3 to 0.8 mV rms and up to 3.9 mV on c(-3)'s 33 mV peak, because the idle taps' selectors kick the pads for up to 4 UI after the cursor (3.6 mV at 3.1 UI in the c(-3) run) and the kick then falls inside the next cut |
| first pulse at symbol 8, ripple from 5 UI before its D window | slow | c(0) 195 s against 205 s | c(0)'s tails moved by 0.3 to 0.8 mV (0.65 mV rms) and COM fell from 11.39 to 10.81 dB |
| 36 GHz after the start | slow | 130 s, 2663 time points against 2635 | no gain, 28 more time points |
| trtol 12, or reltol 2e-3 | slow | | stopped 0.75 or 0.63 ns after the clocks' start on an idle c(1) output device |
| clock legs from behavioural sources on the same PWL, so that their corners set no breakpoints | typical, c(-3) | 2265 time points against 2390, 9188 iterations against 9419 | 2.5% fewer iterations, with the pulses moved by 0.03 mV rms (0.36 mV at most) |
| abstol 1e-10 | slow | 125 s, 9372 iterations against 9408 | no gain |
| every named node from a hold-only run by `.ic`, supplies at full value from the start, 20 ns hold | slow | | stopped at the first time point, because the internal nodes of npn13G2 and PSP take no `.ic` and start at 0 V |
| vbd, vbt, iref and their capacitors' inner nodes by `.ic`, with or without the DAC reference and gate nodes, supplies ramped | slow | | stopped during the ramp on an idle c(1) output device, with vbd already down from 0.498 to 0.094 V |
| vbd alone by `.ic`, supplies ramped | slow | 15.5 s for the hold, as before | vbd was back at 0.037 V after 10 ns, because the inner node of its MIM capacitor starts at 0 V |

COM on the long channel follows offsets of a few tenths of a mV in c(0)'s tails. Moving the
ripple's quiet stretch alone, which moved c(0)'s pulses by 0.11 mV rms, left COM at slow within
0.001 dB, but the earlier first pulse above moved it by 0.58 dB. Under KLU, ngspice also refuses
`.ic` on a node with no diagonal entry in the matrix (the limiter gates and the selectors' cm nodes).

With the mis-rotated c(-1) input of tests/faults/c_m1_rotation.patch, `python3 benches/model.py
--corner typical --taps m1` prints a centre spread of 1.95 UI and a peak spread of 102% and exits 1
with "the driver's lines disagree" after 125 s of ngspice CPU. On the clean tree it passes (0.026
UI, 0.08%, msb/lsb 2.003) in 127 s. With the 2 ns maximum step the faulty tree gives 1.95 UI and
102% again and exits 1, in 154 s on a machine busy with other runs.

The bathtub in doc/plots/bathtub_long_typical.png was drawn with the earlier decks. The short
preset's eye for the lane (`agreement.model_eye_mv`) now runs all five tap decks, about 11 CPU
minutes at typical, and was not rerun with them.
