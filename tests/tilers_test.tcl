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
source [file join $root tests magic_lib.tcl]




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

# 3/5 of a pitch, the filter's gap, on the 0.005 um grid
record "3/5 of a pitch is 18.89 um" [near [festoon::pitch_fraction 3/5 31.48] 18.89 1e-9]

# filter order, with a gap of a pitch above row 2 and a channel before column 13
lassign [festoon::read_order [file join $root layout tile npath_order.txt]] rows shape
record "filter order reads with its gap and channel" \
    [expr {[llength $rows] == 4 && [dict get $shape gap_row] == 2 && [dict get $shape channel_column] == 13}]

# array of 4 rows of 26 with its gap, channel and dummy ring
lassign [festoon::read_order [file join $root tests cases centroid table_gap_channel.txt]] rows shape
lassign [festoon::bbox mim_unit_core] u0 v0 u1 v1
set pitch [expr {$u1 - $u0}]
set gap_row [dict get $shape gap_row]
set channel_column [dict get $shape channel_column]
set gap [festoon::pitch_fraction [dict get $shape gap] $pitch]
set channel [festoon::pitch_fraction [dict get $shape channel] $pitch]
puts "        gap of [dict get $shape gap] pitch above row $gap_row, $gap um, channel of [dict get $shape channel] pitch before column $channel_column, [format %.3f $channel] um"
record "gap and channel of the table on the 0.005 um grid" [expr {[near $gap 31.48 1e-9] && [near $channel 10.495 1e-9]}]
set orientations {}
foreach row $rows {
    lappend orientations [expr {[llength $orientations] < $gap_row ? "N" : "FS"}]
}
load tiler_array
set box [festoon::array mim_unit_core $rows 0 0 $gap_row $gap $channel_column $channel $orientations]
lassign $box a0 b0 a1 b1
record "array box holds 26 by 4 units, the channel and the gap" \
    [expr {[near [expr {$a1 - $a0}] [expr {26 * $pitch + $channel}]] && [near [expr {$b1 - $b0}] [expr {4 * $pitch + $gap}]]}]
set geometry [study::geometry $root]
set floorplan $study::floorplan
set enclosure [dict get $geometry enclosure]
set spacing [expr {2 * $enclosure + [dict get $geometry plates]}]
festoon::dummy_ring $box [dict get $floorplan dummy_um] $spacing [expr {$spacing / 2.0}] $enclosure

# Compare only the dummy ring's border with the sizing study's area model,
# because the model knows no channel and takes the switch row's height for
# the gap.
set border [area::dummy_ring_width $geometry $floorplan]
lassign [festoon::bbox tiler_array] c0 d0 c1 d1
puts "        built [format %.2f [expr {$c1 - $c0}]] by [format %.2f [expr {$d1 - $d0}]] um, array [format %.2f [expr {$a1 - $a0}]] by [format %.2f [expr {$b1 - $b0}]] um and a border of [format %.2f $border] um from the area model"
record "area model's dummy border gives the built array with its dummy ring" \
    [expr {[near [expr {$c1 - $c0}] [expr {$a1 - $a0 + 2 * $border}] 0.01] && [near [expr {$d1 - $d0}] [expr {$b1 - $b0 + 2 * $border}] 0.01]}]
load tiler_array
record "array with its dummy ring is clean in Magic's full rules" [expr {[drc_count] == 0}]
set children [cellname list childinst tiler_array]
record "array holds 104 units and 4 plate ties" \
    [expr {[llength [lsearch -all $children u_p*]] == 104 && [llength [lsearch -all $children mim_tie*]] == 4}]
set here [pwd]
cd $run
save tiler_array
cd $here

# read the rows' orientations back from the saved layout
set handle [open [file join $run tiler_array.mag]]
set text [read $handle]
close $handle
set found {}
for {set r 0} {$r < 4} {incr r} {
    set pattern [format {\nuse mim_unit_core +u_p\d+_r%d_c\d+[^\n]*\n(?:timestamp[^\n]*\n)?transform (-?\d+ -?\d+) -?\d+ (-?\d+ -?\d+)} $r]
    set matrices [lsort -unique [lmap {all first second} [regexp -all -inline $pattern $text] {concat $first $second}]]
    lappend found [string map {{1 0 0 1} N {1 0 0 -1} FS} [join $matrices /]]
}
puts "        orientations by row: $found"
record "rows above the gap as drawn and rows under it flipped about x" [expr {$found eq {N N FS FS}}]
set status [catch {exec tclsh [file join $root checks centroid_check.tcl] [file join $run tiler_array.mag]} output]
puts "        $output"
record "centroid check passes on the built array in microns" \
    [expr {!$status && [string match "*PASS: 8 paths of 13 units, 15 edge sides each*" $output]}]

# bad order tables
fails "missing order table" "cannot be read" {festoon::read_order [file join $root tests cases centroid missing.txt]}
fails "garbled order table" "no path number" {festoon::read_order [file join $root tests cases centroid table_garbled.txt]}
fails "ragged order table" "differ in length" {festoon::read_order [file join $root tests cases tilers ragged.txt]}
fails "garbled directive" "garbled directive 'gap 2 3/0'" {festoon::read_order [file join $root tests cases centroid table_gap_garbled.txt]}
fails "gap below the last row" "lies outside its 4 rows" {festoon::read_order [file join $root tests cases centroid table_gap_outside.txt]}
fails "orientation other than N, FN, S or FS" "orientation is N, FN, S or FS" {festoon::array mim_unit_core {{0 1}} 0 0 -1 0.0 -1 0.0 {E}}
fails "orientations for fewer rows" "1 orientations for 2 rows" {festoon::array mim_unit_core {{0 1} {1 0}} 0 0 -1 0.0 -1 0.0 {N}}

if {![finish]} { exit 1 }
quit -noprompt
