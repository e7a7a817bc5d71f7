# Swing regulator core drawing

# Draws layout/leaf/swing_regulator_core.mag, the devices of
# netlist/swing_regulator.spice. The reference resistor's length, the pass
# pfet's fingers and the rail capacitor's units come from
# params/npath_filter.tcl, and the other devices' sizes from the schematic.
# Run it with make swing_regulator. Lengths are in Magic's internal units of
# 5 nm.
#
# The core is a strip for the switch row. The rail capacitor lies in one row
# along the lower edge, over the vss rail. The band above it holds, from the
# left, the pass pfet in one row with the MiM capacitor over it, the mirror
# pfets, the bias row, and the clamp with the cascode. The replica follows
# the cascode, or fills the corner right of the capacitor row where that
# makes the strip shorter. The two resistors lie along the strip in a lane
# over the band rows. Metal2 tracks over the band join them.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
proc units_of {microns} { return [expr {int(round($microns * 200.0))}] }
proc microns_of {units} { return [format %.3f [expr {$units / 200.0}]] }
proc fail {message} {
    puts "swing_regulator_draw: FAIL $message"
    quit -noprompt
}

# read the sizes
set params [file join $root params npath_filter.tcl]
if {[catch {source $params} message]} {
    fail "cannot read $params: $message"
}
foreach name {regulator_reference_um regulator_pass_fingers regulator_rail_cap_units} {
    if {![info exists $name] || ![string is double -strict [set $name]]} {
        fail "$params gives no number for $name"
    }
}
if {$regulator_pass_fingers != int($regulator_pass_fingers) || int($regulator_pass_fingers) <= 0
        || int($regulator_pass_fingers) % 2 != 0} {
    fail "regulator_pass_fingers is $regulator_pass_fingers, and the layout needs a positive even number"
}
if {$regulator_rail_cap_units != int($regulator_rail_cap_units) || int($regulator_rail_cap_units) <= 0} {
    fail "regulator_rail_cap_units is $regulator_rail_cap_units, and the layout needs a positive whole number"
}
set pass_fingers [expr {int($regulator_pass_fingers)}]
set cap_units [expr {int($regulator_rail_cap_units)}]

# read the schematic
set schematic [file join $root netlist swing_regulator.spice]
if {[catch {open $schematic} handle]} {
    fail "cannot read $schematic: $handle"
}
set devices [dict create]
foreach line [split [read $handle] \n] {
    if {![regexp {^(X\S+)\s} $line -> name]} continue
    set sizes [dict create m 1]
    foreach {-> key value} [regexp -all -inline {\s([WLm])=(\S+)} $line] {
        dict set sizes $key $value
    }
    dict set devices $name $sizes
}
close $handle
set drawn {XP1 XP2 XN1 XN2 XRB XS1 XS2 XS3 XP6 XCD XRX XPR XC1 XPO XNO XPASS XB XCR}
set replica_count 0
foreach name [dict keys $devices] {
    if {[regexp {^XR[0-9]+$} $name]} {
        incr replica_count
        set replica_name $name
    } elseif {$name ni $drawn && $name ne "XCC"} {
        fail "$schematic holds $name, which the layout does not draw"
    }
}
foreach name $drawn {
    if {![dict exists $devices $name]} {
        fail "$schematic has no $name"
    }
}
if {!$replica_count} {
    fail "$schematic has no replica fingers XR1 and on"
}

# Size of a device in the schematic
proc size {name key} {
    set value [dict get $::devices $name $key]
    if {![string is double -strict $value] || $value <= 0} {
        fail "$::schematic gives no number for $key of $name"
    }
    return $value
}

# Split a device into an even number of fingers no wider than a band row,
# and return the count, the finger width and the length in microns
proc pairs_of {name} {
    set total [expr {[size $name W] * [size $name m]}]
    set count [expr {2 * int(ceil($total / (2.0 * $::finger_limit) - 1e-9))}]
    return [list $count [expr {$total / $count}] [size $name L]]
}

# Width and length of a device that the layout draws as one finger
proc single {name} {
    if {[size $name m] != 1 || [size $name W] > $::finger_limit} {
        fail "$name must be one finger of at most $::finger_limit um in the layout"
    }
    return [list [size $name W] [size $name L]]
}

# Draw 0.16 um less poly than each resistor's length, because Magic extracts
# a res_high_po as the drawn length plus 0.16 um.
set reference_body [expr {[units_of $regulator_reference_um] - 32}]
set bias_body [expr {[units_of [size XRB L]] - 32}]
if {$reference_body < 100} {
    fail "regulator_reference_um is $regulator_reference_um, and the resistor lane needs at least 0.66 um"
}

# Keep the core within 326.8 um, so that the ring of whole 1.44 um tap
# strips around it stays within the 330 um that the switch row gives it.
set longest_core [units_of 326.8]

# rules and drawn widths
set finger_limit 4.0
set column 72
set narrow_column 56
set tap_width 100
set tap_margin 8
set tap_run 4400
set contact_inset 12
set tap_inset 24
set li_extension 16
set endcap 26
set overhang 50
set chain_gap 50
set strip_half 23
set via_half 26
set pad_half_width 33
set pad_half_height 20
set head 432
set resistor_width 70
set track_half 30
set mim_margin 28
set mim_contact_inset 40
set mim_island_gap 340

