# OpenSTA timing of a demo block at one corner (sta -exit demo/sta.tcl).
# Environment: DEMO_LIB (Liberty), DEMO_VERILOG (netlist, e.g. the routed write_verilog),
# DEMO_TOP, DEMO_CORNER (name), DEMO_OUT.  The row blocks hold no sequential element: a
# virtual clock times every input-to-output path (input and output delays 0, a 10 fF load
# on every output; no wire parasitics); the tie outputs are constants and stay unconstrained.
# The report gives the longest path and the slack against the period.
set period 10.0
read_liberty $::env(DEMO_LIB)
read_verilog $::env(DEMO_VERILOG)
link_design $::env(DEMO_TOP)
create_clock -name vclk -period $period
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]
set rpt $::env(DEMO_OUT)/$::env(DEMO_TOP).sta_$::env(DEMO_CORNER).rpt
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 3 > $rpt
report_checks -path_delay min -digits 3 >> $rpt
set ws [sta::time_sta_ui [sta::worst_slack_cmd max]]
set arrival [expr {$period - $ws}]
set fh [open $::env(DEMO_OUT)/$::env(DEMO_TOP).sta_$::env(DEMO_CORNER).json w]
puts $fh [format {{"corner": "%s", "period_ns": %.3f, "worst_slack_ns": %.4f, "longest_path_ns": %.4f }} \
    $::env(DEMO_CORNER) $period $ws $arrival]
close $fh
puts "DEMO sta $::env(DEMO_CORNER): longest path [format %.3f $arrival] ns"
