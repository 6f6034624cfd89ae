Design review
=============

The plan was reviewed before any circuit existed. Each reviewer worked concrete cases by hand
through one class of failure (ordinary operation, limits and mode changes, budgets) and reported
only faults with a failing case. Every finding below changed the plan. No limit was eased.

A second reading of the plan later added S1 and S2. Both held for the plan as written.

A row whose covering test belongs to a part that is not built yet is open, and stands in
signoff/pending until that part lands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A fixed 5/7 ladder tap trims a perfect part to RLM 0.940 at the slow corner (rppd load
       55.95 Ω) and 0.947 at fast (44.7 Ω), because the far end does not track our loads.
     - serious
     - Two-step trim: measure ρ at the outer symbol, then trim the inner symbol to
       λ = (1 + 2ρ)/(2 + ρ). Matched ladders on both pads, off in mission mode.
     - rlm bench (rlm_trimmed at every corner, rlm_trimmed_mismatch) and the logic bench's trim
       cases at the slow and fast corners' loads (trim_slow_corner_loads, trim_fast_corner_loads).
       Built: tx_trim, trim_ladder and trim_comparator. Both benches pass in the clean-clone
       signoff run, with 0.9864 or better at the four corners and 0.9888 or better over the 20
       mismatch samples. The ladder and comparator are not wired into tx_slice yet
       (trim_in_slice).
   * - R2
     - The opposite-polarity pass keeps the ladder on Vn. Vp sits 229 mV below the tap and the
       whole trim range moves it 6 mV, so every good part times out.
     - serious
     - The second pass swaps the comparator inputs and the ladder side with the pad polarity
       and keeps the mean of the two flip codes.
     - logic bench trim cases, in which both polarities flip, and the rlm bench. Built: tx_trim
       runs passes A and B with trim_mode 1 and 2, which swap the ladder side and the comparator
       inputs in trim_ladder. Both benches pass, and every rlm run reports its two flip codes.
   * - R3
     - With 2 mV comparator offset at 60% swing a part needing +7% flips at 12.8 and 17.2, the
       second search never flips, and a trimmable part is flagged.
     - serious
     - Zero the comparator offset first (both inputs on one tap), trim at full swing.
     - logic bench cases trim_needs_plus_end_with_offset, trim_needs_minus_end_with_offset and
       trim_untrimmable_mismatch. Built: tx_trim zeroes the offset on trim_mode 3 first, and
       tx_logic runs the trim on the main tap alone at code 50 and full swing. The three cases
       pass.
   * - R4
     - An AC-coupled far end settles with τ = 10 µs, while 64 decisions take 0.51 µs, so a good
       part times out.
     - serious
     - A programmed settling wait of up to 4.2 τ after every change, and a time-out that
       counts time.
     - logic bench case trim_ac_coupled_far_end. Built: tx_trim waits settle_cycles after every
       change and counts time_limit in clock cycles. The case passes.
   * - R5
     - A latch opaque over windows ℓ-1 and ℓ reopens at the edge that closes the c(1) window,
       so c(1) sees the next symbol one clock-to-Q after its window.
     - serious
     - latch_cml is transparent in window ℓ+2 only and holds x[p] over [p+2, p+6).
     - latch_cml wiring in tx_slice, line_margin_ps printed by the lane at every corner.
   * - R6
     - A line clocked by a ÷2 of phase ℓ moves inside a window that a tap reads, leaving a
       12.5 ps slot.
     - serious
     - Line ℓ is launched from φℓ-1, with min(t_d, 62.5 ps - t_d) less skew of 12 ps or more.
     - line_margin_ps printed by the lane at every corner.
   * - R7
     - The CMOS 4:1 sampled window 0 only 0.5 ns after the clk250 edge that launched d[], which
       the slow Liberty's clock-to-Q and the path after it do not fit.
     - serious
     - The flip-flop of window k samples on the clk1g edge that closes it (k + 1 ns), and the
       flow constrains d[] against clk1g.
     - mux4_cmos and the lane at slow and slow_cold. The flow's slack rows stay open until the
       flow script is built.
   * - R8
     - A mis-rotated c(-1) selector cannot move com_db when the model places taps by equation.
     - serious
     - Each tap's pulse response comes from a short transistor transient of the driver as wired
       in tx_slice, at each corner.
     - fault_c_m1_rotation on the c(-1) pulse decks, and the model test that a tap moved by 1 UI
       changes COM.
   * - R9
     - With emitter followers the off output device sees VCE = 1.78 V at slow_cold, above the
       kit's 1.6 V.
     - serious
     - The selector's loads drop 0.45 V of common mode before the output bases.
     - vce_max_v printed by the lane at every corner.
   * - R10
     - code_m1 = 63 wraps code(0) to 51 and draws 36 mA; trim codes 17 to 31 are undefined.
     - minor
     - Register writes saturate at each tap's range, and code(0) saturates.
     - logic bench case writes_saturate.
   * - R11
     - 10 dB return loss at 8 GHz allows 266 fF a side (248 fF at slow), leaving 48 fF after the
       pad and ESD.
     - minor
     - A 48 fF budget a side for devices, loads, ladder and wiring, or series peaking.
     - rl bench (stretch row, missed at three corners, signoff/pending).
   * - R12
     - CI cost was understated at about 105 CPU minutes.
     - minor
     - Costed at about 110 CPU minutes, lane runs first.
     - CI wall time recorded in the README.
   * - S1
     - c(1) reading L3 instead of L2 in window 2 passes every row. The model's isolated symbol
       rides one line, the short preset leaves c(-3), c(-2) and c(1) at code 0, and static
       levels do not depend on the line read. An msb/lsb swap in a side tap hides the same
       way behind an outer symbol.
     - serious
     - The block simulations take every tap's pulse on each of the four lines, with msb and lsb
       driven apart, and fail when the four differ in cursor position or beyond a small
       amplitude tolerance.
     - The rows tap_line_cursor, tap_line_amplitude, tap_msb_lsb_low and tap_msb_lsb_high from
       the lane bench's block decks, and fault_c_m1_rotation.
   * - S2
     - The handshake accepts c(0) requests, but code(0) is always 50 less the other codes, so a
       c(0) step cannot be carried out and the partner gets no defined answer.
     - serious
     - A c(0) request changes no code and is answered at once, with at-maximum for an increment
       and at-minimum for a decrement. The logic bench tests both from a mid-range code.
     - logic bench case main_tap_answer.

