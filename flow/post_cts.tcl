# Timing repair once the tree is built. The flow has dropped SDC_FILE by now, so the SDC comes
# from TX_LOGIC_SDC, and it is read again so that the clocks are propagated.
set ::clock_tree_built 1
source $::env(TX_LOGIC_SDC)
estimate_parasitics -placement
repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  save_progress 4_1_error
  error "Detailed placement failed after timing repair: $message"
}
check_placement -verbose