# heights
# The rail capacitor's gate contacts lie under a metal1 strap on rail along
# the top of the capacitor row. The band rows take their gates from bars
# under them, but the pass pfet, the clamp and the replica take theirs from
# bars over them. The vss bus in metal2 runs under the band rows and drops
# onto the capacitor's columns. Band rows end at 3057. Keep the resistor
# lane 0.79 um over them, because Magic grows the resistor's implant to
# 1.27 um wide before it checks rpm.6 and rpm.7 against their diffusion and
# poly.
set rail_height 160
set cap_y 26
set cap_contact 2066
set strap {2058 2140}
set pass_y 2180
set pass_bar 3244
set band_y 2257
set bar_y 2193
set replica_y 2190
set sense_bar 3247
set corner_y 340
set corner_bar 285
set vss_bus {1940 2232}
set vss_via 2206
set lane_y 3218
set lane_via 3253
set rail_strap {2058 2640}
set supply_strap {2700 3150}
set mim_top 3200
set island_y 2300
set tracks {ng 2520 nb 2610 st 2700 pb 2790 xr 2790 vc 2880 pr 2970 vdd 3060 sr 3060 rep 3060}

proc rect {layer x0 y0 x1 y1} {
    box values [microns_of $x0]um [microns_of $y0]um [microns_of $x1]um [microns_of $y1]um
    paint $layer
}

