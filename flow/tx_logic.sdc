# tx_logic between the switch core and the slice's transistor blocks

# Clocks, rising edges together at the ports
create_clock -name clk125 -period 8.0 -waveform {0.0 4.0} [get_ports clk125]
create_clock -name clk250 -period 4.0 -waveform {0.0 2.0} [get_ports clk250]

# Once the tree is built (the flow sets clock_tree_built), the clocks are timed through it
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Drivers and loads
set data_inputs [get_ports {word[*] loopback[*] addr[*] wdata[*] write}]
set slice_outputs [get_ports {code_m3[*] code_m2[*] code_m1[*] code_0[*] code_p1[*] trim[*] swing
                              tap_select[*] trim_mode[*] cmp_offset[*] cmp_clk}]
set switch_outputs [get_ports {rdata[*] status[*] timeout error_count[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The switch core launches word, loopback and the register bus from its own clk125 flops. We
# allow 3.0 ns for its tree, clock-to-output and the wire across at slow, and at least 1.0 ns at
# fast. It samples our outputs with 2.0 ns of wire and setup.
set_input_delay -clock clk125 -max 3.0 $data_inputs
set_input_delay -clock clk125 -min 1.0 $data_inputs
set_output_delay -clock clk125 -max 2.0 $switch_outputs
set_output_delay -clock clk125 -min 0.0 $switch_outputs

# The static codes and the trim and ladder controls settle into the slice's DACs, ladder and
# comparator, which are read many cycles later
set_output_delay -clock clk125 -max 2.0 $slice_outputs
set_output_delay -clock clk125 -min 0.0 $slice_outputs

# cmp_out is valid from 12 ns after cmp_clk rises and is sampled at the clk125 edge that takes
# cmp_clk low, 16 ns after the rise, which leaves 4 ns before that edge
set_input_delay -clock clk125 -max 4.0 [get_ports cmp_out]
set_input_delay -clock clk125 -min 0.0 [get_ports cmp_out]

# request comes from the far-end partner with no clock and passes a two-flop synchroniser
set_false_path -from [get_ports {request[*]}]

# rst_n is asynchronous, its release too, so recovery and removal are not timed against a clock.
# Its spread to the registers is bounded to one clk125 period instead.
set_max_delay 8.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# On-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# d[] against the slice's window clocks
source [file join [file dirname [info script]] slice.sdc]
