# Tiler tests

set root [file normalize [file join [file dirname [info script]] ..]]
set run [file join $root build tests tilers]
file mkdir $run
addpath [file join $root layout leaf]
source [file join $root layout tile ring.tcl]
source [file join $root layout tile tilers.tcl]
foreach part {area study} {
    source [file join $root sizing $part.tcl]
}
units microns
snap internal
units microns
source [file join $root tests lib.tcl]



# Count Magic's full-rule errors in the edit cell
proc drc_count {} {
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    return [drc list count total]
}

puts "tilers"

# mirror and pair
load tiler_pair
festoon::pair nfet_switch_core 0 0
lassign [festoon::bbox nfet_switch_core] x0 y0 x1 y1
lassign [festoon::bbox tiler_pair] p0 q0 p1 q1
record "pair spans two cells" [expr {[near [expr {$p1 - $p0}] [expr {2 * ($x1 - $x0)}]] && [near [expr {$q1 - $q0}] [expr {$y1 - $y0}]]}]
festoon::ring tiler_pair tiler_pair_ringed
load tiler_pair_ringed
record "pair inside a ring is clean in Magic's full rules" [expr {[drc_count] == 0}]
fails "mirror about a wrong axis" "axis is x or y" {festoon::mirror nfet_switch_core 0 0 z}

# filter order with the split and the dummy ring
set rows [festoon::read_order [file join $root layout tile npath_order.txt]]
set geometry [study::geometry $root]
set floorplan $study::floorplan
set split [area::row_height $geometry $floorplan]
load tiler_array
set box [festoon::array mim_unit_core $rows 0 0 4 $split]
lassign $box a0 b0 a1 b1
record "array box holds 12 by 8 units and the split" \
    [expr {[near [expr {$a1 - $a0}] [expr {12 * 31.48}]] && [near [expr {$b1 - $b0}] [expr {8 * 31.48 + $split}]]}]
set enclosure [dict get $geometry enclosure]
set spacing [expr {2 * $enclosure + [dict get $geometry plates]}]
festoon::dummy_ring $box [dict get $floorplan dummy_um] $spacing [expr {$spacing / 2.0}] $enclosure

# compare the built array with the sizing study's area model
set ring [expr {[dict get $floorplan clearance_um] + [dict get $geometry tap_width]}]
# Leave the regulator's slot out, which makes the switch row longer than
# this small array.
set model [area::tile {width_um 160 units 12} $geometry [dict replace $floorplan regulator_slot_um 0.0] 8]
lassign [festoon::bbox tiler_array] c0 d0 c1 d1
puts "        built [format %.2f [expr {$c1 - $c0}]] by [format %.2f [expr {$d1 - $d0}]] um, model [format %.2f [expr {[dict get $model width_um] - 2 * $ring}]] by [format %.2f [expr {[dict get $model height_um] - 2 * $ring}]] um"
record "area model gives the built array with its dummy ring" \
    [expr {[near [expr {$c1 - $c0}] [expr {[dict get $model width_um] - 2 * $ring}] 0.01]
        && [near [expr {$d1 - $d0}] [expr {[dict get $model height_um] - 2 * $ring}] 0.01]}]
load tiler_array
record "array with its dummy ring is clean in Magic's full rules" [expr {[drc_count] == 0}]
set children [cellname list childinst tiler_array]
record "array holds 96 units and 4 plate ties" \
    [expr {[llength [lsearch -all $children u_p*]] == 96 && [llength [lsearch -all $children mim_tie*]] == 4}]
set here [pwd]
cd $run
save tiler_array
cd $here
set status [catch {exec tclsh [file join $root checks centroid_check.tcl] [file join $run tiler_array.mag]} output]
puts "        $output"
record "centroid check passes on the built array" [expr {!$status && [string match "*PASS*" $output]}]

# bad order tables
fails "missing order table" "cannot be read" {festoon::read_order [file join $root tests cases centroid missing.txt]}
fails "garbled order table" "no path number" {festoon::read_order [file join $root tests cases centroid table_garbled.txt]}
fails "ragged order table" "differ in length" {festoon::read_order [file join $root tests cases tilers ragged.txt]}

if {![finish]} { exit 1 }
quit -noprompt
