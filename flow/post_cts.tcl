set ::clock_tree_built 1
read_sdc $::env(TERNEG_SDC)

# Estimate again, because port loads set after the parasitics are timed wrongly until they are made anew.
estimate_parasitics -placement

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "Detailed placement failed after timing repair: $message"
}
check_placement -verbose
