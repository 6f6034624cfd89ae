# Design failures

Each entry is a failure met while building the lane, with its cause and the fix that went in.

## Lane

**No operating point for the whole lane.** The first lane run failed in the DC solution: dynamic
and true gmin stepping and source stepping all failed, and the transient op stopped on a
level-shifter npn13G2 with NaN currents. The lane is full of bistable CML latches and flip-flops
with no unique DC state. A 10 GΩ rshunt on every node did not help, with KLU or without.

**The lane stayed dead when started from ramped supplies.** Starting from zero (uic) with vcc and
vdd ramped over 0.5 ns and the clocks running at once, no tail carried current for the whole 17.6 ns
run: the pads sat at vcc, the window clocks were equal and every D and L line was flat. vbt charges
2.4 pF of decoupling and 0.5 pF of tail gates from the 100 µA reference through a 2 kΩ filter, and
vbd carries 15.7 pF of tail_dac reference gates fed by about 30 µA, with a time constant near 52 ns
once it is close. On the bias bench vbt settles within 1% in 78 to 82 ns and vbd in 252 to 273 ns
(typical and slow_cold). Initial conditions did not help, because ngspice started the internal
nodes of the kit's capacitors and the PSP devices' charges from zero, and a start-up circuit tried on
the bias cell alone could not settle vbd within 1% in 2 ns (the loop that senses the long reference
units has a right-half-plane zero near 125 MHz). The lane now ramps the supplies over 100 ps, holds
every clock and data source for 300 ns while the bias settles, and saves output only after that.
Power-up settling in 300 ns is slow for a real part and stays open.

**A 300 ns hold that took hours.** The first run with the bias hold gave no TMAX, and ngspice then
caps every step at TSTEP (1 ps), so the static 300 ns alone needed 300,000 steps. TMAX is now
100 ps. In the data phase the clock and data corners limit the steps far below that.

**The lane stops on an idle tap.** With the bias held for 300 ns, ngspice stopped with "timestep
too small" on the lsb output device of c(1) (xtapp1.xqln), which is at code 0 in the short preset,
at the first clock edge. A DC path on that emitter node was the first guess. The two entries below
found the real causes, floating static pins and the step size across latch regeneration. The idle
device is only the first one that ngspice names. A 100 kΩ rhigh bleed on every tail node, tried
at slow, stopped at the same instant as without it.

**Static pins floated in the lane.** The lane tied the code, trim and swing pins of tx_slice to
vdd in the call. ngspice 45 turns a node named like a .param into a node of its own, `{vdd}`, from
about the 100th node of a call, and tx_slice has over 200 ports, so every such pin floated. The
code switches sat at mid-rail and the five tails carried about 1 mA in all instead of 10 mA, which
is why slow_cold ran with 54 wrong symbols while every line was right. Each static pin now has its
own net and kit tie cell, and the lane stops when `listing expand` shows any node in braces.

**The lane stopped at the first clock edge.** With the pins tied, ngspice still stopped with
"timestep too small" within a nanosecond of the clocks' start, naming whichever npn13G2 came first
in its list. A reproducer (clock_buffer, bias and the FIR driver with the lines held, 7.6k
equations, started from its own operating point) stopped at 358 ps. The solver's steps grow to 5
to 12 ps between clock corners and land on regenerating CML latches, whose loop time constant is
near 1 ps. Newton then throws a latch node tens of volts off, the VBIC self-heating and
quasi-saturation terms return NaN, and every retry starts from that iterate. A step ceiling cures
it: the reproducer ran through 3 ns at 3 and 4 ps and stopped at 6 and 8 ps. 10 fF on every node
(cshunt) also cured it but loads every device, 1 and 3 fF did not, turning quasi-saturation off
only moved the stop. The ceiling is needed only while the clocks run, and a fixed TMAX would hold
the 360 ns bias settling to it too. A first try settled the bias in a run of its own and started
the data run from an operating point with every node held at that run's last values, but KLU
refuses to hold some of the nodes, and Sparse took minutes over that operating point. The lane
now bounds the steps by truncation error instead: from the clocks' start, two 1 pF capacitors on
their own 40 GHz sines in quadrature, connected to nothing else. In the reproducer that gave
steps of at most 3.4 ps and 2.4 ps on average, the same count as a fixed 3 ps TMAX, where one
sine at 20 GHz let steps reach 7.5 ps and stopped, and one at 60 GHz took 25% more steps.

**Lane run time.** A first run took 3 minutes for each nanosecond. Device evaluation was 80% of the
time (about 45 ms an iteration, mostly the PSP models of the CMOS serialiser and the r3_cmc
resistors), and matrix factoring most of the rest. KLU cut factoring and solving from 24 s to 6 s
on a 0.5 ns run. KLU is safe here only because the run skips the operating point. With the step
bound the data part is the cost: the typical run of 17.8 ns after the clocks' start took 2596 CPU
seconds (11,920 time points, 2,618 of them rejected, 0.17 s of device evaluation each), and the
360 ns hold about 100 s. The compared symbols now start half a word in and the latency is searched
over 21 symbols, which cut the run to 13.5 ns after the clocks' start: 2233 s at slow_cold and
2460 s at fast with the 60 GHz limiter, before the change to the quadrature pair.

**The slow corner stopped 141 ps after the clocks start.** At slow (110 °C), with one 60 GHz sine
bounding the steps, the lane stopped with "timestep too small" while ck0 fell for the first time,
with steps already near 2.5 ps. ngspice first reported NaN in the npn13G2 self-heating, then
singular matrices, so it is the same Newton failure as above. A limiter started 1 ns before the
clocks, Sparse, gmin of 1e-10 and bleeds on every tail node all stopped at the same instant. The
quadrature pair of 40 GHz sines takes steps of the same size on average but in another sequence,
and with it the slow lane runs through (0 errors in 128 symbols, 1653 CPU seconds). That passes,
but it shows that the ceiling has little margin at slow: a step that lands badly on a latch's
regeneration can still stop a run.

**The short-channel eye was 27 mV at slow, against 40 mV.** The lane ran the plan's short preset
(c(-1) 2 codes, c(0) 48, c(1) 0), and the training partner raised COM behind the reference receiver
on both channels. COM counts on the receiver's CTLE and DFE, but the short channel ends in the bench
receiver with no equaliser, so the codes were never aimed at the far-end eye. The link model on the
schematic pulses of typical, slow_cold and fast showed why: with c(1) at 0 no code set opens the
worst-case eye (best -10 mV at slow_cold), while c(1) at 4 or 5 codes opens it to 24 to 31 mV, and
the eye of the lane's 128 PRBS13 symbols rises from 29 to about 63 mV. The short-channel partner
now raises the far-end eye height (worst case of any pattern) and reaches c(-1) 4, c(0) 41, c(1) 5
from the preset, which the lane reads from model/trained_codes.json. With those codes the slow
lane gave 0 errors in 128 symbols and an eye of 56.4 mV and 0.521 UI.

**With c(1) on, the slow lane stopped 78 ps after the clocks start.** The first run with the trained
codes stopped with "timestep too small" on the c(1) tap's output device (xtapp1.xqln), whose tail
had been off with the preset. Runs of the first nanosecond at slow showed that the 40 GHz pair stops
there every time, while a 60 GHz pair, a 40 GHz pair with a decaying 60 GHz pair beside it, and a
50 GHz pair all pass (2.5 ns run for the last two). The 50 GHz pair costs about 18% more time points
than the 40 GHz one in the clocked part and is the cheaper of the two that passed 2.5 ns, so the
lane now bounds its steps with it (about 2.7 ps at most).

**The slow_cold lane stopped 100 ps into the power-up under signoff.** The supplies ramped from 0
over 100 ps, and at the ramp's end ngspice stopped with "timestep too small" on the c(-3) output
pair (xtapm3.xqmp). The same deck had run through standalone; signoff's netlist numbers the devices
in another order, which is enough to change the solver's path through such a start. The
supplies now ramp over 2 ns, and the signoff deck of slow_cold then runs through its first 20 ns.

## CML clocking and 4:1

**D moved only 16 ps into its window.** The first retiming clock path was as fast as the window
path. A second kp stage and a 0.6 mA output stage put D 28 to 29 ps into the window at typical.

**Single-level pairs saw VCE of 1.75 to 1.79 V.** A pair driven from E level with an idle load at
vcc sees two VBE. The summing pairs of the window generator are cascoded, and the kp pairs take the
clock inputs directly.

**The framing chain had about 10 ps of slack at slow.** Its flip-flops run at 0.5 mA instead of
0.3 mA, which gives 25 ps.

**c1g sampled on the wrong phase.** φ3's edge falls in the middle of the range in which c1g arrives
(100 to 300 ps after clk1g), so c1g is first sampled on φ1, whose edges lie either side of it,
and then enters the chain φ3, φ0, φ1, φ2.

**Follower and current-source drains near the limits.** By calculation a follower tail would reach
1.34 V at vcc 2.625 V and 110 °C, and a cascode-bias source would see 2.3 V. Larger drops above the
tails and a 1.3 V rppd drop fixed both before simulation (1.28 V simulated).

## Selectors and latch

**Upper data pair in saturation.** U-level bases against P-level collectors forward-bias the
base-collector junction by about 0.75 V, where fT falls to 7 to 14 GHz. Each upper base sits behind
a divider with a speed-up capacitor that drops it by about 0.4 V.

**Selector settling at the slow corner.** At 110 °C the selector output settles to 5% only at the
end of its 62.5 ps window, because the window clocks from the 1 mA followers of clock_buffer turn
triangular (the hand-over takes 21 ps). A faster stand-in generator gave 38 to 43 ps with the same
selectors. This is still open.

**Latch low level 351 mV below vcc at slow_cold.** The loads went from 146 to 140 Ω.

**Window clocks slow on both edges.** At slow the window clocks rose and fell at about 10 mV/ps.
The rise was set by the summing load nodes (0.6 mA into 410 Ω, about 30 ps for a step) and the fall
by one 1 mA follower per window driving 16 bases. The summing pairs now carry 1.2 mA into 167 Ω for
0.2 V steps, and each load drives its own 1.5 mA follower for the eight selectors and a 1 mA follower
for the eight latches. The side selector went from 62.4 to 47.8 ps at slow and from 32.2 to 26.8 ps
at slow_cold (sel_tb, schematic). The clock buffer draws 8.4 mA more and selector_main 5 mA more.

