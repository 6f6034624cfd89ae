# Stand-in for d[] until its constraints against the slice's window clocks are written. The slice
# reads d[63:0] 1 and 2 ns after a clk250 rising edge, having launched them on the falling edge
# before it, and d[127:64] 3 and 4 ns after the rising edge that launched them. Each half must
# hold until its last window is read, which is when the next launch of that half starts.
set low_bits {}
set high_bits {}
for {set bit 0} {$bit < 64} {incr bit} {
  lappend low_bits "d\[$bit\]"
  lappend high_bits "d\[[expr {$bit + 64}]\]"
}
set_output_delay -clock clk250 -max -1.0 [get_ports $low_bits]
set_output_delay -clock clk250 -min -2.0 [get_ports $low_bits]
set_output_delay -clock clk250 -max 1.0 [get_ports $high_bits]
set_output_delay -clock clk250 -min 0.0 [get_ports $high_bits]
set_load 0.010 [get_ports {d[*]}]
