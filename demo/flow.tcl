# shtick demonstrator: direct OpenROAD flow on our own site and rows (the specification,
# Proof: "OpenROAD places and routes a demonstrator on our rows").
# Environment: DEMO_TOP (module), DEMO_VERILOG, DEMO_OUT (folder under build/), DEMO_PY
# (python with shtick importable), PDK_ROOT, and DEMO_LEF (LEF files of cells built beside
# the library; optional).  Writes $DEMO_OUT/$DEMO_TOP.{def,odb,cdl,v}
# and $DEMO_OUT/$DEMO_TOP.flow.json with the figures the tests read.
set top     $::env(DEMO_TOP)
set out     $::env(DEMO_OUT)
set here    [file dirname [file normalize [info script]]]
set root    [file dirname $here]
set pdk     $::env(PDK_ROOT)/ihp-sg13g2
set util    [expr {[info exists ::env(DEMO_UTIL)] ? $::env(DEMO_UTIL) : 45}]
file mkdir $out
set t0 [clock milliseconds]

# Pitches (tech LEF), site and row (template), tap distance (kit LU rules): run time.
eval [exec $::env(DEMO_PY) $here/params.py]

read_lef $pdk/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $root/lib/shtick_hv.lef
# cells built beside the library (DEMO_LEF: their LEF files, e.g. cells drawn with Metal2)
if {[info exists ::env(DEMO_LEF)]} { foreach l $::env(DEMO_LEF) { read_lef $l } }
read_liberty $root/lib/shtick_hv_tt_3p30V_25C.lib
foreach v $::env(DEMO_VERILOG) { read_verilog $v }
link_design $top

# --- floorplan: margins of whole sites (x) and whole rows (y) keep the track origin on the
# row edge and the vertical tracks on site centres.
set mx [expr {12 * $site_w}]
set my [expr {2 * $row_h}]
initialize_floorplan -site shtick_hv_site -utilization $util -aspect_ratio 1 \
    -core_space [list $my $my $mx $mx]
foreach t $tracks {
  lassign $t layer xo xp yo yp
  make_tracks $layer -x_offset $xo -x_pitch $xp -y_offset $yo -y_pitch $yp
}
set_routing_layers -signal Metal2-Metal5