**The window devices' VBC could not be brought to +0.3 V.** It is about 0.16 vcc less the follower's
VBE plus the data device's, so it hardly moves with temperature (0.44 V at slow, 0.45 V at
slow_cold). The selector tails, one window clock VBE below, sit at 0.33 V at slow_cold and 0.55 V at
slow. A common 25 Ω above the window loads (tried on a copy) lowered the windows by 0.1 V and gave
0.37 V at slow, but it would leave the tails about 0.25 V at slow_cold, where a DC sweep of the tail
gives 1.88 mA instead of 2.24 mA. Only a window level that falls by about 0.2 V from -20 °C to 110 °C
would serve both, which needs a regulated load top and is not built.

**The main tap's lsb selector misses 5% on an isolated symbol at slow.** After three equal symbols an
isolated one reaches 91% of the settled level at the end of its window, although the divided input
and the window device's emitter have settled within 10 ps of the window start. The output creeps
over the whole window, which points at the data devices, whose base-collector junction is forward
biased by 0.35 V against the low output. The side selector, the same circuit on a lighter
load, settles in 47.8 ps. This is open.

**The creep came from the testbench's pads.** sel_tb loaded each tap with 50 Ω to vcc and
200 fF a side and left the far end out, so the main tap's 16 mA pulled a pad 0.8 V below vcc
instead of the 0.6 V that a floating 100 Ω far end allows. The on output device then sat at
VBC +0.4 V at 110 °C, the pads settled slowly, and the selector output followed them through the
output devices. The input divider was tried at 12% and 20% of the pin voltage (data devices' VBC
+0.42 and +0.22 V, window devices' VBC +0.37 and +0.55 V). The lsb stayed at 62.5 ps, and the msb
went from 57.1 ps to 57.2 and 62.6 ps. Holding the msb selector still brought the lsb to 46 ps. The bench now loads each tap with output_network and the channel's
100 Ω across the pads. At slow the main tap settles in 36.7 ps (msb) and 37.7 ps (lsb), and the
side selector in 45.8 ps. The circuits did not change.

**No operating point at fast process, 110 °C and vcc 2.625 V.** ngspice's gmin and source stepping
failed on the whole sel_tb deck (8.5 minutes), and the transient op stopped with NaN on every node.
clock_buffer alone and together with the selectors, with the latches or with selector_main converged
in 12 to 22 s, but the selectors and latches together did not. Newton started with vbt at zero and
every tail off. A nodeset of 0.85 V on vbt, within the 0.80 to 0.95 V it takes over the corners,
let true gmin stepping find the whole deck in 73 s. The circuits did not change. cmlser_tb has the
same nodeset.

## CMOS serialiser and level shifter

**select_gen too slow.** The first version put seven gate stages (about 70 ps each at typical) between
the clk1g falling edge and sel, which arrived 460 ps late, so window 0 was sampled 170 ps after sel0
rose and 128 of 320 samples were wrong. The q1/q2 decode now sits ahead of the select flip-flops,
whose slaves drive sel and selb at equal depth through stronger drivers.

**ck1b and ck1bb 56 ps apart.** The two chains were rebalanced and joined by a cross-coupled pair,
which brought them within 4 to 8 ps.

**An hv nmos pair cannot switch from vdd.** An 8 µm sg13_hv_nmos needs 1.22 V of VGS for 300 µA at
slow, which leaves its tail no headroom from vdd = 1.14 V. The level shifter uses an lv switch pair
under a cascode instead.

**An hv cascode slowed the shifter.** Its source swung 0.35 V between on and off, which left the tail
0.31 V at slow_cold and the delay at 260 to 370 ps. An npn13G2 cascode, whose emitter moves about
80 mV, replaced it.

**Cascode base taken from vcc.** The off emitter reached 1.6 V at fast, above the 1.32 V that sg13_lv
allows, because the base followed vcc. The base now sits at two VBE plus 0.35 V above gnd.

**Gate-drain kick.** The switch's turn-on lifted its drain to 1.5 to 1.6 V at fast. Half-width
neutralising devices cancel the kick, and the peak is 1.25 V.

## Output stage, tail DACs and bias

**DAC reference units copied 10 to 15% high.** Weak-inversion units (W = 0.5 µm, L = 2 µm) were too
sensitive to their drain voltage. They are now W = 0.3 µm, L = 6 µm.

**vbd ran 5 to 11% low.** Its copy in bias sat at a 0.5 V drain against the reference diode's gate
voltage. It is now cascoded to the reference's own gate voltage by an hv diode over an lv diode.

**The cascode stack starved at slow.** Fed by a resistor from vcc, it left its supply transistor
0.19 V at vcc = 2.375 V. It is fed from the pmos mirror now, with a 52 kΩ start-up resistor.

**The swing bit's pass device starved.** An hv pass transistor had 0.7 V of gate drive at slow, and
vbd carried 41 µA instead of 50. lv pass and dump transistors replaced it, because their node stays
below 0.6 V.

**DAC segments and their reference diode saw different drain voltages.** Steps ran 4 to 6.5% low at
slow, the 60% swing came out 0.649, and trim spanned only ±7%. The reference diode now sits under a
copy of the output cascode, which gave 0.610 and ±7.9%.

**A shield cascode too narrow.** At 10 µm it left the reference units' drains at 0.2 V and their
current 8.6% low at slow_cold. It is 50 µm wide now.

**Pad capacitor mis-sized.** A 12.3 µm square gave 229 fF. It is 10 × 10.05 µm (152 fF), so pad and
ESD make 200 fF a side at typical.

## Channel model

**The RLGC line could not be fitted.** A line with R rising as the square root of f and a fixed
capacitance and loss tangent is not causal, and the vector fit left large errors. The skin effect
now carries its internal reactance (equal to its resistance), and the capacitance falls slowly with
frequency as a constant loss tangent requires.

**High-frequency pass-through in the fit.** Fitting a constant term gave the channel a flat
transmission of 0.15 to 1.5 at high frequency, not passive in one case. The fit has no constant
term, as the real line goes to zero.

**Negative group delay left after the delay was removed.** Taking the lossless delay at 40 GHz as
the line delay left -2.8 ps in the short channel's remainder, which no stable pole set can fit. The
delay removed is now the smallest group delay in the band, and the largest fit error fell from 0.03
to 0.009.

**Loss of the fit to the DC point.** skrf's DC enforcement gave largest errors of 0.13 to 0.31 on the
short line, so it is off and the DC point is simply part of the fitted data.

## Logic

**Icarus took minutes a test.** The PRBS13 generator was first written as 256 chained continuous
assignments, and each state change rippled events down the chain until one short PRBS test ran
217 s. The Gray map and the held symbol were per-bit loops inside clocked blocks, which cost as much
on every clock. The generator now computes its word in one function call, and the other loops are
generate assignments, so the whole bench runs in about a minute.

**Parts near the ends of the trim range timed out.** A part that needs -7.5% (half a code inside the
range) with -3 mV comparator offset ended with the time-out flag. With 160 ladder segments, lambda
was rounded by up to half a tap, and one tap moves the inner-symbol threshold by about two trim
codes. For a 50 Ω load into 100 Ω lambda sits 0.38 of a tap above tap 114, which moved the
threshold below code 0. The passes now run at the tap below lambda, repeat at the tap above when
they run off code 0, and correct the result by the distance from lambda to the tap used, from a
table.

**The first training partner stopped 2 dB short.** Taking the first step that raised COM left the
long preset in a local optimum at 9.7 dB against 11.8 dB for the grid. The partner now tries every
single step and keeps the best one, which ends 0.27 dB below the grid on the stand-in pulses.

## Link model and block simulations

**No operating point with clock_buffer and the driver in one deck.** Dynamic and true gmin stepping
and source stepping all failed (VBIC's temperature limiting received NaN), and the pseudo-transient
fallback ran for minutes. Bias with tx_driver alone (windows held) converges in 8 s, and clock_buffer
alone on that vbt in 4 s. Their node voltages now go into every block deck as nodesets, and the full
operating point converges in about 10 s.

**KLU refuses the nodesets.** With `option klu` ngspice stops with "the needed element doesn't
exist in the matrix" for .nodeset and for .ic alike, so the block decks stay on the default solver.

**A clock ripple biased the pulses.** Each window hand-over puts a glitch of about ±7 mV on the
pads, the same in every clock period. Against a flat baseline it added +4.5 mV to the lsb pulses
and moved their peaks, which sit on a flat top, 0.22 UI from the msb ones, so the line check nearly
failed a correct driver. The ripple is now averaged over the quiet stretches and removed, and a
pulse's position is the midpoint of its half-height crossings (spread 0.02 UI).

**A pulse run cost 8 minutes.** With 1 ps steps and 13 symbols between pulses, one tap took 471 s
at typical. Steps of up to 3 ps change the pad voltage by 0.4 mV rms against 1 ps (5 mV at most,
on a glitch), and 5 ps steps differ from 3 ps by 0.35 mV rms. Relaxing reltol to 2e-3 saved
nothing, because the step limit and the clock corners set the time points. Pulses now sit seven
symbols apart with 4 ps steps.

**A seed at other codes stopped the operating point.** The first seed was taken at c(0) = 50 and
used for every run; with c(-3) at 3 and c(0) at 47 Newton failed at once, because the DAC gate nodes
of the changed bits were pinned to the wrong rail. Each run now has a driver seed at its own codes.

**The static deck lost its operating point at slow_cold.** It set the four symbols one after
another with `alter` on the line sources, and at slow_cold every operating point after an alter
(of `op` and of a short transient alike) failed gmin and source stepping. The same deck with no
alter converged in seconds through a short transient. Each symbol now has its own deck and seed,
and each deck takes its levels from the first point of a 2 ps transient.

**The slow corner stops at the first clock edge.** At slow (110 °C) every block deck's operating
point needs gmin stepping (about 5 minutes), and with 4 ps steps the transient stops with
'timestep too small' on clock_buffer's ck0p follower (xclock.xqe0p) at 130.5 ps, inside the first
ck0p edge (112.5 to 137.5 ps), with cshunt=1e-16 as well. A run with 1 ps steps passes (the c(-3) pulses took
804 s), but a whole slow corner at 1 ps would take more than an hour, beyond the bench's time
limit, so the bench reports the stop. The cause of the stop at 4 ps is the same Newton failure as
the lane's at slow (the Lane section above) and is not found yet.

**COM read 1.7 dB high.** Two noise terms of the link model were milder than Annex 93A's. The
transmitter noise was sigma_X² 10^(-SNR_TX/10) times the sum of every cursor's square, 0.57 to 0.59
of the annex's h(t_s)² 10^(-SNR_TX/10) on the long channel, because the factor sigma_X² (5/9 for
PAM4) outweighed the sum. The dual-Dirac jitter was one two-point distribution of the same variance
in place of p_DD, which the annex builds from the cursors A_DD h_J(n) like the interference and
whose tails are longer. Both now follow the annex, and COM on the pulses of the clean-clone signoff
run fell from 11.87 to 10.17 dB at typical, 11.95 to 10.27 dB at fast and 11.65 to 10.08 dB at
slow_cold. Training on the stand-in pulses now ends at c(1) 0 in place of 4 on the long channel.

**The slow corner now runs.** The block decks no longer solve an operating point. They start as
the lane does, from a supply ramp with every clock and line held for 360 ns, so no deck needs
gmin stepping, and the 50 GHz step limiter carries the clocks' start. The model bench then gave
11.39 dB at slow in signoff, with line figures of 0.030 UI, 2.08% and 1.939 to 2.007.

**Real lines made the decks five times dearer.** With the whole mux4_cml on each of the eight
lines, its 32 inputs from level-shifter sources and c1g running, one tap's deck took 452 s of CPU
at typical for 7 ns of clocks, so a corner would have cost about 38 minutes. The retiming flip-flop
alone sets a D line's edge, and only it loads kp and kn, so the decks now carry that flop
(mux4_cml_retime) and drive its input as the select tree's last stage would.

**The lane's start cost more than the pulses.** With the lane's start (a damped 200 GHz sine and a
breakpoint every picosecond for 400 ps) the first 1.25 ns of clocks took 3000 of a c(-1) deck's
4800 time points, at 0.2 to 0.7 ps, because ngspice shortens the step after every breakpoint and
the 5 GHz damping keeps the sine alive for more than a nanosecond. The slow corner starts without
both, on the 50 GHz pair alone, so they were dropped.

**The slow corner stopped once the step limiter was eased.** With the 50 GHz pair for the first
500 ps and a 25 GHz pair after it, the c(-1) deck at slow stopped with 'timestep too small' 190 ps
after the change, on the lsb output device of c(1) (xtapp1.xqln), which is at code 0 in that deck.
A 40 GHz pair after the start passes, with steps of 2.2 ps against 1.9 ps, and moved the c(-1)
pulses at slow by 0.09 mV rms (0.9 mV at most on 177 mV).

**A 5 ns step limit stopped the c(1) deck while the bias settled.** To save time points in the
360 ns hold, the maximum step was raised from 1 ns to 5 ns. At typical the c(1) deck then stopped at
38 ns, long before the clocks start, with NaN in VBIC's temperature limiting and 'timestep too
small' on xtapp1.xqln. The limit is back at 1 ns, as in the lane.

**The test current was read at its source.** The first output-impedance step took its current
from the voltage source behind each 5 kΩ kit resistor. On the 20 ps edge the resistor's own
capacitance took a share of it (the differential current peaked at 0.25 mA against 0.225 mA
settled), and the capacitance came out at 435 fF a leg. A 0 V source at the pad end of each
resistor now measures the current. The capacitance is taken as Im(Y)/ω at 2, 4, 6 and 8 GHz from
the spectra of the step's dV/dt and dI/dt, as the ac sweep of the earlier static deck took it, and
gives 306 fF at typical against 306 fF from that sweep. The area under the step gives 336 fF,
which is the capacitance at low frequency.

## Trim ladder, comparator and rlm bench

**The ladder's operating point took 1600 Newton iterations.** The tree nodes of the tap mux are
reached only through hv pmos switches, which are all off at a zero start, so ngspice met a singular
matrix and fell back to gmin stepping (20 s for the ladder alone, 10 ms an iteration). Nodesets on
the tree nodes brought one string down to 10 iterations. With the strings switched off (trim_mode 0)
they float at the pad voltage and the matrix is singular again, so the rlm deck starts in trim_mode 1.

**Nodesets made every iteration ten times dearer.** With about 500 nodesets an iteration of the full
rlm deck took 80 to 96 ms instead of about 10 ms, and the operating point still needed 1750
iterations (170 s). The nodesets are out of the deck again. A seed from smaller decks, as the model's
block decks use, has not been tried here.

**One operating point a decision was too slow.** ngspice starts every `op` from zero, so each of
about 80 comparator decisions cost a whole operating point. The bench now runs one transient for the
whole trim and stops and resumes it at the trim logic's clock edges (`stop when`, `resume`), altering
only the sources that changed.

**An altered source mid-transient gets no breakpoint.** After a stop the solver resumed with its last
step (up to the 50 ns step limit), so a 0.3 V pre-driver step arrived within one step. Altering a PWL
source's points does not add breakpoints either. A 125 MHz triangle source in the deck now puts a
breakpoint on every clock edge of the trim logic.

**The output devices stop the transient at a level change.** With a 20 ps or a 5 ns edge on the
pre-driver legs, and also from a ramped start with uic, ngspice stops with "timestep too small" on
xout.xqmp or xout.xqln within 5 ns of the change, after VBIC's temperature limiting received NaN.
The breakpoints after each change (below) and later a 100 ps pause guard cured it.

**The comparator's offset step came out at 2 mV.** The hv nmos input pair sits 1.2 to 1.7 V above its
bulk, and body effect gives about half the gm that tables/hv_nmos_gmid.csv (source at gnd) predicts.
The offset DAC's unit went from 0.21 to 0.11 µA, which gives 1.2 to 1.8 mV a code.

**The comparator fails at slow and slow_cold.** At cmp_offset 16 the trip point sits at +9.8 mV
(slow) and +9.2 mV (slow_cold) against -2.6 mV at typical, and a decision 1 mV below it still reads
high, so the latch seems not to resolve and the SR latch keeps its old state. A cascode gate one hv
pmos diode below vcc, tried to give the fold sources more than the 0.24 V they keep at slow, moved
the trip point to +23 mV and was taken out again. The StrongARM stacks three pmos at vdd 1.14 V,
which is the next suspect. This is open.

**The pmos StrongARM had no headroom at vdd 1.14 V.** At slow, 0.27 ns after the clock, the tail
node stood at 1.11 V while the input pair's drains had reached only 0.21 and 0.28 V, so the latch
pmos (gates on the outputs at gnd, sources on those drains) sat below threshold and the outputs
had not moved. The stack of tail, input and latch pmos needs about |Vtp| + Vtn + the input's own
drop. The latch is now a double-tail latch: a pmos first stage integrates on ia and ib, and a
second stage of cross-coupled inverters on a clocked nmos tail falls on the side whose pull-up ia
or ib turns off first. No stack is more than two devices high.

**The double-tail latch first decided on its own.** With 1 µm pull-ups against 1 µm latch nmos
on a 2 µm tail, both outputs sagged to 0.9 V before ia and ib rose, and the latch resolved its own
imbalance. Pull-ups four times the latch nmos, on a 1 µm tail, hold both outputs near vdd until
the first stage lets one go.

**The SR latch gave the second stage hysteresis.** The second stage drove the SR gates directly,
whose input capacitance depends on the state the last decision left them in. At slow the trip
point moved by several mV towards the last decision, and a decision 2 mV beyond the trip point
read wrong. One inverter on each output, in the same state at every reset, isolates the latch.
With these three changes trim_tb decides 1 mV either side of the trip point at all four corners.

**The rlm deck's operating point was slow because of Sparse's fill-in.** The ladder brings the
deck to 7900 equations. Sparse filled 100k entries and took about 0.12 s an iteration (1880
iterations, 237 s at typical). KLU fills 16k and takes about 12 ms an iteration (920 iterations,
15 s), and its operating point agrees with Sparse's to 0.1 mV at the pads.

**Warnings in a good operating point were read as failures.** Gmin stepping prints singular-matrix
warnings and recovers, and the first stop repeats the operating point's stale iteration-limit
message. The bench now fails on errors, aborts and 'timestep too small', and on any run that ends
short of its stop.

**Steps of a few ns after a change stopped the output devices.** Without the clock grid source,
the only breakpoint after a stop was the end of the run, so the first step after a source change
was a tenth of the last step, up to 5 ns, and xout.xqmp's VBIC model went to NaN 2.4 ns after the
first change of the held symbol. The bench then set breakpoints 0.1 and 1 ns after every change
(since replaced by a single breakpoint 100 ps after each pause, which lands the stop and starts the
next step short).
That carried one typical run through. With trtol raised to 20 the same stop came back 1.35 ns after
a ladder step at typical and 4 ns after the trim's first mode change at slow, and a replay of the
slow run's events stopped there with Sparse as with KLU. A 1 ns step limit without the two
breakpoints still stopped at slow (a whole typical run passed, at 693 CPU s), and with them a
replay of the slow events ran through. At the slow stop a ladder level shifter was still in
contention (below), which is our best explanation but was not proven. With the shifters fixed,
trtol back at 7, the two breakpoints and the 50 ns limit, runs finished at typical, slow,
slow_cold and fast.

**The ladder's level shifters were ratioed too close.** Their 2 µm hv nmos pull-downs at VGS
1.14 V only just overcame the 1 µm hv pmos keepers at slow, so a select line took 7 ns to flip at
slow and slow_cold (1.2 ns at fast), and the shifter sat in contention meanwhile. The rlm run at
slow stopped 4 ns after the trim's first mode change, with sel_off still high. Pull-downs of 6 µm
flip the line in 1.5 to 2 ns at slow and slow_cold.

**The comparator stayed metastable under long steps.** Stepping from the clock edge in steps of a
few hundred ps carried both second-stage outputs to 0.6 V, where they stayed with 53 mV at the
preamp outputs, and the SR latch read garbage. The bench sets breakpoints every 100 ps for 0.8 ns
after each rising cmp_clk (ngspice shared library, ngSpice_SetBkpt). Over cmp_offset 12 to 15,
where the decision changes at typical, 50 ps breakpoints gave the same decisions. An isolated sine source for step control did not work here,
because the steps aliased to its period, and altering a pulse source's parameters moves its
waveform but not its breakpoints.

**An rlm run cost 6.5 to 7.2 CPU minutes.** Every pause of the transient costs 20 to 30 time
points, whatever the wait, and a run had 72 to 78 decisions: the comparator offset and rho were
found by stepping one code or tap at a time. tx_trim now finds both by successive approximation
(5 and 7 decisions), the 27 static pins are driven through 1 kohm and 20 fF instead of a kit
buffer each (one eighth of the deck's MOS devices), and one 100 ps pause guard replaces the two
change breakpoints. A run now takes 16 to 18 decisions and about 2 CPU minutes. Keeping the 100 ps
breakpoints only from 0.3 to 0.7 ns after each comparator clock saved 8% but read one decision at
slow wrong (1.15 mV from the threshold) against a reference run with Gear and 50 ps breakpoints,
so the full set stays.

**The trapezoidal rule rings on the comparator inputs.** During long steps the difference of the
comparator inputs alternates between -0.85 and +1.63 mV at typical with both inputs on one ladder
tap, and by about 0.5 to 1.5 mV on the pads' taps. Gear removes it at about 12% more iterations a
decision and is not used, so a decision within 1 to 2 mV of the threshold is partly set by the
numerics. This fits the trim landing one code off the best at slow_cold and fast (0.986 and 0.988
against 0.9996 at typical), both still above 0.95.

**Three mismatch samples found no operating point.** In the first signoff run with the rlm bench,
typical sample 4, slow sample 5 and slow_cold sample 3 stopped before the first decision: gmin and
source stepping failed and the transient op stopped on the main tap's output pair (xout.xqmp).
The other 17 samples trimmed to 0.9912 or better. The deck now starts from a 2 ns supply ramp
with uic and every input held, as the lane does, and finds no operating point at all.

**With selector_main in the deck, KLU took 45 Newton iterations a time point.** Once the E-sources
gave way to selector_main's own muxes, every time point of the deck needed about 45 iterations,
with or without the ladder, while Sparse needed 4 on the same deck (without the ladder). Its
default pivot threshold (pivrel 1e-3) left the solves too inaccurate for Newton to close. With
pivrel 0.1 KLU needs Sparse's count again, at about twice the factor time.

**Mission mode is expensive after a ramp start.** With the strings switched off, the deck took
about 0.6 CPU s a ns once it had been in trim_mode 0 for 100 ns, against 0.015 s in trim_mode 1 or
3. Without the comparator it stayed cheap. The start-up and the 496 ns after a trim change
therefore pass with the strings on, and mission mode lasts only the 100 ns after the strings
switch off (0.19 mV on a 405 mV level, settled to 0.01 mV) and the three symbol steps.

The time points were not the cause. In a 300 ns stretch of mission mode at typical the steps stayed
near 0.5 ns, but Newton's iterations a point rose from 3 to 12 at 80 ns and to 26 after 150 ns.
That rise follows the comparator inputs, which both hang on the padn string's tap 0 and close in
on each other behind the string's 53 kΩ (10 µV apart at 100 ns, 1 µV at 150 ns), while every
device of the switched-off strings is left with leakage current only. It is no latch at its balance
point and no floating node: with cmp_offset at 19, which holds the preamp 3 mV off balance, the
cost was the same, and so it was under Gear and with rshunt at 1 TΩ. With abstol at 100 pA instead
of 1 pA the same stretch took 2 to 3 iterations a point (about 45 per 20 ns against 450 to 1100), so
Newton could not meet the 1 pA current tolerance there. The deck now sets abstol to 100 pA, a
thousandth of a cmp_offset unit. trim_comparator and trim_ladder are not at fault. A full typical
run gave the same decisions and levels within 1 µV, and it costs no less, because its stretches in
mission mode are short.

**The output pairs went to NaN while the supplies came up.** With a stop at 16 ns and the next at
320 ns, the steps grew to several ns while vbd rose, and xout.xqln's VBIC model returned NaN at
73 ns at typical as its tail turned on. Breakpoints every 5 ns up to 200 ns after the first stop
carry the start through. A stop inside the 2 ns supply ramp also stopped the run, so the first
stop comes at 8 ns.

**A symbol change through selector_main sent the lsb output pair to NaN at slow.** With the
E-sources, a level change reached the output pairs over a 5 ns edge; selector_main switches its
outputs in about 30 ps, and at slow xout.xqln failed 40 ps after the change from symbol 0 to 1.
Breakpoints every 20 ps for 200 ps after each symbol change hold the steps short there.

**Slow mismatch sample 5 times out in pass B.** This sample found no operating point before the
ramp start, so its first trim run came with the ramp deck. Its untrimmed RLM is 0.951 (levels
-374.9, -113.5, 129.9 and 393.0 mV). Pass A flipped at trim 5, but pass B stepped from trim 8 down
to 0 twice without a flip, and the run ended with timeout set at trim 0, where the levels read
0.974 (over-trimmed). Offset zeroing settled at cmp_offset 19, and rho tap 58 and lambda tap 116
are those of the nominal slow run.

A rerun of the same deck with the comparator inputs saved gave the same levels and decisions. Every
latch split cleanly, and the input differences at successive codes were smooth, so the decisions
were settled and resolved. In pass A the difference fell from +3.34 mV at trim 8 to -0.37 mV at
trim 5 (crossing near 5.3). In pass B at tap 116 it rose from -16.67 mV at trim 8 to -5.46 mV at
trim 0, about 1.4 mV a code, and at tap 117 from -13.71 to -2.51 mV. The pass B threshold lies
about 4 codes below trim 0 at lambda and 2 codes below at lambda + 1, outside the range in the
direction pass B steps. The levels at trim 8 and trim 0 put the best code near 4. Every level of
this sample sits about 8.6 mV positive (the outer levels' mean is +9.1 mV, the inner +8.2 mV), and
the two passes do not see it alike: pass A lands 1.3 codes above the best code and pass B about 8
below, so their mean (near 0.7) would over-trim even if pass B had flipped. The bench is not at
fault. The trim sequence's two-pass estimate does not cancel a differential offset of the levels,
and this is open for tx_trim.

**selector_main's window generator cost a fifth of every run.** With the whole selector_main the
typical run took 147 CPU s. Its window generator holds 24 of its 48 npn13G2, and with the window
clocks held it only sets four static window levels. The bench now copies selector_main's two muxes
with their loads, dividers and wiring out of the netlist it is given, schematic or extraction, and
holds the window lines at the levels that an operating point of selector_main with the clocks held
gives, each behind 22 Ω (the window followers' output resistance). At typical and slow the trim
decisions stayed the same and every level moved by less than 0.04 mV, at 114 CPU s a run. Under
mismatch the other cells keep their draws, but the muxes' own devices draw differently without
the generator ahead of them in the netlist. Slow sample 5's symbol 0 level moved from -374.9 to
-387.4 mV, and its untrimmed RLM from 0.951 to 0.966.

**The clock grid source cut every step at 8 ns.** The 125 MHz triangle that put a breakpoint on
every clock edge of the trim logic also cut the step size back every 8 ns during long waits. It
is gone, and every stop is a breakpoint of its own, set through the shared library.

**A pause came up to 43 ns after its stop.** ngspice pauses one step after a `stop when`
condition holds, and the step after a breakpoint is a tenth of the gap to the next one, so with
nothing beyond the stop's own breakpoint the pause came about 5 ns late, and once 43 ns. Events
then reached the deck late, and in one mismatch sample at typical the next stop fell in the past
and its breakpoint was refused, which ended the run. The bench now sets a second breakpoint 10 ps
after every stop, which brings each pause within 1 ps of its time in a small shared-library deck,
and fails any pause more than 0.1 ns late. The corner runs in doc/datasheet.md were made before
this change, and their event traces show events up to about 4 ns off the logic's clock grid.

**The ladder's level shifters stopped a ramped start.** With vdd and vcc ramping together from
zero, as the lane starts, neither pull-down of a trim_ladder_shift conducts while vdd is below the
lv threshold, and the symmetric hv latch sat at its balance point (na and nb both at 0.52 V with
vcc at 0.98 V, typical). With the strings on the select lines ngspice stopped there with "timestep
too small" 3.9 ns into a 10 ns ramp, and it ran through with the strings left out. A 2 µm square
cap_cmim from na to vcc and one from nb to gnd now give the latch a power-up state (q low), which
the pull-downs overturn once vdd is up. The same ramp then ran through at typical.

**trim_ladder_tb read trapezoidal ringing as a tap error.** The padp string's tap 0 (0.455% at
typical, 0.836% at slow) was the first window after the change from trim_mode 1 to 2. The change
kicks the tap nodes up to 0.4 V above vcc, and the trapezoidal rule then made cmp_inn alternate by
2.7 mV from step to step until the next tap change (slow). Breakpoints 20 and 50 ns into every
window restart the integration at first order and end it, and the padp string's tap 0 now reads
as the padn string's (0.305% and 0.415%). Gear also ended it, but at typical it stopped about
30 ns after the ramp with every node settled, after singular-matrix warnings on a tree node.

**trim_ladder_tb found no operating point at slow_cold.** The operating point ended with NaN on
every node. The testbench now starts from zero and ramps vdd, then vcc and the pads, and waits 200 ns
before the first window. Until vcc clears the hv thresholds every tree switch is off and the tree
nodes float on their junctions. Ramping both supplies together stopped there at fast and
slow_cold, and so did ramping vdd first at fast, until breakpoints every 0.1 ns carried the run
through the ramps. The lane ramps vcc and vdd together over 2 ns with its 1 ns step limit. With the
ladder in tx_slice its deck, stopped at 60 ns, ran through the ramps at all four corners, and the
whole lane has been run at typical.

**The strings' supply switches dropped up to 0.42% of the span.** With 40 µm hv pmos switches, tap
0 sat 0.305% (typical) to 0.415% (slow) of vcc - Vpad below vcc, and the error shrank linearly to
the pad end. Eight times the width (m=8) brings tap 0 to 0.03 to 0.055%. At first the wider
switch, with m=8 or as w=320 µm in 64 fingers, stopped the testbench 3.8 ns into a simultaneous
10 ns supply ramp at typical, with or without the power-up capacitors. With the testbench's
present start it runs at all four corners, and the lane deck with it, stopped at 60 ns, ran
through the ramps at all four corners.

**The rl bench's operating point outlasted its 5 minutes.** With trim_ladder and trim_comparator on
the pads in mission mode the floating strings sent the operating point into gmin stepping, and with
Sparse's fill-in on the ladder's 7500 equations it had not finished after 5 minutes. With KLU the
bench takes 29 CPU s at typical, and without the ladder KLU and Sparse give the same 8.95 dB. At
slow, gmin stepping under KLU sent the output pairs' VBIC models to NaN and source stepping failed
too, while the deck without the ladder solved at once. ngspice's rshunt option at 1 TΩ, a
conductance the size of its default gmin on every node, gives the floating tree nodes a path, and
the operating point then converges at slow. Without the ladder KLU gives the clean-clone 7.84 dB
there as well.

## FIR bench

**An operating point per code cost 4 s.** The first fir deck altered the code and pre-driver
sources and ran `op` for each of the 172 levels. Every `op` fell back to dynamic gmin stepping
after the direct Newton iterations failed, about 420 iterations at 7 to 10 ms each, so a corner
would have taken 11 minutes. Setting noopiter, a larger itl1, KLU or source stepping did not
bring it below 3 s.

**A DC sweep of the same levels failed at almost every point.** Driving the sources from one
swept index (B-source pwl) ran each point from the last solution, but Newton still failed on most
points and fell back to gmin stepping, both for a code change and for a polarity flip alone.
With the output stage's self-heating turned off (a copy of the kit's model, for the diagnosis
only) the main tap alone swept without gmin stepping, but the five taps together still did not. A
keep-alive current of 1.7 or 27 µA in each tail_dac half did not help either, so tail_dac was
left unchanged. The bench now steps the codes and polarities in one transient staircase started
from an operating point. Newton needs about 4 iterations a time point there, and the levels are
read at the plateau ends, where the circuit is settled. This takes about 3 CPU minutes a corner
and sample, against the plan's 1 minute. A second DC-sweep bench, one sweep a tap with each state
held for two points and the polarity flips ramped, gave the same levels as the transient to within
1e-5% of full swing, but every segment turn-off still fell back to gmin stepping (4 to 5 s each,
about 80 in a sweep), so it cost more than the 167 s transient at typical and was dropped.

**Code changes settle slowly, most of all at slow_cold.** After the change from code 31 to 32 of
the main tap the differential level falls from 257 to 74 mV and takes about 300 ns at typical to
come back to 265 mV, because the segment gates charge through the reference diode. With 400 ns
on every code plateau, slow_cold read a step of -3.1% at code 32 and 6.4% at code 33, with the
level still moving by 1.4% of full swing at the plateau's end. The plateau now doubles for every
bit above bit 2 that a code change flips (3.2 µs for 31 to 32 and for each tap's first code), and
the bench fails when any plateau end still drifts by more than 0.1% of full swing. The largest
drift is now 0.035%, at slow_cold.

## Crossed corners

**cmos_tb found no operating point at 25 °C with crossed passives.** At fast process with slow
passives and at slow process with fast passives, gmin and source stepping failed and the transient
op stopped with vbt at NaN after 40 s. The same nodeset on vbt as in sel_tb (0.85 V) let both runs
through, with 0 errors in 320 samples.

**cmos_tb printed 0 errors from a run that never started.** Its measurements keep their start
values when the transient fails, so both failed runs above printed "0 of 320 samples". The deck now
checks that the transient reached 26 ns and otherwise stops with exit status 1 before printing any
figure.

## Drawn selector

**Window clocks and outputs coupled by their neighbours.** The first drawing ran the four window
clocks on M3 tracks 0.8 µm apart in the order w0, w1, w2, w3, and the output pairs side by side out
to the block's far end. DRC and LVS passed at once, but on the extraction the lsb selector settled
only at 63.7 ps at slow, against 28.2 ps on the schematic and the specification's 50 ps. Removing
capacitors from the extracted netlist showed the cause: with no coupling capacitors the lsb settled
in 32.9 ps, with no capacitors to the supplies in 61.2 ps. Adjacent window clocks coupled 22 fF a
pair and the output pair 14 fF, and each pair switches in opposite directions at once. Larger
speed-up capacitors in the lsb dividers (checked on the extracted netlist) changed nothing. The
tracks now run 2 µm apart in the order w0, w2, w1, w3, with gnd between w2 and w1, and the outputs
end past the last data device with a vcc line between them, which gives 43.0 ps at slow. Shields
between every pair of window clocks were tried first, and gave 49.5 to 51.0 ps, because they
doubled the clocks' capacitance to gnd (41 to 48 fF). All these runs fed the main tap's tails from
ideal current sources. With the tail DAC in the bench, the clean-clone run gives 46.2 ps at slow.

**Return loss at the pads.** The rl bench, with the extracted selector and the long preset's
trained codes, gives 9.73 dB at typical, 8.45 dB at slow, 8.76 dB at slow_cold and 10.80 dB at fast,
each lowest at 8 GHz. That is about 275 fF a pad, over the 248 to 266 fF that 10 dB allows. Series
peaking was tried on a scratch copy of output_network, with a coil between the pad node (pad
capacitor and ESD) and the core node (50 Ω loads and tap collectors). An ideal 350 pH gave 15.7 dB
at typical, and 500 pH 19.0 dB. A two-turn 75 µm square spiral in TopMetal2 (6 µm lines, 2.1 µm
apart) modelled from the kit's sheet resistance and extraction coefficients as 438 pH with 1.34 Ω
(1.82 Ω at slow) and about 20 fF to substrate at each end gave 15.3 dB at typical, 12.2 dB at slow
and 12.6 dB at slow_cold. The kit has no inductor model, the coil's effect on the eye was not
simulated and no coil is drawn, so the design keeps no peaking and the stretch row stays unmet.

## Window timing

**Even and odd windows 5 ps apart in the lane.** The lane's windows w0 and w2 lasted 60.0 ps and
w1 and w3 65 ps at typical and slow_cold, and the main cursor at the far end was 8% lower on odd
symbols. We first suspected the loading of the ck0 and ck90 paths. The window testbench
(benches/blocks/win_tb.py, clock_buffer and selector_main with every load of tx_slice) showed the
followers of both paths within 0.03 ps of each other at every corner, and 62.3 to 62.8 ps windows
from exact quadrature clocks. The cause was the lane deck: it wrote the ck90 delay with `%.4e`, and
360.0625 ns came out as 3.6006e-07, so ck90 started 2.5 ps early. The deck now writes every time
in picoseconds to 0.01 ps (test_lane_deck.py). With only that change the typical lane gave windows
of 62.30 to 62.66 ps, main cursors of 43.57 to 43.89 mV on the four positions (41.1 to 44.4 mV
before) and a far-end eye of 67.7 mV against 59.4 mV.

**selector_main's windows lead on the schematic.** With no wiring, selector_main's own generator
drives only its two selectors and leads the side taps' windows by 4.2 to 6.0 ps. On the extraction
its window tracks (27 to 36 fF) bring it within 0.9 ps at every corner. 20 fF more on each of its
window clocks moved them only 1.06 ps later at slow, and a drawn capacitor would open on the
extraction the gap that it closed on the schematic, so nothing was changed. The lane's
main_window_skew row is judged in signoff on the extraction, and standalone lane runs print about
5 ps.

**No operating point for the window testbench.** The loaded clock_buffer found none within three
CPU minutes, so the testbench starts from uic with a 1 ns supply ramp. The lane's step control
with the limiter started at the clocks' start stopped during the ramp, so the limiter runs from
time zero there.

## Level compression in the data path

**Inner levels compressed at slow_cold in the short preset.** The lane at slow_cold, trim code 8,
gave far-end levels of -121.3, -36.9, 30.3 and 115.9 mV with the interference removed by a linear
fit, R_LM 0.834, and an lsb step 0.562 of the msb step. The main tap's pre-drivers were clean
(302 and 296 mV), and the pads showed the same 0.561, so the loss lay between pre-drivers and pads.
A static operating point of bias, every tail_dac at the short preset's codes, tap_output and
output_network gave a tail ratio of exactly 0.5000 at slow_cold and typical, and a copy of the
selector bench at code 41 and 60% swing gave 0.500 too. A transient of the static deck from the
lane's 2 ns supply ramp then showed the msb tail 9.3% low and the lsb tail 2.2% low at 360 ns,
where the lane starts its data. Each code group's gate was fed through one 0.5 µm pass nmos
(about 35 kΩ at slow_cold), so the 2.6 pF of msb bit 5 settled with 89 ns against 50 ns for the
lsb's bit 5, and the msb gate line carried twice the lsb line's gate capacitance from the same
diode current.

Three attempts, each read as the tail ratio at 360 ns from the ramp at slow_cold:
1. One pass for every 32 segment units: 0.5010 (0.5045 at 300 ns).
2. Also the msb reference at twice the current into twice the diode: the tails tracked, but the
   static ratio fell to 0.4928, because the single 5 µm replica sat 40 mV above the 2.5 µm one.
3. The replica as two copies of the lsb's 2.5 µm device: static ratio 0.5000, and 0.5000 to 0.5003
   from 300 ns on at all four corners.

The third went in. benches/blocks/dac_settle_tb.py reads the main tap's tails at the lane's data
start, and the lane prints lane.rlm_pads. The standalone slow_cold lane then gave a far-end R_LM of
0.986 and an eye of 59.6 mV (50.0 mV before).

**rlm_pads read on a symbol edge.** The pads' levels were first sampled at the pads search's own
phase (fewest errors, then the widest eye). The pads are error-free over about 0.8 UI, and the
widest eye sits at either end of that span, where the levels are 20% short of their flat top: the
typical lane read 0.991 on the schematic and 0.962 on the extraction from that choice alone. The
fit now samples in the middle of the error-free span.

## Hot, high supply

**Side selector too slow at 110 °C and vcc 2.625 V.** sel_tb's side selector settled in 62.3 ps at
slow_hot_high (ss, 110 °C, vcc 2.625 V) against 45.8 ps at slow, with its window devices at VCE
0.44 V and its data devices at 0.55 V. The data bases follow the pin through a 16% divider while
the window clocks sit one VBE below vcc, so the window VCE shrinks as vcc rises, and near 0.4 V the
fT at 2.3 mA falls steeply (tables/npn13g2_ft_vce05.csv). The two VCEs add up to about two VBE less
0.7 V, about 1.0 V at 110 °C, so both cannot reach 0.7 V inside the selector. The side selector's
divider now sets 12% (0.53 and 0.47 V at slow_hot_high), which settles in 38.9 ps there and 40.4 ps
at slow. selector_main keeps 16%, since it meets its limits (41.3 ps extracted at slow_hot_high)
and its divider is drawn.

**The lane stopped at the clocks' start at both hot corners.** At hot_high and slow_hot_high the
lane stopped 7.5 ps after the clocks' start ("temperature limiting function received NaN", then
"timestep too small" on the c(1) lsb output device). The first steps after the clocks' start
reached 2.5 and 5 ps before the 50 GHz limiter took hold. A damped 200 GHz sine alone changed
nothing. A breakpoint every picosecond over the first 400 ps of clocks, with the damped sine, ran
both corners through, and the lane deck now carries both.

**sel_tb finds no operating point at hot_high with the 12% divider.** Gmin and source stepping and
the transient operating point failed on clock_buffer's phase follower, with raised step counts and
with nodesets or initial conditions from the 16% run. This is not solved, and the lane covers
hot_high instead, since it starts from a supply ramp.

## D lines and the selector bench's drivers

**D lines settled after c(-3) began to read them.** mux4_cml's retiming slave drove each D line
from 0.6 mA into 437 Ω, into three selector inputs with their speed-up dividers, a latch and wire.
In cmlser_tb at typical the line took 70 ps from 10 to 90%, moved 37 ps into window ℓ-1 and came
within 5% of its step 53 ps after c(-3) had begun to read it, with 23% of the step still missing at
the read's start. The lane at typical read -59 ps for the same margin (lane.d_settle_margin_ps) and
-96 ps at slow_cold. The slave now runs 1.75 mA into 150 Ω for the same 0.26 V. cmlser_tb then gave
+13.6 ps at typical, +3.6 ps at slow, +6.3 ps at slow_cold and +22.3 ps at fast, and the lane
+12.2, +0.1, +3.9 and +21.2 ps (standalone). mux4_cml draws 4.21 mA instead of 2.75 mA at typical.
The selectors' window hand-over kicks each D line by about 5% of its step early in c(-2)'s window,
with either driver.

**The settling margin first counted the reads' own kick.** Measured as the last time a D line left
the 5% band before its value's hold ended, the typical lane read -89 ps, because the kick at the
start of the c(-2) read took every line out of the band for about 20 ps. Each read is now judged at
its own start, as the selector bench judges its outputs.

**No operating point with real latches in the selector bench.** With clock_buffer, eight copies of
mux4_cml's retiming stage and eight latch_cml cells feeding selector_main, gmin and source stepping
and the transient operating point all failed, with the bias cell or a diode reference, rshunt,
KLU, raised iteration limits, or the clocks started from a defined phase. A start-up run that ramps
the clocked blocks on their own supply and hands its last node voltages to the measured run as
nodesets made the operating point converge at once at typical, slow_cold and fast. Starting the
measured run straight from the ramp instead left vbt pumped up through the tails' gate capacitance
(latch outputs at 0.45 V instead of 0.29 V), and leaving the bias nodes out of the nodesets sent
every corner into gmin stepping. At slow (110 °C) the nodesets were not enough: dynamic and true
gmin stepping failed and source stepping ran past signoff's 10-minute limit.

**No operating point for the window testbench with the real bias.** Replacing the window
testbench's ideal vbt buffer and tail sources with the bias cell and tail_dac, a start with uic and
initial conditions dragged vbt from 0.86 to 0.15 V at once, because the tails' internal gate nodes
start at 0 V. A bias-only operating point, a start-up run with the CML supply ramping, and
nodesets converged at typical, needed source stepping at fast, and failed at slow and slow_cold.
With the real bias at fast, w0 lengthened to 63.3 ps and w3 shortened to 61.9 ps in every measured
period. The cause was not found. The whole lane with the same bias cell gave 62.19 to 62.64 ps at
fast.

**The latch-fed selector bench at slow.** The bench became one transient: an operating point with
the clocked blocks' supply at 0 V, a 1 ns ramp with every source held, a hold, then the clocks and
data. With only a 0.5 ns step ceiling the ramp stopped at slow on a clock_buffer phase follower, so
the ramp carries breakpoints every 2 ps. Under Sparse the first 2 ns at slow took over 4 CPU minutes
and under KLU 72 s. A 50 ns hold left vbt 6 to 8% high at the clocks' start, because with every
tail of the bench on it vbt returns with a time constant of about 60 ns, so the hold is 250 ns and
the bench fails when vbt is more than 1% off. The extraction then settles in 21.9, 23.5 and 16.7 ps
at typical, slow_cold and fast, within 0.1 ps of the nodeset version, but in 62.0 ps at slow: the
lsb output on an isolated 0 reaches -0.257 V at the window centre against its settled -0.286 V and
never enters the 5% band, while msb settles in 42.6 ps. With the stand-in latch currents the same
extraction gave 46.2 ps.

**The main tap's selector outputs at slow, traced to the output pair's base-collector capacitance.**
Runs of the latch-fed bench on the extraction at slow, with the pads, the tail nodes and the inputs
saved, showed the following.
- The inputs were not the cause. The latch outputs and the divided bases of the isolated 0 had
  settled (0.22 V between the bases, seven thermal voltages at 110 °C).
- The output that turns off came down fast. The one that rises through its load crept up with a
  time constant that grew from 18 to 29 ps over the window. That output is the base of the main
  tap's output device that turns on, and that device's collector is the pad that falls.
- At the outer level (msb 0, lsb 0) at the largest code, that pad sits 0.65 V under vcc. The base
  sits 0.475 V under vcc, so VBC is +0.18 V.
- At main code 40 instead of 50 the same bench settled in 41.1 ps (lsb) and 38.2 ps (msb).

Four changes were tried on scratch copies of the extracted netlist, all at slow:
- Loads for 0.2 V instead of 0.28 V a side, with the common mode kept or lowered by 0.08 V: 35 ps
  both ways, so the 0.1 V less VBC did not matter. But the pads' outer level fell by 11%, because
  0.2 V no longer switches the tap pair fully at 110 °C. Rejected.
- A faster lsb selector (Nx=2, 3.4 mA into 82 Ω, or 4.5 mA into 62 Ω): lsb 25 to 34 ps. But msb
  then missed in one window, short by 9.9% of its swing against a 5% band, so msb was on an edge too.
- msb at 5.6 mA on Nx=2, or 6.8 mA on Nx=3: msb still missed, 1 to 0 after 1 1.
- Neutralising capacitors from each output-pair base to the pad opposite its collector, of the
  device's base-collector capacitance (2.0 fF per Nx at VBC 0 and 110 °C, from an AC run of
  npn13G2): 37 ps msb and 38 ps lsb. At twice that capacitance the outputs overshot, and windows
  with no transition moved 21 to 24 ps.

The pad's slow approach had reached the selector output through that capacitance, as the base and
collector swing against each other. tap_output now carries the neutralising capacitors in every
tap: 2.7 fF at Nx=1, 5.3 fF at Nx=2 and 10.4 fF at Nx=4. selector_main and its layout are unchanged.
`signoff run signoff/selector_main.toml` then gave 19.9 ps typical, 37.9 ps slow, 21.7 ps
slow_cold, 15.2 ps fast, 25.8 ps at hot_high and 35.0 ps at slow_hot_high. The configuration now
has the two hot, high-supply corners besides the locked four. The capacitors cost 40 fF on each pad
(out_tb: 307 fF a side at typical against 267 fF) and about 1 ps of output edge. The lane at slow
(`signoff sim signoff/lane.toml lane --corner slow`, extracted selector, trained codes unchanged)
gave a far-end eye of 59.4 mV and 0.510 UI against 62.4 mV and 0.533 UI before, with no error in
128 symbols. sel_tb's side selector settled 0 to 2 ps later at each corner.

**The block decks' peak spread came from the pulse plan.** The line figures read a peak spread of
1.67 to 2.47% at the four corners, largest on c(-3) line 0. Each pulse's baseline was the UI before
its cut, and that UI lay 4 to 5 UI after the previous pulse's cursor window, where the idle taps'
selectors were still kicking the pads as they read the previous pulse's line (about 2.4% of a
c(-3) msb pulse). A standalone c(-3) deck at typical with 40 quiet symbols after its last pulse
showed the kicks ending 6 UI after the cursor window and nothing above 0.06% of the peak after
that. The decks now rest for 16 symbols after the last pulse, every pulse is measured against the
idle level, interpolated between a template before the first pulse and one at the end of the
quiet stretch, and each tap's cut runs until the last pulse's leftover is under 0.5% of its peak
(6 UI for c(-3), 5 UI for c(-2), 4 UI for the others at typical). Where a cut reaches into the
next pulse's, the last pulse's tail, scaled by the peaks, is subtracted from the later one. With
the schematic selector at typical the peak spread fell from 1.96 to 0.085%, msb over lsb became
1.967 to 2.000, and COM on the long channel moved from 10.23 to 10.27 dB. The quiet stretch added
10 UI of clocks to each side deck and 8 to the c(0) deck, and the five decks took 636 CPU s at
typical on a machine running seven other simulations. In the clean-clone signoff run of 9dbc9d0,
with the extracted selector, the peak spread is 0.11 to 0.44% at the four corners.

