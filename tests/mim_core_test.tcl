# MiM core tests

set root [file normalize [file join [file dirname [info script]] ..]]
addpath [file join $root layout leaf]
source [file join $root layout tile ring.tcl]
source [file join $root layout tile tilers.tcl]
units microns
snap internal
units microns
source [file join $root tests lib.tcl]
source [file join $root tests magic_lib.tcl]


# Select the net of a layer at a point of the core, and return its layers,
# labels and box
proc net_at {layer x y} {
    load mim_unit_core
    box values ${x}um ${y}um [expr {$x + 0.01}]um [expr {$y + 0.01}]um
    select clear
    select net $layer
    set found [what -list]
    set bbox [select bbox]
    select clear
    return [list [lindex $found 0] [lindex $found 1] $bbox]
}

puts "node exit"
lassign [festoon::bbox mim_unit_core] x0 y0 x1 y1
load mim_unit_core
box values ${x0}um ${y0}um ${x1}um ${y1}um
select clear
select area metal2
lassign [select bbox] p0 q0 p1 q1
select clear
puts "        exit pad on metal2 from $p0 $q0 to $p1 $q1"
record "exit pad lies within x 6.0 to 12.0 um and y 0.3 to 1.5 um" \
    [expr {$p0 >= 6.0 && $p1 <= 12.0 && $q0 >= 0.3 && $q1 <= 1.5}]
record "exit pad is at least 5.0 by 0.5 um" [expr {$p1 - $p0 >= 5.0 - 1e-6 && $q1 - $q0 >= 0.5 - 1e-6}]
box values ${p0}um ${q0}um ${p1}um ${q1}um
select area labels
set labels [lindex [what -list] 1]
select clear
record "exit pad carries the port top" [expr {[lsearch $labels {top metal2 *}] >= 0}]

# take the node from the pad's end, clear of its via2, and vss from the plate's lower edge
lassign [net_at metal2 [expr {$p0 + 0.1}] [expr {($q0 + $q1) / 2}]] layers labels
record "exit pad reaches the metal4 plate and its port label" \
    [expr {"metal4" in $layers && "via3" in $layers && "via2" in $layers && [lsearch $labels {top metal4 *}] >= 0}]
lassign [net_at metal3 20.0 0.1] layers labels bbox
record "vss plate on metal3 stays off the node" [expr {$layers eq "metal3" && [lsearch $labels {top *}] < 0}]
record "vss plate reaches every edge of the tile" \
    [expr {[near [lindex $bbox 0] $x0] && [near [lindex $bbox 1] $y0] && [near [lindex $bbox 2] $x1] && [near [lindex $bbox 3] $y1]}]

puts "abutment"
load mim_cores
festoon::array mim_unit_core {{0 1 2 3} {0 1 2 3} {0 1 2 3} {0 1 2 3}} 0 0
record "4 by 4 cores as the array places them are clean in Magic's full rules" [expr {[drc_count] == 0}]

# Flip the lower two rows and the top one, and swap that choice in the last
# column, so that every pair of orientations meets across each edge
set pitch [expr {$x1 - $x0}]
load mim_cores_flipped
for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        set x [expr {$column * $pitch}]
        set y [expr {$row * $pitch}]
        if {($row != 2) != ($column == 3)} {
            festoon::mirror mim_unit_core $x $y x
        } else {
            festoon::place mim_unit_core $x $y
        }
    }
}
record "4 by 4 cores flipped about x among unflipped ones are clean in Magic's full rules" [expr {[drc_count] == 0}]

if {![finish]} { exit 1 }
quit -noprompt
