# Timing of the finished tx_logic at one Liberty corner, for benches/flow.py. It reads
# FLOW_LIBERTY, FLOW_RESULTS (the flow's results folder) and FLOW_OUT (a folder of its own).

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_RESULTS)/6_final.sdc
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

set out $::env(FLOW_OUT)
set record [open $out/timing.txt w]
puts $record "corner $::env(FLOW_CORNER)"

# Cells, fill left out
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {![[$inst getMaster] isFiller]} { incr cells }
}
puts $record "cells $cells"

# Drivers of loaded nets that the SPEF left without parasitics. The tree's dummy loads drive
# nothing and need none.
report_parasitic_annotation -report_unannotated > $out/annotation.txt
set listing [open $out/annotation.txt]
set unannotated 0
set block [ord::get_db_block]
foreach line [split [read $listing] "\n"] {
  if {![regexp {^\s+(\S+)$} $line -> name]} continue
  set term [$block findBTerm $name]
  if {$term eq "NULL"} { set term [$block findITerm $name] }
  if {$term eq "NULL"} { error "unannotated driver $name is in neither the netlist nor its ports" }
  set net [$term getNet]
  if {$net ne "NULL" && [$net getITermCount] + [$net getBTermCount] > 1} { incr unannotated }
}
close $listing
puts $record "unannotated $unannotated"

# Every endpoint's worst slack
set endpoint_args {-group_path_count 1000000 -endpoint_path_count 1 -unique_paths_to_endpoint}
foreach {check delay} {setup max hold min} {
  foreach end [find_timing_paths -path_delay $delay {*}$endpoint_args] {
    puts $record "$check [get_full_name [get_property $end endpoint]] [get_property $end slack]"
  }
}

# Worst paths, and the paths to every bit of d[]
proc report_to {file args} {
  report_checks {*}$args -format json > $file
}
report_to $out/setup_paths.json -path_delay max -group_path_count 20 -endpoint_path_count 1 \
  -unique_paths_to_endpoint
report_to $out/hold_paths.json -path_delay min -group_path_count 20 -endpoint_path_count 1 \
  -unique_paths_to_endpoint
report_to $out/d_late.json -path_delay max -to [get_ports {d[*]}] {*}$endpoint_args
report_to $out/d_early.json -path_delay min -to [get_ports {d[*]}] {*}$endpoint_args

# The derate as applied: the data delay of the worst register-to-register path, late and early,
# with the constraints as read and again with every derate removed. Each search ends on a rising
# D, because the worst slack may fall on the other edge once the derate is gone.
proc data_delay {end} {
  set points [get_property $end points]
  expr {[get_property [lindex $points end] arrival] - [get_property [lindex $points 0] arrival]}
}

# A path end lasts only until the next search, so each is read at once
proc probe_delays {from to} {
  set delays {}
  foreach delay {max min} {
    set end [lindex [find_timing_paths -from $from -rise_to $to -path_delay $delay] 0]
    if {$end eq ""} { error "no $delay path from [get_full_name $from] to a rising [get_full_name $to]" }
    lappend delays [data_delay $end]
  }
  return $delays
}

set worst [lindex [find_timing_paths -from [all_registers] -to [all_registers -data_pins] -path_delay max] 0]
if {$worst eq ""} { error "no register-to-register path" }
set from [[get_property $worst startpoint] instance]
set from [get_cells [get_full_name $from]]
set to [get_property $worst endpoint]
lassign [probe_delays $from $to] late early
unset_timing_derate
lassign [probe_delays $from $to] late_bare early_bare
puts $record "derate late $late $late_bare"
puts $record "derate early $early $early_bare"
puts $record "end"
close $record