# --- taps by the policy (docs/template.md): a tap serves both of its sides, so in every row
# no run of cells between two taps is longer than tap_pitch, and our tap closes both row
# ends.  The taps stand in columns, the same x in every row. Any other pattern is clean as
# well: every cell keeps its share of each rule across a rail edge (docs/template.md, rail
# edges), and the library's abutment array faces every cell with taps, and taps with taps
# corner to corner, across both rails (shtick.verify.context).
proc place_taps {tap_pitch} {
  set block [ord::get_db_block]
  set master [[ord::get_db] findMaster tap]
  set rows [$block getRows]
  set site [[[lindex $rows 0] getSite] getWidth]
  set t [expr {[$master getWidth] / $site}]
  set p [expr {int(round($tap_pitch * 1000)) / $site}]
  set placed 0
  foreach row $rows {
    set box [$row getBBox]
    set s [expr {[$box dx] / $site}]
    # fewest taps with every run between two of them <= p sites
    set n 2
    while {$s - $n * $t > ($n - 1) * $p} { incr n }
    for {set k 0} {$k < $n} {incr k} {
      set x [expr {[$box xMin] + $site * int(round($k * double($s - $t) / ($n - 1)))}]
      set inst [odb::dbInst_create $block $master "TAP_[$row getName]_$k"]
      $inst setOrient [$row getOrient]
      $inst setLocation $x [$box yMin]
      $inst setPlacementStatus FIRM
      incr placed
    }
  }
  puts "DEMO taps: $placed in [llength $rows] rows"
}
place_taps $tap_pitch
proc check_taps {tap_pitch} {
  set block [ord::get_db_block]
  set lim [expr {round($tap_pitch * 1000)}]
  set worst 0
  foreach row [$block getRows] {
    set box [$row getBBox]
    set y [$box yMin]
    set spans {}
    foreach i [$block getInsts] {
      if {[[$i getMaster] getName] ne "tap"} continue
      set b [$i getBBox]
      if {[$b yMin] == $y} { lappend spans [list [$b xMin] [$b xMax]] }
    }
    set spans [lsort -integer -index 0 $spans]
    if {![llength $spans]} { error "TAP policy: row [$row getName] has no tap" }
    set runs [list [expr {2 * ([lindex $spans 0 0] - [$box xMin])}] \
                   [expr {2 * ([$box xMax] - [lindex $spans end 1])}]]
    for {set k 1} {$k < [llength $spans]} {incr k} {
      lappend runs [expr {[lindex $spans $k 0] - [lindex $spans [expr {$k - 1}] 1]}]
    }
    foreach r $runs {
      if {$r > $lim} { error "TAP policy: row [$row getName] has a run of [expr {$r / 1000.0}] um (ends counted twice) > $tap_pitch um" }
      if {$r > $worst} { set worst $r }
    }
  }
  # no two taps of neighbouring rows corner to corner (pSD checkerboard, see place_taps)
  set taps {}
  foreach i [$block getInsts] {
    if {[[$i getMaster] getName] eq "tap"} { lappend taps [$i getBBox] }
  }
  foreach a $taps {
    foreach b $taps {
      if {[$a yMax] == [$b yMin] && ([$a xMax] == [$b xMin] || [$a xMin] == [$b xMax])} {
        error "TAP policy: taps corner to corner at ([expr {[$a xMin] / 1000.0}], [expr {[$a yMin] / 1000.0}])"
      }
    }
  }
  return [expr {$worst / 1000.0}]
}

# --- power: followpins on our Metal1 rails (their width from the template), a Metal4 strap grid (straps two sites
# wide, every 30 sites: our choice, in site units, no value typed) ties the rows together and
# carries the block's VDD/VSS pins.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins {Metal4}
add_pdn_stripe -grid core -layer Metal1 -width $rail_w -followpins
add_pdn_stripe -grid core -layer Metal4 -width [expr {2 * $site_w}] -pitch [expr {30 * $site_w}] \
    -offset [expr {4 * $site_w}] -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

# --- placement
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 2 -min_distance_in_tracks
global_placement -density [expr {$util / 100.0 + 0.1}] -skip_io
detailed_placement
optimize_mirroring
check_placement -verbose
# after placement, so that a tap the netlist instantiates is judged where it landed
set tap_worst [check_taps $tap_pitch]
puts "DEMO tap policy: longest run $tap_worst um <= $tap_pitch um"
filler_placement {fill_x4 fill_x2 fill_x1}
global_connect
check_placement -verbose

# --- routing
global_route
detailed_route -output_drc $out/$top.route.rpt -verbose 1
set drvs [detailed_route_num_drvs]
puts "DEMO detailed_route_num_drvs $drvs"

write_def $out/$top.def
write_db $out/$top.odb
write_verilog $out/$top.routed.v
write_cdl -masters $::env(DEMO_CDL) -include_fillers $out/$top.cdl

set block [ord::get_db_block]
set die [$block getDieArea]
set ninst [llength [$block getInsts]]
set fh [open $out/$top.flow.json w]
puts $fh [format {{"top": "%s", "drvs": %d, "instances": %d, "die_um": [%.3f, %.3f], "tap_pitch_um": %.3f, "tap_worst_um": %.3f, "seconds": %.1f}} \
    $top $drvs $ninst [expr {[$die dx] / 1000.0}] [expr {[$die dy] / 1000.0}] $tap_pitch $tap_worst \
    [expr {([clock milliseconds] - $t0) / 1000.0}]]
close $fh
exit