proc make_port {name layer x0 y0 x1 y1 index class use} {
    box values [microns_of $x0]um [microns_of $y0]um [microns_of $x1]um [microns_of $y1]um
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

# Stack a via1 with its metal1 and metal2 pads at a centre
proc via1 {x y} {
    rect metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    rect metal2 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

# Stack a via2 with its metal2 and metal3 pads at a centre
proc via2 {x y} {
    rect metal2 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    rect metal3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    rect via2 [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]
}

# Contact a poly bar at a centre and cover the contact with metal1
proc poly_contact {x y {metal 1}} {
    rect polycont [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    rect locali [expr {$x - $::pad_half_width}] [expr {$y - $::pad_half_height}] [expr {$x + $::pad_half_width}] [expr {$y + $::pad_half_height}]
    if {$metal} {
        rect viali [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
        rect metal1 [expr {$x - 23}] [expr {$y - 29}] [expr {$x + 23}] [expr {$y + 29}]
    }
}

proc strip {x y0 y1} {
    rect metal1 [expr {$x - $::strip_half}] $y0 [expr {$x + $::strip_half}] $y1
}

# Run a metal1 strip from y0 up or down to a net's track and drop a via1 on it
proc to_track {x from net} {
    set y [dict get $::tracks $net]
    if {$from < $y} { strip $x $from [expr {$y + 32}] } else { strip $x [expr {$y - 32}] $from }
    via1 $x $y
}

# Draw a net's track in metal2 over the span of its vias
proc track {net xs} {
    set y [dict get $::tracks $net]
    set x0 [tcl::mathfunc::min {*}$xs]
    set x1 [tcl::mathfunc::max {*}$xs]
    rect metal2 [expr {$x0 - 32}] [expr {$y - $::track_half}] [expr {$x1 + 32}] [expr {$y + $::track_half}]
}

# Run strips from columns of a net to its track
proc columns_to_track {net xs from} {
    foreach x $xs { to_track $x $from $net }
}

# Run a metal1 strip from y0 down to the vss bus and drop a via1 on it
proc to_vss {x from} {
    strip $x [expr {$::vss_via - 32}] $from
    via1 $x $::vss_via
}

# Height of a placed item of a row, or 0 beyond its ends
proc height_at {placed i} {
    if {$i < 0 || $i >= [llength $placed]} { return 0 }
    return [lindex $placed $i 3]
}

# Draw a row of fingers from its left edge x and lower edge y
# The spec alternates columns and gates: {c NET} is a contacted column of
# the given width, {t} a tap column butted against its neighbours, {u} an
# uncontacted gap, {u N} one N units wide, and {g W L} a gate, with W and L
# in microns.
# Returns the row's right edge, a dict from each contacted net to its column
# centres, the list of gates as {x0 x1 width}, and the tap centres. A column
# between gates of unlike width takes the narrower width, and the wider
# gate's diffusion reaches 0.25 um into it, as poly.7 asks. A tap takes the
# height of its neighbouring columns, and its metal joins theirs, so they
# must be on the tap's net. Keep a margin of the row's own diffusion where
# a tap butts a column, because poly.6 wants 0.3 um from a butting tap to a
# gate.
proc finger_row {kind x y spec {column 72} {metal_half 23}} {
    set diffusion [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]
    set tap [expr {$kind eq "n" ? "psubdiff" : "nsubdiff"}]
    set tap_contact [expr {$kind eq "n" ? "psubdiffcont" : "nsubdiffcont"}]

    # place the items
    set placed {}
    foreach item $spec {
        set type [lindex $item 0]
        switch -- $type {
            c { set length $column; set height 0; set net [lindex $item 1] }
            t { set length $::tap_width; set height 0; set net "" }
            u { set length [expr {[llength $item] > 1 ? [lindex $item 1] : $::chain_gap}]; set height 0; set net "" }
            g { set length [units_of [lindex $item 2]]; set height [units_of [lindex $item 1]]; set net "" }
        }
        lappend placed [list $type $x [expr {$x + $length}] $height $net]
        set x [expr {$x + $length}]
    }
    set count [llength $placed]

    # size the columns and gaps from their gates, then the taps
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $placed $i 0] ni {c u}} continue
        set widths {}
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            if {[lindex $placed $j 0] eq "g"} { lappend widths [height_at $placed $j] }
        }
        lset placed $i 3 [tcl::mathfunc::min {*}$widths]
    }
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $placed $i 0] ne "t"} continue
        set widths [lsearch -all -inline -not [list [height_at $placed [expr {$i - 1}]] [height_at $placed [expr {$i + 1}]]] 0]
        lset placed $i 3 [tcl::mathfunc::min {*}$widths]
    }

    # draw the items
    set columns [dict create]
    set gates {}
    set taps {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $placed $i] type x0 x1 height net
        set center [expr {($x0 + $x1) / 2}]
        set y1 [expr {$y + $height}]
        switch -- $type {
            g {
                rect $diffusion $x0 $y $x1 $y1
                rect poly $x0 [expr {$y - $::endcap}] $x1 [expr {$y1 + $::endcap}]
                lappend gates [list $x0 $x1 $height]
            }
            t {
                set left [expr {$i > 0 && [lindex $placed $i-1 0] eq "c"}]
                set right [expr {$i < $count - 1 && [lindex $placed $i+1 0] eq "c"}]
                rect $diffusion $x0 $y $x1 $y1
                rect $tap [expr {$left ? $x0 + $::tap_margin : $x0}] $y [expr {$right ? $x1 - $::tap_margin : $x1}] $y1
                rect $tap_contact [expr {$center - 17}] [expr {$y + $::tap_inset}] [expr {$center + 17}] [expr {$y1 - $::tap_inset}]
                rect viali [expr {$center - 17}] [expr {$y + $::tap_inset}] [expr {$center + 17}] [expr {$y1 - $::tap_inset}]
                set li0 [expr {$left ? ([lindex $placed $i-1 1] + [lindex $placed $i-1 2]) / 2 - 17 : $center - 17}]
                set li1 [expr {$right ? ([lindex $placed $i+1 1] + [lindex $placed $i+1 2]) / 2 + 17 : $center + 17}]
                rect locali $li0 [expr {$y + 8}] $li1 [expr {$y1 - 8}]
                set m0 [expr {$left ? $li0 + 17 - $metal_half : $x0}]
                set m1 [expr {$right ? $li1 - 17 + $metal_half : $x1}]
                rect metal1 $m0 $y $m1 $y1
                lappend taps $center
            }
            default {
                rect $diffusion $x0 $y $x1 $y1
                set left [height_at $placed [expr {$i - 1}]]
                set right [height_at $placed [expr {$i + 1}]]
                if {[lindex $placed $i-1 0] eq "g" && $left > $height} {
                    rect $diffusion $x0 $y [expr {$x0 + $::overhang}] [expr {$y + $left}]
                }
                if {[lindex $placed $i+1 0] eq "g" && $right > $height} {
                    rect $diffusion [expr {$x1 - $::overhang}] $y $x1 [expr {$y + $right}]
                }
                if {$type ne "c"} continue

                # contact the column
                set c0 [expr {$y + $::contact_inset}]
                set c1 [expr {$y1 - $::contact_inset}]
                rect $contact [expr {$center - 17}] $c0 [expr {$center + 17}] $c1
                rect locali [expr {$center - 17}] [expr {$c0 - $::li_extension}] [expr {$center + 17}] [expr {$c1 + $::li_extension}]
                rect viali [expr {$center - 17}] $c0 [expr {$center + 17}] $c1
                rect metal1 [expr {$center - $metal_half}] $y [expr {$center + $metal_half}] $y1
                dict lappend columns $net $center
            }
        }
    }
    return [list $x $columns $gates $taps]
}

# Join gates to a poly bar under their row, from the first gate to the last
proc bar_under {gates} {
    rect poly [lindex $gates 0 0] [expr {$::bar_y - 27}] [lindex $gates end 1] [expr {$::bar_y + 27}]
    foreach gate $gates {
        rect poly [lindex $gate 0] [expr {$::bar_y - 27}] [lindex $gate 1] $::band_y
    }
}

# Tie a bar under a row to a diode column in local interconnect
proc bar_to_column {x} {
    poly_contact $x $::bar_y 0
    rect locali [expr {$x - 17}] $::bar_y [expr {$x + 17}] [expr {$::band_y + 20}]
}