**The lane deck's time went to its own start-up aids.** At slow the lane deck took 10,405 time
points and 35,711 iterations for 12.63 ns of clocks. Variants of the deck were run at slow with the
schematic selector, the codes 0, 0, 5, 40, 5 and trim code 9, one change at a time. Time points and
iterations repeat exactly from run to run, while CPU follows the machine's load.

| Variant | Eye height | rlm_pads | Time points | Iterations | CPU |
|---|---|---|---|---|---|
| deck as it was | 60.0562 mV | 0.95805 | 10,405 | 35,711 | 1,272 s (1,205 s on a quieter machine) |
| Gear integration, maxord 2 | 59.8898 mV | 0.95803 | 15,547 | 50,992 | 1,851 s |
| damped 200 GHz sine at 2.25e10/s instead of 5e9/s | 60.0562 mV | 0.95805 | 9,128 | 31,996 | 1,044 s |
| 1 ps breakpoints over the first 50 ps instead of 400 ps | 60.0562 mV | 0.95805 | 9,569 | 33,566 | 1,096 s |
| 2 ns maximum step in the hold instead of 1 ns | 60.0533 mV | 0.95805 | 10,232 | 35,290 | 1,268 s |
| 5 ns maximum step in the hold | 60.0560 mV | 0.95805 | 10,160 | 35,073 | 1,244 s |
| no trim ladder or comparator (a measurement, never kept) | 60.7212 mV | 0.95804 | 10,402 | 35,390 | 1,032 s |
| the damping and the 50 ps of breakpoints together (kept) | 60.0562 mV | 0.95805 | 8,093 | 29,292 | 982 s |
| the same with the 5 ns hold step | 60.0559 mV | 0.95805 | 7,848 | 28,676 | 967 s |

