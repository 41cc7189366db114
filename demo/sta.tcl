# OpenSTA timing of a demo block at one corner (sta -exit demo/sta.tcl).
# Environment: DEMO_LIB (Liberty), DEMO_VERILOG (netlist, e.g. the routed write_verilog),
# DEMO_TOP, DEMO_CORNER (name), DEMO_OUT, and DEMO_CLOCK (the block's clock port, or empty).
# Blocks without a clock (the row blocks): a virtual clock of 10 ns times every
# input-to-output path. Clocked blocks: the clock on DEMO_CLOCK; inputs are launched at its
# falling edge (they change while the domino gates precharge) and outputs captured at the
# next falling edge (the end of evaluate); the domino and TSPC cells' Liberty (latches and
# flip-flops) give the rest. The shortest period with no negative setup slack is found by
# bisection; its inverse is the achieved clock frequency. Input and output delays 0, a
# 10 fF load on every output, 0.1 ns input transitions, no wire parasitics.
# time the precharge (clear) arcs of the domino cells too, so a flip-flop that captures a
# domino output sees its return to the precharge level in the hold check
set sta_preset_clr_arcs_enabled 1
read_liberty $::env(DEMO_LIB)
read_verilog $::env(DEMO_VERILOG)
link_design $::env(DEMO_TOP)
set clk [expr {[info exists ::env(DEMO_CLOCK)] ? $::env(DEMO_CLOCK) : ""}]

proc constrain {period clk} {
  if {$clk eq ""} {
    create_clock -name vclk -period $period
    set_input_delay 0 -clock vclk [all_inputs]
    set_output_delay 0 -clock vclk [all_outputs]
  } else {
    create_clock -name clk -period $period [get_ports $clk]
    set ins [lsearch -all -inline -not -exact [all_inputs] [get_ports $clk]]
    set_input_delay 0 -clock clk -clock_fall $ins
    set_output_delay 0 -clock clk -clock_fall [all_outputs]
  }
  set_input_transition 0.1 [all_inputs]
  set_load 0.01 [all_outputs]
}

proc worst {} { return [sta::time_sta_ui [sta::worst_slack_cmd max]] }

if {$clk eq ""} {
  set period 10.0
  constrain $period $clk
  set ws [worst]
  set arrival [expr {$period - $ws}]
} else {
  # bisection on the period: setup slack >= 0 at hi, < 0 at lo
  set lo 0.05
  set hi 100.0
  constrain $hi $clk
  if {[worst] < 0} { puts "DEMO sta: no period up to $hi ns meets setup"; exit 1 }
  while {$hi - $lo > 0.005} {
    set mid [expr {($lo + $hi) / 2.0}]
    constrain $mid $clk
    if {[worst] >= 0} { set hi $mid } else { set lo $mid }
  }
  set period $hi
  constrain $period $clk
  set ws [worst]
  set arrival $period
}
set rpt $::env(DEMO_OUT)/$::env(DEMO_TOP).sta_$::env(DEMO_CORNER).rpt
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 3 > $rpt
report_checks -path_delay min -digits 3 >> $rpt
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
set fh [open $::env(DEMO_OUT)/$::env(DEMO_TOP).sta_$::env(DEMO_CORNER).json w]
puts $fh [format {{"corner": "%s", "clock": "%s", "period_ns": %.3f, "fmax_mhz": %.1f, "worst_slack_ns": %.4f, "worst_hold_slack_ns": %.4f, "longest_path_ns": %.4f }} \
    $::env(DEMO_CORNER) $clk $period [expr {1000.0 / $period}] $ws $hold $arrival]
close $fh
puts "DEMO sta $::env(DEMO_CORNER): period [format %.3f $period] ns, longest path [format %.3f $arrival] ns"
