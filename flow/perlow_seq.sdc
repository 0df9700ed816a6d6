# perlow_seq: the wake-up sequencer on the always-on 32.768 kHz clock. Read at every step of
# the flow and by flow/timing.tcl, one corner at a time. Units: ns, pF (the kit's Liberty).

# Port budgets against the mean clock arrival at the registers: '-clock clk' before the tree,
# a -reference_pin once ::clock_tree_built is 1 (flow/post_cts.tcl, flow/timing.tcl).
source /opt/signoff/sdc.tcl

# CLOCK
set clk_period 30517.6
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}
# Setup: 1% of the period for the 32 kHz oscillator's cycle jitter, a budget (the oscillator
# is outside this project). Hold compares one edge with itself: 50 ps for the tree.
set_clock_uncertainty -setup [expr {0.01 * $clk_period}] [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVE AND LOAD
# Every input edge as from the kit's sg13g2_buf_1, the cell that benches/seq_cosim.inc puts on
# the sequencer's pins in the whole-circuit bench (the clock there comes through 1 kohm alone).
# pgood comes from perlow_ls_dn, whose long-channel stages are far slower than that
# (signoff/pending, pgood_edge).
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
# ref_en and pass_en each drive a perlow_ls_up input, 1.5 um2 of thick-oxide gate in all, and
# the wire into the macro; ready leaves the macro for the monitor's logic. 10 fF on each.
set_load 0.010 [all_outputs]
# Liberty's fanout limit, clocks too.
set_max_fanout 8 [current_design]

# ON-CHIP VARIATION
# 5% on every cell and net delay, early and late, clock and data paths alike.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late  -net_delay 1.05

# ASYNCHRONOUS INPUTS
# rst_n, en and pgood bear no relation to clk: en enters a two-flop synchroniser; rst_n clears
# every flop, pgood (as pgood_clear_n = rst_n & pgood) the pgood synchroniser, the filter and
# ready. The input delay of 0 only makes each port a start point for the bound below.
set async_inputs [get_ports {rst_n en pgood}]
set_input_delay 0 -clock clk $async_inputs
# Asynchronous inputs: a bound of 20 ns from the port to every flop, the recovery check at the
# clears included, so that no clear or synchroniser input hangs on a weak net. It ignores the
# tree's latency, since no clock launches these inputs.
set_max_delay 20 -ignore_clock_latency -from $async_inputs
# Asynchronous inputs: no hold or removal check. A release of a clear on any edge is safe by
# construction (rtl/perlow_seq.sv): each flop that it clears holds its cleared value at D until
# the release has passed a synchroniser, except the synchronisers' first stages (en_first,
# pgood_first), which the second stages resolve. en feeds only en_first.
set_false_path -hold -from $async_inputs

# OUTPUTS
# ref_en, pass_en and ready, each a register's output: they must settle within 80% of the
# period after the edge (the analog side answers in microseconds); no register outside
# captures them, so the hold side only asks that they do not change before the edge.
set outputs [all_outputs]
set_output_delay {*}[at_mean_arrival clk] -max [expr {0.2 * $clk_period}] $outputs
set_output_delay {*}[at_mean_arrival clk] -min 0 $outputs