The first transistor lane was then read cell by cell and run at typical and slow_cold. Its
findings are L1 to L13.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - ngspice 45 detaches a node named like a .param (vdd) from about the 100th node of a
       subcircuit call. Every code, trim and swing pin that the lane tied to vdd floated, and the
       tails carried about 1 mA instead of 10 mA.
     - serious
     - Every static pin has its own net and kit tie cell.
     - The lane lists the expanded netlist before each run and stops on any node in braces
       (test_braced_node_found_on_a_device_line and its neighbours in the measurement tests).
   * - L2
     - With the pins tied, ngspice stopped with "timestep too small" within a nanosecond of the
       clocks' start, because steps of 6 ps or more across a regenerating CML latch send Newton
       into NaN, from which it never recovers.
     - serious
     - From the clocks' start two capacitors on isolated 40 GHz sines in quadrature bound the
       steps to about 3.4 ps, while the static bias settling keeps steps of up to 1 ns.
     - The lane at every corner, 0 errors in 128 symbols each. A reproducer ran at 3 and 4 ps
       and stopped at 6 and 8 ps (doc/failures.md).
   * - L3
     - No operating point of the whole lane, and a 300 ns hold that does not cover slow (vbd
       needs 350 ns there).
     - serious
     - The hold is 360 ns. An operating point held at a hold run's node voltages was tried and
       KLU refused some of the held nodes, so the lane still starts from uic.
     - The lane prints vbd and vbt at data start. The 360 ns power-up is a design figure, given
       in the datasheet with the runs behind it.
   * - L4
     - Selector window devices in soft saturation and 10 mV/ps window clocks, so outputs settled
       to 5% only at the end of the window at slow.
     - serious
     - Summing pairs at 1.2 mA into 167 Ω, separate window followers for the selectors (1.5 mA)
       and the latches (1 mA), real loads on selector_main.
     - sel_tb at every corner: the main tap settles in 36.7 ps (msb) and 37.7 ps (lsb) at slow and
       the side selectors in 45.8 ps. The window devices' VBC is still +0.43 to +0.53 V.
   * - L5
     - selector_main's followers differed from clock_buffer's, and put a tail drain at 1.319 V at
       fast process, 2.625 V and 110 °C.
     - minor
     - selector_main carries an exact copy of the window generator.
     - sel_tb and the crossed corners.
   * - L6
     - The CML 4:1 and selector testbenches loaded their outputs more lightly than the lane.
     - minor
     - Real selector, latch and tap loads in both testbenches.
     - sel_tb, cmlser_tb, and line_margin_ps in the lane.
   * - L7
     - One lane run cost 8 to 25 CPU minutes, with a 72-symbol latency search and a 300 ns hold
       at 100 ps steps.
     - minor
     - The latency is searched over 9 symbols around the known 48, the hold takes steps of up to
       1 ns, and the lane prints its CPU time.
     - The lane's CPU time in its log.
   * - L8
     - A starved output stage was reported only as symbol errors.
     - minor
     - The lane prints the pads' static drop, vbd and vbt at data start and the first stage (D
       lines, L lines, main-tap pre-drivers, pads, far end) that carries a wrong bit or symbol.
     - Measurement tests for the binary stage check and the first-wrong-stage pick.
   * - L9
     - Each pad carries about 120 fF beyond the 200 fF of pad and ESD against a 48 fF budget.
     - minor
     - Series peaking is the fallback. Not done yet.
     - Return loss (stretch), open.
   * - L10
     - Pending reasons claimed more than was measured.
     - minor
     - The pending list says what was run and what was seen.
     - signoff/pending.
   * - L11
     - The README did not name the tests-only command and mixed old figures with new.
     - minor
     - The README's tables name the run behind each figure.
     - README.
   * - L12
     - Tests that could not fail: a channel loss true by construction, a VCE worst-pick with
       names swapped but not values, prbs7 accepting the zero state, debounce untested.
     - minor
     - The loss is read from ngspice's AC run of the fitted channel, the worst-pick test swaps
       values, prbs7 refuses the zero state, and the crossing clusters that replaced debounce
       keep every line crossing and have tests.
     - test_spice_channel_loss_at_8ghz, test_vce_max_picks_the_larger_value_in_either_order,
       test_prbs7_refuses_the_zero_state, test_clusters_*.
   * - L13
     - The behavioural stand-in lane was skipped, so a dead output stage could not be told from
       a timing fault.
     - minor
     - The stage check of L8 serves that purpose.
     - As L8.

