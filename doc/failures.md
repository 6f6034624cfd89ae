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

**The lane stops on an idle tap.** With the bias held for 300 ns, ngspice stops with "timestep too
small" on the lsb output device of c(1) (xtapp1.xqln), at the first clock edge at typical and in the
supply ramp at slow. The short preset runs c(1), c(-2) and c(-3) at code 0, so their DACs' cascodes
are off and the emitter nodes of those output pairs have no DC path, while their bases move with
the selector outputs. At slow_cold the lane runs through, but 54 of 128 symbols are wrong and the eye is closed; that
cause has not been traced. Both are still open. The likely fixes for the stop are a small keep-alive current in each
tail DAC or a DC path on the emitter node, and the lane must then be run again at every corner.

**Lane run time.** A first run took 3 minutes for each nanosecond. Device evaluation was 80% of the
time (about 45 ms an iteration, mostly the PSP models of the CMOS serialiser and the r3_cmc
resistors), and matrix factoring most of the rest. KLU cut factoring and solving from 24 s to 6 s
on a 0.5 ns run. KLU is safe here only because the run skips the operating point.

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
