Design review
=============

The plan was reviewed before any circuit existed. Each reviewer worked concrete cases by hand
through one class of failure (ordinary operation, limits and mode changes, budgets) and reported
only faults with a failing case. Every finding below changed the plan. No limit was eased.

A second reading of the plan later added S1 and S2. Both held for the plan as written.

Rows whose covering test belongs to a part that is not built yet are open, and each stands in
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
     - rlm bench at every corner and with mismatch, a model test of λ(ρ). Open: trim_ladder,
       trim_comparator and the rlm bench are not built.
   * - R2
     - The opposite-polarity pass keeps the ladder on Vn. Vp sits 229 mV below the tap and the
       whole trim range moves it 6 mV, so every good part times out.
     - serious
     - The second pass swaps the comparator inputs and the ladder side with the pad polarity
       and keeps the mean of the two flip codes.
     - logic bench case in which both polarities flip, rlm bench. Open: not built.
   * - R3
     - With 2 mV comparator offset at 60% swing a part needing +7% flips at 12.8 and 17.2, the
       second search never flips, and a trimmable part is flagged.
     - serious
     - Zero the comparator offset first (both inputs on one tap), trim at full swing.
     - logic bench cases at ±8% with offset and just beyond ±8%. Open: not built.
   * - R4
     - An AC-coupled far end settles with τ = 10 µs, while 64 decisions take 0.51 µs, so a good
       part times out.
     - serious
     - A programmed settling wait of up to 4.2 τ after every change, and a time-out that
       counts time.
     - logic bench case with an AC-coupled far end in the model. Open: not built.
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
     - mux4_cmos and the lane at slow and slow_cold. The flow's slack rows are open: the logic
       is not built.
   * - R8
     - A mis-rotated c(-1) selector cannot move com_db when the model places taps by equation.
     - serious
     - Each tap's pulse response comes from a short transistor transient of the driver as wired
       in tx_slice, at each corner.
     - the mis-rotated c(-1) fault entry and a model test. Open: the model is not built.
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
     - logic bench register case. Open: not built.
   * - R11
     - 10 dB return loss at 8 GHz allows 266 fF a side (248 fF at slow), leaving 48 fF after the
       pad and ESD.
     - minor
     - A 48 fF budget a side for devices, loads, ladder and wiring, or series peaking.
     - rl bench (stretch row). Open: not built.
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
     - Open: the model's block simulations are not built.
   * - S2
     - The handshake accepts c(0) requests, but code(0) is always 50 less the other codes, so a
       c(0) step cannot be carried out and the partner gets no defined answer.
     - serious
     - A c(0) request changes no code and is answered at once, with at-maximum for an increment
       and at-minimum for a decrement. The logic bench tests both from a mid-range code.
     - Open: the logic is not built.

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
     - The lane prints vbd and vbt at data start. The power-up settling stays open as
       bias_startup.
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
