# Stand-in for d[] until its constraints against the slice's window clocks are written: a plain
# budget against clk250 and the load of the 4:1 pass-gate stage
set_output_delay -clock clk250 -max 1.0 [get_ports {d[*]}]
set_output_delay -clock clk250 -min 0.0 [get_ports {d[*]}]
set_load 0.010 [get_ports {d[*]}]
