# d[] against the slice's window captures, sourced by tx_logic's SDC once clk125 and clk250 exist
# (clk250 at its port, 4 ns, rising at 0)

# Window k of a half, d[32k + 31:32k], is captured by the mux4_cmos flip-flops on the ck1b edge
# k + 1 ns after a clk250 rising edge. Each window gets a virtual clock whose rising edge is that
# capture at the clk1g source, so d[63:0], launched on clk250's falling edge, meets windows 0 and 1
# 3 and 4 ns later, and d[127:64] meets windows 2 and 3 3 and 4 ns after the rising edge. Window 3's
# capture falls on the next rising edge, at 0 of the following period.
set window_rise {1.0 2.0 3.0 0.0}

# ck1b from the clk1g source edge, through the bench's kit sg13g2_buf_8 and select_gen's chain,
# loaded by 32 mux4_cmos and the clock's level_shifter: 0.137 to 0.140 ns at fast and 0.254 to
# 0.261 ns at slow (benches/blocks/capture_tb.py, schematic). The capture is taken early at fast
# and late at slow, whichever corner the logic is timed at.
set ck1b_early 0.137
set ck1b_late 0.261

# What the flip-flops need at the d pin, against ck1b's 50% point, from the same runs. Setup: 0.179 ns
# at slow (window 0, rising d; window 2 needs 0.124 ns) and 0.083 ns at fast. Hold: d may move up to
# 0.092 ns before ck1b at slow and 0.075 ns before at fast. The larger need of the two corners is
# applied to every window.
set setup_need 0.179
set hold_need -0.075

# Each d pin carries one mux4_cmos input, 10.3 to 11.9 fF with the window's pass gate on (from
# the same runs), and we allow 30 fF for the route from the logic's pins to the mux4_cmos array
set load_max 0.042
set load_min 0.040

for {set window 0} {$window < 4} {incr window} {
  set rise [lindex $window_rise $window]
  create_clock -name window$window -period 4.0 -waveform [list $rise [expr {$rise + 2.0}]]
  set_clock_latency -source -early $ck1b_early [get_clocks window$window]
  set_clock_latency -source -late $ck1b_late [get_clocks window$window]

  set bits {}
  for {set bit [expr {32 * $window}]} {$bit < 32 * ($window + 1)} {incr bit} {
    lappend bits "d\[$bit\]"
  }
  set_output_delay -clock window$window -max $setup_need [get_ports $bits]
  set_output_delay -clock window$window -min [expr {-$hold_need}] [get_ports $bits]
  set_load -max $load_max [get_ports $bits]
  set_load -min $load_min [get_ports $bits]
}
