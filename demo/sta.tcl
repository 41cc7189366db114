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
# 2/3 divider chains (DEMO_GENCLK: "cell clock-pin divided-clock-pin", tspc_div23 CLK CLKOUT):
# the divided-clock pin of every such instance is a generated clock, its own CLK divided by
# 2 (the cell's shortest output period: 3 while it swallows), so the next cell of the chain
# is clocked through the CLK -> CLKOUT arc and MODOUT -> MODIN is a path between the two
# clocks; the generated clocks are propagated (the cell delays of their clock paths count, no
# wire parasitics), the block's own clock stays ideal as its inputs' and outputs' delays are
# given against its port edge. A period
# meets when setup slack >= 0 and no clock pin's minimum pulse width is violated. The
# divider's own shortest period (div_period_ns) counts only the checks at the divider
# instances' pins (setup of P and MODIN, pulse widths of CLK).
# time the precharge (clear / preset) arcs of the domino cells too, so a flip-flop that
# captures a domino output sees its return to the precharge level in the hold check
# (OpenSTA 3.1's variable; report_edges shows such an arc "Disabled by
# sta_preset_clear_arcs_enabled" without it)
set sta_preset_clear_arcs_enabled 1
read_liberty $::env(DEMO_LIB)
read_verilog $::env(DEMO_VERILOG)
link_design $::env(DEMO_TOP)
set clk [expr {[info exists ::env(DEMO_CLOCK)] ? $::env(DEMO_CLOCK) : ""}]
lassign [expr {[info exists ::env(DEMO_GENCLK)] ? $::env(DEMO_GENCLK) : ""}] gen_cell gen_src gen_out
set gen_insts {}
if {$gen_cell ne "" && $clk ne ""} {
  set gen_insts [get_cells -quiet -filter "ref_name == $gen_cell" *]
}

# the clock reaching `pin`: gen_<divider> when a divider's divided-clock pin drives it
# (through single-input cells), else the block's clock
proc gen_master {pin} {
  for {set hops 0} {$hops < 16} {incr hops} {
    set net [get_nets -quiet -of_objects $pin]
    if {$net eq ""} { return clk }
    set drv [get_pins -quiet -of_objects $net -filter "direction == output"]
    if {[llength $drv] != 1} { return clk }
    set inst [get_cells -of_objects $drv]
    if {[lsearch -exact [lmap x $::gen_insts {get_full_name $x}] [get_full_name $inst]] >= 0} {
      return "gen_[get_full_name $inst]"
    }
    set ins [get_pins -quiet -of_objects $inst -filter "direction == input"]
    if {[llength $ins] != 1} { return clk }
    set pin $ins
  }
  return clk
}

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
    # each generated clock names its master (the clock at its source pin): the block's
    # clock, or the generated clock of the divider whose CLKOUT drives it (through buffers);
    # without -master_clock OpenSTA 3.1 did not finish a slack search through the cell
    set todo $::gen_insts
    while {[llength $todo]} {
      set left {}
      foreach i $todo {
        set n [get_full_name $i]
        set m [gen_master [get_pins $n/$::gen_src]]
        if {$m ne "clk" && [llength [get_clocks -quiet $m]] == 0} { lappend left $i; continue }
        # made once: it follows its master's period (redefining it with -master_clock fails)
        if {[llength [get_clocks -quiet "gen_$n"]]} { continue }
        create_generated_clock -name "gen_$n" -source [get_pins $n/$::gen_src] -master_clock $m \
            -divide_by 2 [get_pins $n/$::gen_out]
      }
      if {[llength $left] == [llength $todo]} { error "generated clocks: no master for $left" }
      set todo $left
    }
    if {[llength $::gen_insts]} { set_propagated_clock [get_clocks gen_*] }
  }
  set_input_transition 0.1 [all_inputs]
  set_load 0.01 [all_outputs]
}

proc worst {} { return [sta::time_sta_ui [sta::worst_slack_cmd max]] }

# minimum pulse width violations (on the given pins, or all)
proc pulse_violations {{pins {}}} {
  # report_check_types takes no pin arguments: the whole report, lines of the given pins
  with_output_to_variable r { report_check_types -min_pulse_width -violators -verbose }
  if {![llength $pins]} { return [regexp -all {VIOLATED} $r] }
  set n 0
  foreach line [split $r "\n"] {
    if {![string match *VIOLATED* $line]} { continue }
    foreach p $pins {
      if {[string first [get_full_name $p] $line] >= 0} { incr n; break }
    }
  }
  return $n
}