Every run compared 128 symbols with no error. The last deck and a repeat of the old one ran side
by side, 967 s against 1,205 s of CPU. The 5 ns hold step then stopped the deck at typical,
slow_cold and fast 37.4 ns into the hold ("timestep too small" on c(1)'s output device while the
bias settles), as it had stopped the c(1) block deck, so the lane keeps 1 ns. The step record shows why. Over the first 400 ps of clocks the
400 breakpoints 1 ps apart took 1,807 points at 0.22 ps, because ngspice cuts the step to a tenth
after each breakpoint. From 400 ps to 2 ns the damped sine held the step near 1 ps. ngspice weighs
a capacitor's truncation error against its own charge, so a sine on 1 pF holds the step near
0.57 ps at 200 GHz whatever its amplitude, until its charge falls below chgtol (10 mV), and under
the pair's 2.7 ps only below about 0.13 mV. With 5e9/s of damping that took 1.8 ns, not the 400 ps
intended. From 2 ns on the 50 GHz pair and the clock sources' breakpoints set the step (2.0 ps on
average, the breakpoints adding 17.5% of the points). An estimate of every node's truncation error
from a `.save all` run of the first 2 ns found no circuit node that would hold the step below about
19 ps (median), the nearest being internal collectors of selector_main's window transistors, so the
step is set by the bench's limiters, which are there for Newton at the CML latches. Gear shrank
every step that truncation error bounds by about 1.6, the limiters' included. The trim ladder and
comparator cost about a fifth of every iteration (19% of CPU) and added no time points. The damping
and the shorter run of breakpoints were checked at hot_high and slow_hot_high (110 °C, vcc
2.625 V), whose start they were added for: both ran 2.5 ns of clocks past the start with no error.