A review of the corners and the drawn selector then ran the lane at slow_cold and at typical in
the long preset, read its waveforms, and ran the selector configuration. Its findings are V1 to V9.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Windows w0 and w2 lasted 60.0 ps and w1 and w3 65 ps, the main cursor was 8% low on odd
       symbols, selector_main's windows led the side taps' by about 5 ps, and line_margin_ps did
       not look at c(0)'s reads.
     - serious
     - The cause was the lane deck, which wrote ck90's delay with four digits and started it
       2.5 ps early. Deck times are written to 0.01 ps. selector_main's lead is the schematic's
       missing wiring, and its extraction sits within 0.9 ps.
     - Lane rows window_min, window_max and main_window_skew at every corner, c(0)'s reads in
       line_margin_ps, benches/blocks/win_tb.py, test_lane_deck.py.
   * - V2
     - At slow_cold in the short preset the pads' levels gave R_LM 0.83 at trim code 8, and no
       row looked at level mismatch in the data path.
     - serious
     - The main tap's msb tail settled 9% low at the lane's data start. tail_dac has one code
       pass for every 32 units and an msb reference at twice the lsb's current, so both tails
       follow vbd together.
     - Locked row rlm_data_path (lane.rlm_pads at every corner), benches/blocks/dac_settle_tb.py.
   * - V3
     - The selectors' window devices sit at VCE 0.39 to 0.47 V, least at 110 °C with vcc
       2.625 V, which no locked corner covers, and the fT table held VCE 1.0 V only.
     - serious
     - fT table at VCE 0.5 V. The side selector's divider moved from 16% to 12%, after sel_tb's
       side selector took 62.3 ps at slow_hot_high. The lane deck carries picosecond breakpoints
       over the first clock edges, which the hot corners need.
     - signoff/selector_main.toml adds hot_high and slow_hot_high to the locked corners, so the
       selector bench (extracted, latch-fed) holds settle_ps there in CI: 25.8 and 35.0 ps.
       sel_tb and the lane were run at both corners outside CI (doc/cells.md). The 0.7 V of VCE
       on both devices is not reached (doc/failures.md).
   * - V4
     - Ideal or light drivers under locked figures: PWL currents in the selector bench, 150 Ω
       lines in the model's block decks, E-sources in the rlm bench, and D lines at about
       437 Ω into 120 fF that settle after c(-3) starts to read them.
     - serious
     - The selector bench is fed by latch_cml cells from copies of mux4_cml's retiming stage,
       clocked by clock_buffer. With them the main tap's selector missed at slow (62.0 ps): the
       output pair's base-collector capacitance carried the pad's slow approach back to the
       selector output. tap_output now has neutralising capacitors (doc/failures.md).
       mux4_cml's retiming output runs 1.75 mA into 150 Ω. The model's block decks take their
       lines from latch_cml cells and copies of mux4_cml's retiming flip-flop, loaded as in the
       slice, and the rlm bench drives the main tap from a copy of selector_main's output muxes.
     - selector.settle_ps at six corners: 19.9, 37.9, 21.7 and 15.2 ps at typical, slow,
       slow_cold and fast, and 25.8 and 35.0 ps at hot_high and slow_hot_high. Lane row
       d_line_settle, cmlser_tb, the model and rlm benches. Closed.
   * - V5
     - The loop is not closed at every corner: model_agreement is never measured in CI, slow
       gives no COM, three rlm samples find no operating point, and the codes come from training
       on stand-in pulses.
     - serious
     - The lane script runs the block decks, training on their model, the trim sequence and the
       whole lane in one run a corner, and the block and rlm decks start from a supply ramp.
     - Lane rows model_agreement, com_long, the tap_line rows and rlm_trimmed_mismatch at every
       corner. Open: the block decks' cost (model) and the trim sequence's blind spot for a
       differential level offset (rlm_trim_offset) in signoff/pending.
   * - V6
     - The plan's budget rows for clocks and latches were off, and no power bench measures the
       energy.
     - minor
     - The plan carries the measured currents.
     - Open: energy in signoff/pending.
   * - V7
     - The pending list and documents missed or misstated several items (margin against tap
       count, CI time, trim_ladder at slow, stale R1 to R4).
     - minor
     - R1 to R4 name their covering runs. The other items are not mended yet.
     - This table; the remaining items stay open.
   * - V8
     - COM's terms do not name the equations of IEEE Std 802.3 Annex 93A that they implement.
     - minor
     - Docstrings to name each equation and any departure.
     - model/link.py. Two departures make COM higher than the annex's form would: the
       transmitter noise (1.5 to 1.6 dB) and the dual-Dirac jitter (0.25 to 0.29 dB). Both are
       open.
   * - V9
     - model/agreement.py imports the lane bench for the sent symbols.
     - minor
     - The PRBS13 symbol sequence to move into benches/stimulus.py.
     - Open.