# Draw a res_high_po along the strip from its left edge, with a head at
# each end, and return the heads' centres
proc resistor {x body} {
    set y0 $::lane_y
    set y1 [expr {$y0 + $::resistor_width}]
    set heads {}
    foreach head_x [list $x [expr {$x + $::head + $body}]] {
        set head_x1 [expr {$head_x + $::head}]
        rect xpolycontact $head_x $y0 $head_x1 $y1
        rect viali [expr {$head_x + 18}] [expr {$y0 + 18}] [expr {$head_x1 - 18}] [expr {$y1 - 18}]
        rect metal1 [expr {$head_x + 6}] [expr {$y0 - 6}] [expr {$head_x1 - 6}] [expr {$y1 + 6}]
        lappend heads [expr {($head_x + $head_x1) / 2}]
    }
    rect xhrpoly [expr {$x + $::head}] $y0 [expr {$x + $::head + $body}] $y1
    return $heads
}

load swing_regulator_core
snap internal

# rail capacitor
# One row of nfet units with their gates on rail and their columns on vss,
# which run down into the vss rail.
set spec {{c vss}}
for {set i 0} {$i < $cap_units} {incr i} {
    lappend spec {g 10 10} {c vss}
}
lassign [finger_row n 0 $cap_y $spec $narrow_column] cap_x1 cap_columns cap_gates
foreach gate $cap_gates {
    lassign $gate x0 x1
    rect poly $x0 [expr {$cap_y + 2000}] $x1 [expr {$cap_contact + 44}]
    rect polycont [expr {$x0 + 36}] $cap_contact [expr {$x1 - 36}] [expr {$cap_contact + 34}]
    rect locali [expr {$x0 + 20}] $cap_contact [expr {$x1 - 20}] [expr {$cap_contact + 34}]
    rect viali [expr {$x0 + 36}] $cap_contact [expr {$x1 - 36}] [expr {$cap_contact + 34}]
}
foreach x [dict get $cap_columns vss] {
    strip $x 0 $cap_y
}
rect metal1 20 [lindex $strap 0] [expr {$cap_x1 - 20}] [lindex $strap 1]

# pass pfet
# One row of fingers in segments of at most 50, each between two n-taps on
# vdd_drv, so that every finger lies within 15 um of a tap (LU.3). Metal2
# straps run over the row, on rail over its lower half and on vdd_drv over
# its upper half.
set pass_x0 120
set segments [expr {int(ceil($pass_fingers / 50.0))}]
set pairs [expr {$pass_fingers / 2}]
set spec {{t}}
for {set s 0} {$s < $segments} {incr s} {
    set count [expr {2 * ($pairs * ($s + 1) / $segments - $pairs * $s / $segments)}]
    lappend spec {c vdd}
    for {set i 1} {$i <= $count} {incr i} {
        lappend spec {g 5 0.15} [list c [expr {$i % 2 ? "rail" : "vdd"}]]
    }
    lappend spec {t}
}
lassign [finger_row p $pass_x0 $pass_y $spec $narrow_column $via_half] pass_x1 pass_columns pass_gates pass_taps
set pass_top [expr {$pass_y + 1000}]

# join the pass gates over the row on ng
# A metal1 riser beside the row takes ng down to its track.
set gate_x0 [lindex $pass_gates 0 0]
set gate_x1 [lindex $pass_gates end 1]
set riser [expr {$pass_x1 + 80}]
rect poly $gate_x0 [expr {$pass_top + 20}] $gate_x1 [expr {$pass_bar + 27}]
rect polycont [expr {$gate_x0 + 16}] [expr {$pass_bar - 17}] [expr {$gate_x1 - 16}] [expr {$pass_bar + 17}]
rect locali $gate_x0 [expr {$pass_bar - 17}] $gate_x1 [expr {$pass_bar + 17}]
rect viali [expr {$gate_x0 + 16}] [expr {$pass_bar - 17}] [expr {$gate_x1 - 16}] [expr {$pass_bar + 17}]
rect metal1 $gate_x0 [expr {$pass_bar - 23}] [expr {$riser + 23}] [expr {$pass_bar + 23}]
strip $riser [expr {[dict get $tracks ng] - 32}] [expr {$pass_bar + 23}]
via1 $riser [dict get $tracks ng]

# strap the drains to rail and the sources to vdd_drv
set strap_x0 [expr {$pass_x0 - 20}]
set strap_x1 $pass_x1
rect metal2 $strap_x0 [lindex $rail_strap 0] $strap_x1 [lindex $rail_strap 1]
rect metal2 $strap_x0 [lindex $supply_strap 0] $strap_x1 [lindex $supply_strap 1]
foreach x [dict get $pass_columns rail] {
    rect via1 [expr {$x - 26}] [expr {$pass_y + 14}] [expr {$x + 26}] [expr {[lindex $rail_strap 1] - 14}]
}
foreach x [concat [dict get $pass_columns vdd] $pass_taps] {
    rect via1 [expr {$x - 26}] [expr {[lindex $supply_strap 0] + 14}] [expr {$x + 26}] [expr {[lindex $supply_strap 1] - 14}]
}