The 50 GHz pair then ran only over the first 500 ps of clocks, as in the block decks, with a
40 GHz pair (3.4 ps) after it. The lane deck was run at the four corners with the schematic
selector and each corner's codes and trim code from the loop's last clean-clone run, the two decks
of a corner side by side. Every run compared 128 symbols with no error, and the 40 GHz pair was
kept.

| Corner | Eye height, 50 then 40 GHz | Eye height, 50 GHz | rlm_pads, 50 then 40 GHz | rlm_pads, 50 GHz | Time points | CPU |
|---|---|---|---|---|---|---|
| typical | 62.7292 mV | 62.7093 mV | 0.96995 | 0.96989 | 6,913 against 8,103 | 878 against 1,010 s |
| slow | 59.8558 mV | 60.0559 mV | 0.95802 | 0.95805 | 6,657 against 7,848 | 837 against 942 s |
| slow_cold | 64.6526 mV | 64.8280 mV | 0.96115 | 0.96115 | 6,922 against 8,101 | 1,030 against 1,184 s |
| fast | 67.3636 mV | 67.3407 mV | 0.95839 | 0.95771 | 6,934 against 8,109 | 1,124 against 1,270 s |

The slow pair ran with the 5 ns hold step, which passes at slow, and the others with 1 ns.

