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