# strap the capacitor's gates to rail
rect via1 $pass_x0 [expr {[lindex $strap 0] + 15}] [expr {$strap_x1 - 20}] [expr {[lindex $strap 1] - 15}]

# MiM capacitor
# XCC lies over the right end of the pass pfet. Its metal3 plate reaches
# ng over the pass gate bar, and its metal4 plate reaches rail through a
# metal3 island over the rail strap. Keep the island 1.56 um from the plate,
# because capm.2b wants 1.2 um between a plate and other metal3.
if {[dict exists $devices XCC]} {
    set mim_x1 [expr {$pass_x1 - 100}]
    set mim_x0 [expr {$mim_x1 - [units_of [size XCC W]]}]
    set mim_y1 $mim_top
    set mim_y0 [expr {$mim_y1 - [units_of [size XCC L]]}]
    set island_x0 [expr {$mim_x0 - $mim_island_gap - 120}]
    if {$mim_y0 < 300 || $island_x0 < $pass_x0} {
        fail "XCC of [size XCC W] by [size XCC L] um does not fit over the pass pfet"
    }
    rect metal3 [expr {$mim_x0 - $mim_margin}] [expr {$mim_y0 - $mim_margin}] [expr {$mim_x1 + $mim_margin}] [expr {$mim_y1 + $mim_margin}]
    rect mimcap $mim_x0 $mim_y0 $mim_x1 $mim_y1
    rect mimcapcontact [expr {$mim_x0 + $mim_contact_inset}] [expr {$mim_y0 + $mim_contact_inset}] \
        [expr {$mim_x1 - $mim_contact_inset}] [expr {$mim_y1 - $mim_contact_inset}]
    rect metal4 $mim_x0 $mim_y0 $mim_x1 $mim_y1

    # reach ng over the gate bar
    via1 [expr {$riser - 90}] $pass_bar
    via2 [expr {$riser + 10}] $pass_bar
    rect metal2 [expr {$riser - 122}] [expr {$pass_bar - 26}] [expr {$riser + 10}] [expr {$pass_bar + 26}]
    rect metal3 [expr {$mim_x1 - 200}] $mim_y1 [expr {$riser + 50}] [expr {$pass_bar + 40}]

    # reach rail through the island
    rect metal3 $island_x0 $island_y [expr {$island_x0 + 120}] [expr {$island_y + 180}]
    rect via2 [expr {$island_x0 + 20}] [expr {$island_y + 40}] [expr {$island_x0 + 80}] [expr {$island_y + 100}]
    rect via3 [expr {$island_x0 + 20}] [expr {$island_y + 104}] [expr {$island_x0 + 84}] [expr {$island_y + 168}]
    rect metal4 $island_x0 [expr {$island_y + 92}] $mim_x0 [expr {$island_y + 180}]
}

# mirror pfets
# The start-up pfet XS1 opens the row, next to the pass pfet's last tap.
# Then P1, P6 and P2 share the gate pb, and PR and PO the gate pr, each
# device in pairs of fingers around its drain, with an n-tap wherever the
# row has run 22 um from the last one (LU.3) and at its end.
set mirror_x0 [expr {$riser + 120}]
lassign [single XS1] width length
set spec [list {c st} [list g $width $length] {c vdd}]
set run [expr {$mirror_x0 - $pass_x1 + $tap_width / 2 + [units_of $length] + 2 * $column}]
set group_gates {}
foreach {name drain} {XP1 pb XP6 vc XP2 nb XPR pr XPO ng} {
    lassign [pairs_of $name] count width length
    set pair_length [expr {2 * [units_of $length] + 2 * $column}]
    for {set i 0} {$i < $count / 2} {incr i} {
        if {$run + $pair_length > $tap_run} {
            lappend spec {t} {c vdd}
            set run 0
        }
        lappend spec [list g $width $length] [list c $drain] [list g $width $length] {c vdd}
        incr run $pair_length
    }
    lappend group_gates $count
}
lappend spec {t}
lassign [finger_row p $mirror_x0 $band_y $spec] mirror_x1 mirror_columns mirror_gates
set pb_count [expr {[lindex $group_gates 0] + [lindex $group_gates 1] + [lindex $group_gates 2]}]
set pb_gates [lrange $mirror_gates 1 $pb_count]
set pr_gates [lrange $mirror_gates [expr {$pb_count + 1}] end]
set mirror_top $band_y
foreach gate $mirror_gates {
    set mirror_top [expr {max($mirror_top, $band_y + [lindex $gate 2])}]
}

# join the mirror gates under the row
# Tie the pb and pr bars to their diode columns in local interconnect, and
# the start-up gate to the vss bus.
bar_under $pb_gates
bar_under $pr_gates
bar_to_column [lindex [dict get $mirror_columns pb] 0]
bar_to_column [lindex [dict get $mirror_columns pr] 0]
set start_gate [lindex $mirror_gates 0]
bar_under [list $start_gate]
set start_x [expr {([lindex $start_gate 0] + [lindex $start_gate 1]) / 2}]
rect polycont [expr {$start_x - 17}] [expr {$bar_y - 17}] [expr {$start_x + 17}] [expr {$bar_y + 17}]
rect locali [expr {$start_x - 33}] [expr {$bar_y - 17}] [expr {$start_x + 33}] [expr {$bar_y + 17}]
rect viali [expr {$start_x - 17}] [expr {$bar_y - 17}] [expr {$start_x + 17}] [expr {$bar_y + 17}]
rect metal1 [expr {$start_x - 29}] [expr {$bar_y - 23}] [expr {$start_x + 106}] [expr {$vss_via + 32}]
via1 [expr {$start_x + 80}] $vss_via