## Trim sequence against level offsets

**cmp_out fed a 45-cell path in the cycle it was read.** The sequence acted on the comparator in
the same cycle that sampled it, so cmp_out ran through the vote count, the decision, the
successive-approximation step, the lambda table and the threshold arithmetic into trim and
tap_select. In a trial of the placed and routed logic at the slow Liberty corner it reached
trim[1] through 45 cells in 8.87 ns, where the comparator's 12 ns valid time and the 16 ns sample
point leave about 3.5 ns. Icarus is zero-delay, so no bench saw it. cmp_out now only enters the
vote counter at the edge that takes cmp_clk low, and the sequence acts on the count a cycle later.
The first version of that still had the table on the decision's path, because the table read the
search's result while rho was being found: Yosys and OpenSTA on tx_trim alone (slow Liberty, no
placement or wires, 8 ns clock) gave 7.45 ns from the registered vote count to trim[0]. The table
now reads the stored rho tap, and the ladder moves to lambda the cycle after rho is found. On the
same unplaced check cmp_out then takes 0.9 ns to its register (2.9 ns of slack with 4 ns of input
delay), and the longest register-to-register path is the run timer's 26-bit counter at 5.9 ns,
against 7.9 ns from cmp_out before. The routed logic has not been timed with this change yet.