# worst setup slack of the paths ending at the divider instances' pins
proc div_worst {} {
  set pins {}
  foreach i $::gen_insts { lappend pins {*}[get_pins -filter "direction == input" [get_full_name $i]/*] }
  set ws 1e30
  foreach pe [find_timing_paths -to $pins -path_delay max -group_path_count 1 -endpoint_path_count 1] {
    # get_property gives the slack in user units (ns) already
    set s [get_property $pe slack]
    if {$s < $ws} { set ws $s }
  }
  return $ws
}
proc div_clock_pins {} {
  set pins {}
  foreach i $::gen_insts { lappend pins [get_pins [get_full_name $i]/$::gen_src] }
  return $pins
}
proc meets {} { return [expr {[worst] >= 0 && [pulse_violations] == 0}] }
proc div_meets {} { return [expr {[div_worst] >= 0 && [pulse_violations [div_clock_pins]] == 0}] }

# bisection on the period with the test proc: it holds at hi, fails at lo
proc bisect {clk test} {
  set lo 0.05
  set hi 100.0
  constrain $hi $clk
  # (sta's exit takes no status: error ends the run with one)
  if {![$test]} { error "DEMO sta: no period up to $hi ns meets ($test)" }
  while {$hi - $lo > 0.005} {
    set mid [expr {($lo + $hi) / 2.0}]
    constrain $mid $clk
    if {[$test]} { set hi $mid } else { set lo $mid }
  }
  return $hi
}

set div_period 0
if {$clk eq ""} {
  set period 10.0
  constrain $period $clk
  set ws [worst]
  set arrival [expr {$period - $ws}]
} else {
  if {[llength $gen_insts]} {
    set div_period [bisect $clk div_meets]
    constrain $div_period $clk
    set rpt $::env(DEMO_OUT)/$::env(DEMO_TOP).sta_$::env(DEMO_CORNER).div.rpt
    set pins {}
    foreach i $gen_insts { lappend pins {*}[get_pins -filter "direction == input" [get_full_name $i]/*] }
    report_checks -to $pins -path_delay max -group_path_count 4 -format full_clock_expanded -digits 3 > $rpt
    report_checks -to $pins -path_delay min -group_path_count 4 -digits 3 >> $rpt
    # report_check_types takes no pins: the divider pins' lines of the whole report
    with_output_to_variable r { report_check_types -min_pulse_width -verbose }
    set fh [open $rpt a]
    foreach line [split $r "\n"] {
      foreach p [div_clock_pins] {
        if {[string first [get_full_name $p] $line] >= 0} { puts $fh $line; break }
      }
    }
    close $fh
    report_clock_properties >> $rpt
  }
  set period [bisect $clk meets]
  # what fails just below the period: setup slack or a clock pin's minimum pulse width
  constrain [expr {$period - 0.005}] $clk
  set below_setup [expr {[worst] < 0}]
  set below_pulse [pulse_violations]
  constrain $period $clk
  set ws [worst]
  set arrival $period
}
set rpt $::env(DEMO_OUT)/$::env(DEMO_TOP).sta_$::env(DEMO_CORNER).rpt
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 3 > $rpt
report_checks -path_delay min -digits 3 >> $rpt
report_check_types -min_pulse_width -verbose >> $rpt
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
set pulse [pulse_violations]
set gens [llength [all_clocks]]
if {![info exists below_setup]} { set below_setup 0; set below_pulse 0 }
set fh [open $::env(DEMO_OUT)/$::env(DEMO_TOP).sta_$::env(DEMO_CORNER).json w]
puts $fh [format {{"corner": "%s", "clock": "%s", "period_ns": %.3f, "fmax_mhz": %.1f, "worst_slack_ns": %.4f, "worst_hold_slack_ns": %.4f, "longest_path_ns": %.4f, "pulse_width_violations": %d, "clocks": %d, "dividers": %d, "div_period_ns": %.3f, "div_fmax_mhz": %.1f, "below_fails_setup": %d, "below_pulse_violations": %d }} \
    $::env(DEMO_CORNER) $clk $period [expr {1000.0 / $period}] $ws $hold $arrival $pulse $gens \
    [llength $gen_insts] $div_period [expr {$div_period > 0 ? 1000.0 / $div_period : 0}] \
    $below_setup $below_pulse]
close $fh
puts "DEMO sta $::env(DEMO_CORNER): period [format %.3f $period] ns, longest path [format %.3f $arrival] ns"