# draw the n-well
rect nwell [expr {$pass_x0 - 40}] [expr {$pass_y - 60}] [expr {$riser + 60}] [expr {$pass_top + 36}]
rect nwell $pass_x1 [expr {$pass_y - 60}] [expr {$mirror_x1 + 40}] [expr {$mirror_top + 36}]

# bias row
# The mirror fingers XN2 in pairs around sr, the start-up XS3 from pb to
# vss, XNO, the bleeder XB and XS2 in pairs around their drains, and the
# diode XN1, all on nb but XS3, whose gate is st. XN1 stays one finger as
# drawn in the schematic, because a narrower finger falls in another bin of
# the kit's model and moves the bias.
lassign [pairs_of XN2] mirror_count width length

# Start the row far enough right that XRB, running left from its first sr
# column, stays over the band rows
set first_sr [expr {$column + [units_of $length] + $column / 2}]
set bias_x0 [expr {max($mirror_x1 + 130, $mirror_x0 + 2 * $head + $bias_body - $head / 2 - $first_sr)}]

# lay out the fingers
set spec {{c pb}}
for {set i 0} {$i < $mirror_count / 2} {incr i} {
    lappend spec [list g $width $length] {c sr} [list g $width $length] {c pb}
}
lappend spec [concat g [single XS3]] {c vss}
foreach {name drain} {XNO ng XB rail XS2 st} {
    lassign [pairs_of $name] count width length
    for {set i 0} {$i < $count / 2} {incr i} {
        lappend spec [list g $width $length] [list c $drain] [list g $width $length] {c vss}
    }
}
lappend spec [concat g [single XN1]] {c nb}
lassign [finger_row n $bias_x0 $band_y $spec] bias_x1 bias_columns bias_gates

# Join the nb gates under the row in two bars, one each side of XS3, and
# link the bars in local interconnect under XS3, whose own gate leaves over
# the row
set nb_gates [concat [lrange $bias_gates 0 [expr {$mirror_count - 1}]] [lrange $bias_gates [expr {$mirror_count + 1}] end]]
bar_under [lrange $bias_gates 0 [expr {$mirror_count - 1}]]
bar_under [lrange $bias_gates [expr {$mirror_count + 1}] end]
foreach gate $nb_gates {
    set x [expr {([lindex $gate 0] + [lindex $gate 1]) / 2}]
    rect polycont [expr {$x - 17}] [expr {$bar_y - 17}] [expr {$x + 17}] [expr {$bar_y + 17}]
}
set nb_x [dict get $bias_columns nb]
rect locali [lindex $bias_gates 0 0] [expr {$bar_y - 17}] [expr {max([lindex $bias_gates end 1], $nb_x + 17)}] [expr {$bar_y + 17}]
rect locali [expr {$nb_x - 17}] $bar_y [expr {$nb_x + 17}] [expr {$band_y + 20}]
lassign [lindex $bias_gates $mirror_count] x0 x1 width
set start_nx [expr {($x0 + $x1) / 2}]
set start_top [expr {$band_y + $width + $endcap}]
rect poly $x0 $start_top $x1 [expr {$start_top + 56}]
poly_contact $start_nx [expr {$start_top + 29}]

# clamp and cascode
# The clamp diode XCD in pairs around vc, then the cascode XC1 in pairs
# around pr. Start the clamp far enough right that XRX, running left from
# its first xr column, clears XRB.
set sr_x [expr {$bias_x0 + $first_sr}]
set clamp_x0 [expr {max($bias_x1 + 120, $sr_x + $head / 2 + 100 + 2 * $head + $reference_body - $head / 2 - $column / 2)}]
lassign [pairs_of XCD] clamp_count width length
set spec {{c xr}}
for {set i 0} {$i < $clamp_count / 2} {incr i} {
    lappend spec [list g $width $length] {c vc} [list g $width $length] {c xr}
}
lassign [finger_row n $clamp_x0 $replica_y $spec] x clamp_columns clamp_gates
lassign [pairs_of XC1] cascode_count width length
set spec {{c rep}}
for {set i 0} {$i < $cascode_count / 2} {incr i} {
    lappend spec [list g $width $length] {c pr} [list g $width $length] {c rep}
}
lassign [finger_row n [expr {$x + 60}] $replica_y $spec] cascode_x1 cascode_columns cascode_gates