**The move to lambda first came a cycle after the pads changed.** With the symbol and trim code
set together with the ladder in the table's cycle, the logic bench found a decision 15.5 cycles
after a pad change where settle_cycles was 16. The symbol and trim code now change when rho is
found, and only the ladder moves a cycle later. Acting a cycle after the sample still takes a cycle
from every wait, so the rlm bench's settle_cycles and tap_cycles are one higher (9 and 5), and
each of its decisions comes as long after its step as before (88 and 56 ns).

**The trim reference came from one polarity.** Both passes took their ladder tap from one rho search
at symbol 11, so an offset O common to all four levels entered the reference once. Pass A then
settled with the inner level 2O/3 from its equally spaced place and pass B 4O/3 from it on the other
side, so their mean was off by O/3 of level, and in the pad model pass B's threshold lay about 6
codes from the best code at 8.6 mV. The rlm bench's slow sample 2 flipped 10 codes apart and trimmed
from 0.9965 to 0.9784, and with the whole selector_main in the deck slow sample 5 timed out in pass
B. The logic bench missed it, because its pad model had no level offset beyond unequal loads. The
pad model now takes an offset on every level, and the old sequence run on the new level-offset case
(every level 8.6 mV high or low, parts needing -7.5% to +7.5%) flagged 10 of its 14 parts and
trimmed the other 4 one or two codes off, down to RLM 0.970. Pass B now reads its own rho on the
padp string at symbol 00 and uses its own lambda tap, so each pass settles 2O/3 from the equally
spaced place on its own side, about 3 codes at 8.6 mV, and the mean cancels O. All 14 parts now trim
to within a code of their best code.

**A pass that ran off the top timed out a trimmable part.** Only the bottom end had a retry, and
only at the tap above lambda, while a pass that reached code 16 without a flip ended the run. With
the level offset cancelled, each pass still sits about 3 codes from the best code, so without a
retry at the top a part needing +6% with every level 8.6 mV low runs pass B off code 16 (its
threshold lies near 16.9) although the mean lies in range. A pass now retries one tap further out at
either end, up to six taps, the correction grows by the table's step for each tap, and only the mean
is judged against the range. Parts needing exactly ±8.5% were flagged before because a pass ran off
an end. They now sit exactly on the rounding boundary of the mean, and 4 of the range sweep's 12
such runs end at code 0 or 16 instead of the flag. Those stay in the sweep as listed misses.

## Logic timing

**The PRBS13 generator and checker could not run at 125 MHz at slow.** The generator's function
built each of the 256 stream bits from earlier ones, and synthesis kept the chain (131 generic
cells deep in Yosys). The checker added its 256 check results one after the other. A trial flow run
ended global routing 5.5 ns short at the slow Liberty corner. Every generator bit is now the XOR
of at most 13 state bits from a GF(2) matrix worked out at elaboration, and the checker sums an
adder tree with a register on its 32-check sums, which adds a clock of latency to error_count.

**d[] reached the slice too late for window 0 at slow.** All of d[] left on clk250's rising edge,
and window 0 is captured about 1 ns later, while the trial's routed logic delivered d 0.87 to
0.96 ns after the clk250 port at slow. Moving select_gen's windows later would not help, because
the captures stay where they are within the 4 ns word. d[63:0] now leaves on the falling edge 2 ns
before the rising edge that sends d[127:64] of the same half, so every window has 3 or 4 ns, and
flow/slice.sdc times each window against its own capture.


## Routed logic

The first run of the stock flow (benches/flow.py, 3 threads) on the RTL before the generator and
checker repairs gave -5.61 ns of setup slack at slow with 203 failing endpoints, all from
generator.state into serialiser.staged and generator.state through 56 to 72 cells. On the RTL
with the GF(2) generator, the registered checker tree and the registered cmp_out, the worst
setup at slow is +0.24 ns (addr to rdata), with no failing endpoint at either corner.

The SDC first took rst_n as released by the switch core on a clk125 edge, with an input delay of
1.0 to 3.0 ns. Once d[63:0] moved to clk250's falling edge, the recovery check of those 64
registers against the falling edge 2 ns after the clk125 edge failed by construction, by 1.28 ns
at slow and 1.14 ns at fast. rst_n is asynchronous at both edges, so the SDC now bounds its
spread to the registers to 8 ns (set_max_delay -ignore_clock_latency) and drops the removal
check.

The derate probe first compared the worst-slack hold paths with and without the derate. At fast
those ended on opposite edges of D, since the library's hold time differs by edge, and the probe
read 2.48% instead of 5%. It now compares paths that end on a rising D.

A denser floorplan (50% utilisation, placement density 0.65, a core 531 µm square) was tried to
shorten the wires. Its detailed routing left 3,960 and 1,652 violations after the first two
iterations against 3,161 and 1,313 at 35%, and each iteration took 2.6 minutes against 1.6 to
1.9, so the run was stopped there and the 35% floorplan kept.

## Neutralising capacitors on the side taps

**The side taps carried neutralising capacitors that only the main tap needed.** The capacitors
went into tap_output to mend the main selector at slow, so all five taps had them, and the four
side taps put 24.2 of the 39.9 fF on each pad. sel_tb's side selector, driving a c(-1) tap at its
largest code (Nx=2, 5.44 mA), settled in 23.0 ps at typical and 42.4 ps at slow with them and in
22.0 and 40.4 ps without. On a copy of the deck with a tap the size of c(-2) at its largest code
(Nx=1, 1.92 mA) it took 20.0 and 36.4 ps with them and 19.0 and 34.2 ps without. Without them the
dip at each window hand-over grew by 0.5 to 0.8 points of the swing (14.5 to 15.3% at slow on
c(-1)), and no symbol was wrong. The main tap does need them. The selector bench on the extracted
selector_main (`signoff sim signoff/selector_main.toml selector`) settled in 19.9 ps at typical
and 37.9 ps at slow with them, and in 21.9 and 62.0 ps without, which misses the 50 ps limit.

