# Timing of the routed sequencer at one corner: that corner's Liberty alone, parasitics
# extracted afresh from 6_final.odb, the committed SDC read against the built tree, and the 5%
# derate on cells and nets. flow/run_flow.py runs it once a corner (openroad -exit) and reads
# the lines 'perlow NAME = VALUE' that it prints.
#
# Environment: PERLOW_CORNER (slow or fast), PERLOW_LIB, PERLOW_ODB, PERLOW_SDC, PERLOW_RCX_RULES,
# PERLOW_RC_SCALE (the factor on every extracted R and C), PERLOW_OUT (folder for the reports).

foreach name {PERLOW_CORNER PERLOW_LIB PERLOW_ODB PERLOW_SDC PERLOW_RCX_RULES PERLOW_RC_SCALE PERLOW_OUT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "timing.tcl: $name is not set" }
}
set corner $::env(PERLOW_CORNER)
set out $::env(PERLOW_OUT)
set scale $::env(PERLOW_RC_SCALE)

read_liberty $::env(PERLOW_LIB)
read_db $::env(PERLOW_ODB)

# PARASITICS
# The kit flow's OpenRCX rules hold one, nominal, corner: every R and C is scaled by
# PERLOW_RC_SCALE (above 1 at the slow corner, below at the fast one).
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(PERLOW_RCX_RULES)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
set spef [file join $out perlow_seq_$corner.spef]
write_spef $spef
read_spef $spef

# CONSTRAINTS
# Port budgets against the built tree. The SPEF is read again after the SDC: a load set after
# the parasitics is timed wrongly until they are read again ('signoff help timing').
set ::clock_tree_built 1
read_sdc $::env(PERLOW_SDC)
read_spef $spef
set_propagated_clock [all_clocks]
# The derate of the row, restated here so that the figures carry it whatever the SDC says.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late  -net_delay 1.05
# Recovery and removal at the flops' asynchronous clears are timed with setup and hold.
set sta_recovery_removal_checks_enabled 1

# REPORTS
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input_pins fanout} -digits 4 > [file join $out timing_${corner}_setup.rpt]
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input_pins fanout} -digits 4 > [file join $out timing_${corner}_hold.rpt]
report_check_types -max_slew -max_capacitance -max_fanout -violators -verbose \
  > [file join $out timing_${corner}_limits.rpt]
report_check_types -min_pulse_width -min_period -digits 4 > [file join $out timing_${corner}_pulse.rpt]
check_setup -verbose > [file join $out timing_${corner}_check_setup.rpt]

# FIGURES
proc figure {name value} { puts "perlow $name = $value" }
figure setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]
figure hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]
figure max_slew_violations [sta::max_slew_violation_count]
figure max_capacitance_violations [sta::max_capacitance_violation_count]
figure max_fanout_violations [sta::max_fanout_violation_count]
if {$corner eq "slow"} {
  # Antenna rule: a property of the layout alone, counted once.
  figure antenna_violations [check_antennas -report_file [file join $out antennas.rpt]]
}