# join the clamp gates over the row and tie them to vc
set clamp_top $replica_y
foreach gate [concat $clamp_gates $cascode_gates] {
    set clamp_top [expr {max($clamp_top, $replica_y + [lindex $gate 2])}]
}
set vc_x [lindex [dict get $clamp_columns vc] 0]
rect poly [lindex $clamp_gates 0 0] [expr {$clamp_top + 20}] [lindex $cascode_gates end 1] [expr {$clamp_top + 94}]
foreach gate [concat $clamp_gates $cascode_gates] {
    rect poly [lindex $gate 0] [expr {$replica_y + [lindex $gate 2]}] [lindex $gate 1] [expr {$clamp_top + 20}]
}
poly_contact $vc_x [expr {$clamp_top + 67}] 0
rect locali [expr {$vc_x - 17}] [expr {$replica_y + [lindex $clamp_gates 0 2] - 10}] [expr {$vc_x + 17}] [expr {$clamp_top + 67}]

# replica
# The replica fingers in series on one diffusion, whose inner nodes need no
# contact. Draw them where the strip ends shorter: in the band after the
# cascode, with the sense bar over them, or in the corner right of the
# capacitor row, with the sense bar under them and rep rising to its track.
set finger [list g [size $replica_name W] [size $replica_name L]]
set chain {}
for {set i 1} {$i <= $replica_count} {incr i} {
    lappend chain $finger
    if {$i < $replica_count} { lappend chain {u} }
}
set chain_length [expr {2 * $column + $replica_count * [units_of [size $replica_name L]] + ($replica_count - 1) * $chain_gap}]
set corner_x0 [expr {$cap_x1 + 100}]
set band_end [expr {max($cap_x1, $cascode_x1 + 60 + $chain_length)}]
set corner_end [expr {max($corner_x0 + $chain_length, $cascode_x1)}]
set in_corner [expr {$corner_end < $band_end && $corner_x0 + $chain_length > $cascode_x1 + 100}]
if {$in_corner} {
    set chain_y $corner_y
    set spec [concat {{c vss}} $chain {{c rep}}]
    lassign [finger_row n $corner_x0 $chain_y $spec] chain_x1 chain_columns chain_gates
    set chain_bar $corner_bar
    set chain_vss [dict get $chain_columns vss]
    strip $chain_vss 0 $chain_y
} else {
    set chain_y $replica_y
    set spec [concat {{c rep}} $chain {{c vss}}]
    lassign [finger_row n [expr {$cascode_x1 + 60}] $chain_y $spec] chain_x1 chain_columns chain_gates
    set chain_bar $sense_bar
    set chain_vss [dict get $chain_columns vss]
    to_vss $chain_vss $chain_y
}

# Pin the core's right edge before the sense strap runs out to it
set width [expr {max($cap_x1, $cascode_x1, $chain_x1)}]

# join the replica gates to the sense strap
# Start the strap's contacts 0.15 um into the bar, clear of the vss strip
# beside it in the corner.
set sense_x0 [lindex $chain_gates 0 0]
set sense_x1 [lindex $chain_gates end 1]
if {$in_corner} {
    rect poly $sense_x0 [expr {$chain_bar - 27}] $sense_x1 [expr {$chain_y - $endcap}]
} else {
    rect poly $sense_x0 [expr {$chain_y + [units_of [size $replica_name W]] + $endcap}] $sense_x1 [expr {$chain_bar + 27}]
}
rect polycont [expr {$sense_x0 + 30}] [expr {$chain_bar - 17}] [expr {$sense_x1 - 16}] [expr {$chain_bar + 17}]
rect locali [expr {$sense_x0 + 14}] [expr {$chain_bar - 17}] $sense_x1 [expr {$chain_bar + 17}]
rect viali [expr {$sense_x0 + 30}] [expr {$chain_bar - 17}] [expr {$sense_x1 - 16}] [expr {$chain_bar + 17}]
rect metal1 [expr {$sense_x0 + 18}] [expr {$chain_bar - 23}] $width [expr {$chain_bar + 23}]

# resistors
# The bias resistor XRB has its sr head over the first sr column of the
# bias row and runs to the left. The reference XRX has its xr head over the
# clamp's first xr column and runs to the left as well. Both vss heads drop
# onto a metal2 line along the lane.
set xr_x [lindex [dict get $clamp_columns xr] 0]
lassign [resistor [expr {$sr_x + $head / 2 - 2 * $head - $bias_body}] $bias_body] bias_vss_head sr_head
lassign [resistor [expr {$xr_x + $head / 2 - 2 * $head - $reference_body}] $reference_body] reference_vss_head xr_head
strip $sr_x $band_y $lane_y
strip $xr_x $replica_y $lane_y
foreach x [list $bias_vss_head $reference_vss_head] {
    via1 $x $lane_via
}
rect metal2 [expr {$bias_vss_head - 40}] [expr {$lane_via - 30}] [expr {$reference_vss_head + 40}] [expr {$lane_via + 30}]

# Drop the lane's vss line onto a bias vss column clear of the sr head
set lane_drop ""
foreach x [dict get $bias_columns vss] {
    if {$x < $bias_vss_head || $x > $reference_vss_head} continue
    if {abs($x - $sr_head) > 300} {
        set lane_drop $x
        break
    }
}
if {$lane_drop eq ""} {
    fail "no vss column of the bias row lies clear of the resistor heads"
}
strip $lane_drop $band_y [expr {$lane_via + 32}]
via1 $lane_drop $lane_via