The side taps now use tap_output_pairs, the pairs and their collector run alone, and tap_output
wraps it with the capacitors for the main tap. Every bench that calls tap_output for the main tap
sees the same devices, and the selector bench read 19.9 and 37.9 ps again. A first try switched
the capacitors off with a parameter and `.if`, which ngspice honours, but signoff's netlist of a
cell moves `.if` and `.endif` above the devices, so the capacitors stayed in. The rl bench
(`signoff sim signoff/lane.toml rl`) gives 9.37 dB at typical, 8.22 dB at slow, 8.50 dB at
slow_cold and 10.36 dB at fast, 0.50 to 0.57 dB more than before, and the block decks read 311 fF
a leg at slow instead of 337 fF. The lane at slow (`signoff sim signoff/lane.toml lane --corner
slow`) met every row. It trained 0, 0, 5, 40, 5 instead of 0, 1, 6, 38, 5, trimmed to code 8
instead of 9, and gave 0 errors in 128 symbols, a far-end eye of 58.4 mV and 0.506 UI against
56.0 mV and 0.485 UI, and rlm_pads 0.972 against 0.953. The deck launched d[] 1.33 ns after
clk250's edges, from the flow bench's routed logic. How much of the gain comes from the new codes
and trim code rather than from the pads was not separated.


## Trim deck run by hand

`python3 benches/rlm.py --corner slow` on 35beb72, run by hand with selector_main's schematic,
stopped 16 ns into its transient with "timestep too small" on xselmain.xmsb.xu0p, a device of the
msb mux, before the first level was read, so the bench wrote no record and failed. The same
command at typical stopped at the same time on the same device. The lane bench run by hand
(`python3 benches/lane.py --corner slow`) calls the same trim sequence and stopped there too, after
its block decks and training, so it drew no far-end eye. Under signoff both benches read the
extraction. `signoff sim signoff/lane.toml rlm --corner typical --samples 0 --schematic` stopped in
the same place, and the same command on the extraction (without --schematic, after the layout
script had drawn build/layout/selector_main.gds) gave 0.9999 untrimmed and trimmed at trim code 8,
as the rlm table in doc/datasheet.md records. So the deck stops on selector_main's schematic only.
The cause was not traced, and there is no fix yet.

## Pad levels and the channel's echo

**rlm_pads read the far-end receiver's echo as level compression.** In the clean-clone run of
38d8c69 (extracted main-tap selector, every other block a schematic) the lane's pad fit gave
0.9655 at slow and 0.9715 at fast, while the same runs' trim levels gave 0.9975 and 1.0000. Part
of that gap is the measure itself. The trim prints the smallest spacing over the mean spacing,
and rlm_pads is the IEEE ratio, which moves twice as far for one level off its place. On the trim
levels the IEEE ratio is 0.9950 at slow and 0.9999 at fast.

We first looked for a dynamic cause in the slow lane record and in copies of the slow rlm deck
of that run (selector_main's extracted output stage, the rest schematic). The copies were run
once each by hand and are not kept.

| Candidate | What was run or read | Result |
|---|---|---|
| Selector settling against the window | main tap's pre-drivers at the pads' sampling instant, against runs of five equal bits | msb 96.0%, lsb 95.9% of their level, so both pairs lose the same share |
| Output pair at 60% swing | rlm deck at code 38 and 60% swing (the short preset's main tap), static levels | ratio 0.9988 (0.9944 at code 50 and full swing, 0.9974 at code 38 and full swing) |
| Same, at speed | rlm deck with the lane's symbols on the L lines at 16 GBd, windows held, 100 Ω and 200 fF on the pads | 0.9973 at the top of the levels |
| Pads' common mode | pad common mode at the sampling instant, by level | 2110.8, 2111.8, 2111.9 and 2111.9 mV, 1.1 mV apart |
| Trim's static conditions | a fit with the msb and lsb interference apart, on the lane record | side taps' lsb over msb 0.494 and 0.507, worth 0.0014 in a synthetic record |

None of these comes near 3%. The fit's residual did, at 6.1 mV rms against 0.5 mV in the rlm deck
at speed. A scan of single extra interference terms on the slow record found the largest at 24
symbols, and a fit of every offset from 21 to 28 gives -2.65 mV a unit of the PAM4 value at 24 and
+1.79 mV at 25 (-2.33 and +1.36 mV at fast). The short channel ends in a lossless line of 752.3 ps, so 24.1 UI is its
round trip. The bench receiver's 200 fF a side reflects each edge, and the echo reaches the pads
one round trip later. The fit removes only three symbols either side, and over 146 PRBS13 symbols
the echo does not average out of the four level means.

A synthetic record made the case. With equal levels, the slow record's near interference and its
echo, the lane's fit reads 0.9703, and a fit that also takes one term for each offset from 21 to 28
symbols gives 1.0000. The rlm deck at speed with the short channel and the bench receiver behind
the pads read 0.9737 with the lane's fit and 0.9957 with the echo terms, and 0.9939 with the lane's
fit when the receiver was a bare 100 Ω. With the echo terms both fits also agree on the main tap's
lsb over msb (0.5010 at slow, against 0.5077 without).

benches/level_echo.py refits a lane run's folder with the echo span taken from the channel deck.
On the two records of that run it gives:

| Corner | rlm_pads | Residual | With the echo | Residual | Symbols |
|---|---|---|---|---|---|
| slow | 0.9655 | 6.06 mV | 0.9932 | 2.39 mV | 134 |
| fast | 0.9715 | 5.58 mV | 0.9948 | 2.11 mV | 139 |

A standalone lane deck at typical (schematic selector_main, the run's typical codes 0, 1, 5, 39, 5
and trim code 8 given, since the standalone trim run stopped on a time step at 16 ns) read 0.9699
with the lane's fit and 0.9922 with the echo (5.29 and 1.99 mV rms, 139 symbols). The same at
slow_cold (codes 0, 0, 3, 42, 5, trim code 9) read 0.9612 and 0.9792 (5.14 and 2.11 mV rms, 135
symbols), so slow_cold stays just short of 0.98 with the echo fitted. Its trim levels print 0.9868
on the spacing measure, and that run's record was not on this machine, so its IEEE ratio is not
known here. It lies between about 0.974 (one level off) and 0.987 (both inner levels in), and a
trim code is about 0.013.

The ratio is the smallest of four, so what is left in the residual still pulls it down. In the
synthetic record with equal levels, 2.5 mV rms of random noise on the same symbols gave a mean of
0.989 and a spread of 0.006 over 300 seeds, so the figure resolves about a hundredth.

Fitting the echo in the lane's own pad fit (lane.pad_levels) is the mend we propose. It leaves the
circuits and the trim sequence as they are. It lifts slow, fast and typical above 0.99, and
slow_cold to 0.979, where the trim's own step is the next thing to look at. Note that at slow the
middle of the error-free span lies about 0.19 UI after the top of the pads' levels. There the
lane's fit reads 0.9655 against 0.9705 at the top, while with the echo terms the ratio stays
between 0.988 and 0.995 from 0.375 UI before the middle to the middle itself.

## D-line settling at every corner

**The D lines settled only 0.5 ps ahead of the c(-3) read at slow.** With mux4_cml's retiming slave
at 1.75 mA into 150 Ω, lane.d_settle_margin_ps read 12.4 ps at typical, 0.48 ps at slow, 4.1 ps at
slow_cold and 21.4 ps at fast, and 1.2 ps at slow_hot_high, which leaves nothing for mismatch or a
later d[] launch. The line's RC sets the settling, since the slave's load resistor drives three
selector inputs with their speed-up dividers, a latch and 30 fF of wire. The slave now runs 2.2 mA
into 118 Ω for the same nominal 0.26 V, and its data pair is Nx=2, so each device carries 1.1 mA,
below the fT peak at every temperature in tables/npn13g2_ft_vce05.csv. Three versions were run in
cmlser_tb at slow (schematic, 8 ns runs judged from 4 ns on):

| Retiming slave | c(-3) settling margin | mux4_cml current |
|---|---|---|
| 2.5 mA into 104 Ω, data and clock pairs Nx=2 | 12.7 ps | 4.97 mA |
| 2.5 mA into 104 Ω, data pair Nx=2 | 13.9 ps | 4.90 mA |
| 2.2 mA into 118 Ω, data pair Nx=2 (kept) | 10.6 ps | 4.54 mA |

The clock pair stays Nx=1, because each kp pair drives eight such pairs and the larger pair slowed
the line. We kept 2.2 mA because it meets the 5 ps aim with about 3 mA less for the slice than
2.5 mA. In the same 8 ns runs cmlser_tb then gave 19.5 ps at typical, 10.6 ps at slow, 13.3 ps at
slow_cold and 27.0 ps at fast (13.6, 3.6, 6.3 and 22.3 ps for the old slave in the datasheet), with
c(-2) reading 73 ps or more after settling. mux4_cml draws 4.82 mA at typical instead of 4.21 mA,
about 4.9 mA more for the slice's eight. The D lines sit 17 mV (high) and 334 mV (low) below vcc at
typical and 17 and 358 mV at slow_cold, against 15 and 299 to 305 mV, and 14 and 318 to 325 mV, for
latch_cml's outputs in the same runs. The old slave's levels were not run again. By its resistor and
tail sizes its swing was about 1% larger.

The lane (`signoff sim signoff/lane.toml lane --corner X`, extracted selector_main) then gave the
figures below. slow_hot_high ran from a scratch copy of lane.toml that adds the corner as
signoff/selector_main.toml defines it.

| Corner | D settling margin | eye | rlm_pads | model error | windows | skew | line margin | CPU of the run |
|---|---|---|---|---|---|---|---|---|
| typical | 18.3 ps | 61.8 mV, 0.517 UI | 0.973 | 5.0% | 62.19 to 62.65 ps | 0.73 ps | 20.1 ps | 1409 s |
| slow | 8.9 ps | 55.3 mV, 0.481 UI | 0.965 | 8.3% | 62.35 to 62.59 ps | 0.49 ps | 25.5 ps | 1248 s |
| slow_cold | 11.2 ps | 63.5 mV, 0.532 UI | 0.960 | 6.1% | 62.18 to 62.63 ps | 0.46 ps | 23.5 ps | 1541 s |
| fast | 26.1 ps | 66.0 mV, 0.556 UI | 0.971 | 3.7% | 62.20 to 62.73 ps | 0.90 ps | 15.7 ps | 1647 s |
| slow_hot_high | 9.3 ps | 58.1 mV, 0.485 UI | 0.965 | 8.0% | 62.42 to 62.56 ps | 0.49 ps | 25.1 ps | 1256 s |

Every run compared 128 symbols with no error. d_line_settle's minimum is now 8 ps.
