# Magic extraction of one cell. The caller sets: gds, top, mode (lvs|pex), flat.
# Labels keep their pin names through `flatten` (which prefixes them with the instance
# path) by being renamed back and made ports, so the flat netlist has the cell's pins.
gds read $gds
load $top
if {$flat ne $top} {
    flatten $flat
    load $flat
    select top cell
    select area
    set n 0
    foreach lab [lindex [what -list] 1] {
        set name [lindex $lab 0]
        select clear
        findlabel $name
        select area label
        setlabel text [lindex [split $name .] end]
        port make
        incr n
    }
    select clear
    puts "shtick: renamed $n labels"
}
extract all
if {$mode eq "lvs"} {
    ext2spice lvs
} else {
    # every coupling capacitance kept; no resistance extraction is run (extresist off)
    ext2spice format ngspice
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice rthresh 0
}
ext2spice
quit -noprompt