# vss rail and bus
rect metal1 0 0 $width $rail_height
set bus_x0 [expr {$mirror_x0 - 40}]
set bus_x1 [expr {[lindex [dict get $bias_columns vss] end] + 40}]
if {!$in_corner} { set bus_x1 [expr {$chain_vss + 40}] }
rect metal2 $bus_x0 [lindex $vss_bus 0] $bus_x1 [lindex $vss_bus 1]
foreach x [dict get $cap_columns vss] {
    if {$x > $bus_x0 + 40 && $x < $bus_x1 - 40} { via1 $x 1990 }
}
foreach x [dict get $bias_columns vss] {
    to_vss $x $band_y
}

# tie the bleeder's drains down to the rail strap, which runs on past the
# capacitor row where the band is longer
set bleeder_xs [dict get $bias_columns rail]
if {[lindex $bleeder_xs end] + 100 > $cap_x1 - 40} {
    rect metal1 [expr {$cap_x1 - 40}] [lindex $strap 0] [expr {[lindex $bleeder_xs end] + 100}] [lindex $strap 1]
}
foreach x $bleeder_xs {
    strip $x [expr {[lindex $strap 1] - 40}] $band_y
}

# route the band
# Strips in metal1 run up from the columns to the tracks in metal2. The
# vdd_drv track carries on from the pass pfet's strap.
set vdd_xs [dict get $mirror_columns vdd]
columns_to_track vdd $vdd_xs $band_y
rect metal2 [expr {$strap_x1 - 40}] [expr {[dict get $tracks vdd] - $track_half}] [expr {[lindex $vdd_xs end] + 32}] [expr {[dict get $tracks vdd] + $track_half}]

foreach net {ng pb nb st sr} {
    set xs {}
    foreach columns [list $mirror_columns $bias_columns] {
        if {[dict exists $columns $net]} { lappend xs {*}[dict get $columns $net] }
    }
    columns_to_track $net $xs $band_y
    dict set track_xs $net $xs
}
to_track $start_nx [expr {$start_top + 29}] st
track ng [concat $riser [dict get $track_xs ng]]
track pb [dict get $track_xs pb]
track nb [dict get $track_xs nb]
track st [concat $start_nx [dict get $track_xs st]]
track sr [dict get $track_xs sr]

columns_to_track vc [dict get $mirror_columns vc] $band_y
columns_to_track vc [dict get $clamp_columns vc] $replica_y
track vc [concat [dict get $mirror_columns vc] [dict get $clamp_columns vc]]
columns_to_track pr [dict get $mirror_columns pr] $band_y
columns_to_track pr [dict get $cascode_columns pr] $replica_y
track pr [concat [dict get $mirror_columns pr] [dict get $cascode_columns pr]]
columns_to_track xr [dict get $clamp_columns xr] $replica_y
track xr [dict get $clamp_columns xr]
columns_to_track rep [dict get $cascode_columns rep] $replica_y
columns_to_track rep [dict get $chain_columns rep] $chain_y
track rep [concat [dict get $cascode_columns rep] [dict get $chain_columns rep]]

# label the ports
make_port vdd_drv metal2 $strap_x0 [lindex $supply_strap 0] $strap_x1 [lindex $supply_strap 1] 1 bidirectional power
make_port rail metal2 $strap_x0 [lindex $rail_strap 0] $strap_x1 [lindex $rail_strap 1] 2 output signal
make_port sense metal1 [expr {$width - 60}] [expr {$chain_bar - 23}] $width [expr {$chain_bar + 23}] 3 input signal
make_port vss metal1 0 0 $width $rail_height 4 bidirectional ground

# check the length
select top cell
lassign [box values] bx0 by0 bx1 by1
puts "swing_regulator_draw: rx [microns_of [expr {$reference_body + 32}]] um, pass pfet $pass_fingers fingers, rail capacitor $cap_units units, replica $replica_count fingers"
puts "swing_regulator_draw: core [microns_of [expr {$bx1 - $bx0}]] by [microns_of [expr {$by1 - $by0}]] um"
if {$bx1 - $bx0 > $longest_core} {
    fail "the core is [microns_of [expr {$bx1 - $bx0}]] um long, longer than the [microns_of $longest_core] um that the switch row holds"
}

# check the rules
drc check
drc catchup
set errors [drc listall why]
foreach {why boxes} $errors {
    puts "swing_regulator_draw: DRC: $why at [lindex $boxes 0] ([llength $boxes] places)"
}
puts "swing_regulator_draw: [expr {[llength $errors] / 2}] DRC rules broken"
if {[llength $errors]} {
    fail "the drawn core breaks [expr {[llength $errors] / 2}] DRC rules"
}

# save the core
cd [file join $root layout leaf]
save swing_regulator_core
puts "swing_regulator_draw: wrote layout/leaf/swing_regulator_core.mag"
quit -noprompt
