# After the clock tree: the SDC again, now taking its port budgets from the built tree
# (at_mean_arrival in /opt/signoff/sdc.tcl), then the timing repair that the stock step skips.
set ::clock_tree_built 1
read_sdc $::env(PERLOW_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