A review of the loop at every corner then read a clean-clone CI run, ran the c(-3) block deck
with its pulse plan moved by one symbol, tried the kit's stock OpenROAD flow on tx_logic, and
emulated tx_trim's passes on the logic bench's pad model. Its findings are W1 to W9.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Each block-deck pulse took its baseline over the UI before its cut, where about 2.4% of the
       previous pulse remained, so the peak spread of 1.67 to 2.47% (largest on c(-3) line 0)
       measured the pulse plan. The cut ended at 4 UI, so a tail of c(0) beyond it was in
       neither COM nor the model eye.
     - serious
     - Every pulse against the idle level, from templates before the first pulse and at the end
       of a 16-symbol quiet stretch after the last. Each tap's cut runs until the last pulse's
       leftover is under 0.5% of its peak (6 UI for c(-3)), and where a cut reaches its
       successor's, the last pulse's scaled tail is subtracted from the later one.
     - The lane rows tap_line_cursor, tap_line_amplitude, tap_msb_lsb_low, tap_msb_lsb_high
       and com_long at every corner, and the extraction's tests in tests/test_blocks.py (a tail
       into the next cut, a drifting idle level, a tail past the longest cut). In the
       clean-clone signoff run of 9dbc9d0 the peak spread is 0.11 to 0.44%, msb over lsb 1.932
       to 2.007 and COM 9.75 to 10.30 dB. c(0)'s leftover after 4 UI is 0.03 to 0.10% of its
       peak, and a cut at 8 UI moves COM by 0.04 dB and the model eye's error by 0.46 points
       at most.
   * - W2
     - The neutralising capacitors sit in all five taps (39.9 fF a pad), but only the main tap's
       selector gains from them. The side selectors settle 0 to 2 ps later with them, and their
       24.2 fF a pad cost about 0.7 to 1 dB of return loss.
     - moderate
     - Only the main tap keeps the capacitors. The side taps use tap_output_pairs, the same pairs
       and collector run without them, and tap_output wraps it with the capacitors for the main
       tap.
     - sel_tb's side selector with and without them at typical and slow (c(-1): 23.0 and
       42.4 ps with, 22.0 and 40.4 ps without), the selector bench on the extracted selector_main
       (19.9 and 37.9 ps with the main tap's capacitors, 21.9 and 62.0 ps without), the rl bench
       at the four corners (9.37, 8.22, 8.50 and 10.36 dB, 0.50 to 0.57 dB more than before), and
       the lane at every corner in CI.
   * - W3
     - The D lines settle only 0.26 ps before their c(-3) read at slow, with nothing left for
       mismatch, the hot high-supply case or a later d[] launch.
     - serious
     - mux4_cml's retiming slave runs 2.2 mA into 118 Ω instead of 1.75 mA into 150 Ω, on an
       Nx=2 data pair (0.61 mA more a mux4_cml at typical, 4.9 mA for the slice). The project row
       d_line_settle rises from 0 to 8 ps.
     - The lane at the four corners (lane.d_settle_margin_ps 18.3, 8.9, 11.2 and 26.1 ps at
       typical, slow, slow_cold and fast, every other row met) and once at slow_hot_high from a
       scratch configuration that adds that corner (9.3 ps, 58.1 mV, no error), and cmlser_tb at
       the four corners (19.5, 10.6, 13.3 and 27.0 ps).
   * - W4
     - Both trim passes take their ladder tap from one ratio search at symbol 11, so an offset
       common to the four levels does not cancel. Slow sample 2 of the rlm bench trims from
       0.9965 to 0.9784, and on the pad model with every level 8.6 mV off the sequence flagged
       10 of 14 trimmable parts and left the other 4 one or two codes off.
     - serious
     - Pass B reads its own rho at symbol 00 on the padp string and uses its own lambda tap, so
       each pass sits about 2O/3 either side of the best code and the mean cancels O.
     - Logic bench case trim_level_offset (14 parts needing -7.5 to +7.5% at +8.6 and -8.6 mV,
       all within one code of their best code), and the rlm bench at the four corners with their
       20 mismatch samples on 252cdc4, where no sample ends more than 0.0056 below its untrimmed
       ratio (a code is about 0.013) and slow sample 2 trims to 0.9909.
   * - W5
     - A pass that runs off the top of the trim range times out a trimmable part (+6% with
       -8.6 mV of offset ends out of range although the two thresholds' mean is 15.7).
     - serious
     - A pass that runs off either end retries one ladder tap further out, up to six, with the
       table's correction extended by its step for each tap, and only the mean is judged against
       0 to 16. The rlm bench's decision limit is 84, counted for the longest run.
     - Logic bench cases trim_level_offset (retries of up to three taps), trim_retry_limit
       (every level 40 mV high, flagged after six retries), the untrimmable case and the run
       limit case. Four of the range sweep's ±8.5% runs now end at code 0 or 16 instead of the
       flag and are kept as listed misses (trim_sweep_listed_misses).
   * - W6
     - In the routed logic at the slow Liberty corner cmp_out reaches the trim register through
       45 cells in 8.87 ns, where about 3.5 ns is left.
     - serious
     - cmp_out only enters the vote count at the edge that takes cmp_clk low, the sequence acts
       on it a cycle later and the lambda table reads the stored rho tap. The SDC gives cmp_out
       an input delay of 0 to 4 ns against clk125.
     - The logic bench's trim cases and the rlm bench, and the flow bench's routed timing
       (setup slack 0.24 ns at slow, 1.51 ns at fast, no failing endpoint).
   * - W7
     - No check holds d[] against clk1g. At slow the routed logic delivers d 0.87 to 0.96 ns after
       the clk250 port, and window 0 is read about 1 ns after that edge.
     - serious
     - d[63:0] (windows 0 and 1) leaves on clk250's falling edge 2 ns before d[127:64] of the same
       half. flow/slice.sdc times each 32-bit group against a virtual clock at its window's
       capture, with ck1b's delay and the mux4_cmos flip-flops' setup and hold from
       benches/blocks/capture_tb.py at slow and fast. The lane launches each part at the routed
       logic's arrival after its own edge.
     - The logic bench's data path and reset cases, tests/test_capture_tb.py and
       tests/test_lane_deck.py, the flow bench (d[63:0] and d[127:64] reach their pins 1.332 and
       1.331 ns after their edges at slow, 0.457 and 0.433 ns at fast, with no negative slack),
       and the lane at slow and fast launched at those arrivals (README).
   * - W8
     - The PRBS13 generator builds each of its 256 bits from earlier ones and the checker counts
       errors serially, so setup slack is -5.52 ns at the slow Liberty corner after global
       routing.
     - serious
     - Every generator output and next-state bit is an XOR of at most 13 state bits from a GF(2)
       matrix worked out at elaboration. The checker's count is an adder tree with its 32-check
       sums registered, so error_count follows a word two clk125 edges after it is sampled.
     - Logic bench cases prbs_matches_lane, checker_counts_errors, checker_latency and
       checker_loops_generator, and the flow bench's routed timing (no failing endpoint at slow
       or fast).
   * - W9
     - rlm_data_path read 0.960 to 0.973 while the same runs' trim read 0.9868 to 0.9999. The
       pads' level fit removes three symbols of interference either side, so the bench
       receiver's echo, one round trip of the short channel (24 UI) later, stays in the four
       level means (a synthetic record with equal levels and the slow lane's echo reads 0.9703).
       The trim's figure is the spacing measure, which moves half as far as the IEEE ratio.
     - moderate
     - Traced, not yet applied: the pad fit takes one interference term for each offset from 21
       to 28 symbols, from the channel deck's line delay (benches/level_echo.py,
       fit_with_echo). Circuits and the trim sequence need no change.
     - tests/test_level_echo.py, and benches/level_echo.py on the lane records of 38d8c69 (0.9932
       at slow, 0.9948 at fast, against 0.9655 and 0.9715 with the lane's fit). Standalone lane
       decks give 0.9922 at typical and 0.9792 at slow_cold. Open until the lane bench takes the
       fit.
