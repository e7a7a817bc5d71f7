# Switch driver core drawing

# Draws layout/leaf/switch_driver_core.mag and writes its schematic
# netlist/switch_driver.spice at the sizes of params/npath_filter.tcl, which
# make sizing writes. Run it with make switch_driver. Lengths are in Magic's
# internal units of 5 nm.
#
# The first stage runs from vdd_drv and the last stage from rail, so each
# stage stands in its own n-well, tied to its own supply by a tap along its
# upper edge. The wells stand 1.27 um apart (nwell.2a), and the nfets of each
# stage stand under its pfets.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
proc units_of {microns} { return [expr {int(round($microns * 200.0))}] }
proc microns_of {units} { return [format %.3f [expr {$units / 200.0}]] }
proc fail {message} {
    puts "switch_driver_draw: FAIL $message"
    quit -noprompt
}

# read the sizes
set params [file join $root params npath_filter.tcl]
if {[catch {source $params} message]} {
    fail "cannot read $params: $message"
}
foreach name {driver_first_fingers driver_last_fingers driver_nfet_finger_um driver_first_pfet_um driver_last_pfet_um} {
    if {![info exists $name] || ![string is double -strict [set $name]]} {
        fail "$params gives no number for $name"
    }
}
foreach name {driver_first_fingers driver_last_fingers} {
    if {[set $name] != int([set $name]) || [set $name] < 1} {
        fail "$name is [set $name], and the layout needs a whole number of fingers"
    }
}
set stage1 [expr {int($driver_first_fingers)}]
set stage2 [expr {int($driver_last_fingers)}]
set nfet_width [units_of $driver_nfet_finger_um]
set first_pfet [units_of $driver_first_pfet_um]
set last_pfet [units_of $driver_last_pfet_um]
set pfet_width [expr {max($first_pfet, $last_pfet)}]
set target_height [units_of 6.6]
set length 30

# rules and drawn widths
set column 72
set pitch [expr {$column + $length}]
set well_margin 36
set well_space 254
set contact_half 17
set contact_inset 12
set li_extension 16
set endcap 26
set gap 130
set gap_offset 60
set bar_half 27
set pad_half_width 33
set pad_half_height 20
set track_half 23
set track_end 12
set out_half 40
set tap_space 60
set tap_height 68
set tap_inset 30

proc rect {layer x0 y0 x1 y1} {
    box values [microns_of $x0]um [microns_of $y0]um [microns_of $x1]um [microns_of $y1]um
    paint $layer
}

proc make_port {name x0 y0 x1 y1 index class use} {
    box values [microns_of $x0]um [microns_of $y0]um [microns_of $x1]um [microns_of $y1]um
    label $name c metal1
    port make $index
    port class $class
    port use $use
}

# place the stages
# Each stage is a row of contacted columns with a gate between each two.
# Stage 1 ends on a source column at its right, and stage 2 starts on one
# at its left, so that each stage has a source column for its gate contact.
set first_x0 $well_margin
set first_x1 [expr {$first_x0 + ($stage1 + 1) * $column + $stage1 * $length}]
set last_x0 [expr {$first_x1 + 2 * $well_margin + $well_space}]
set last_x1 [expr {$last_x0 + ($stage2 + 1) * $column + $stage2 * $length}]
set first_well_x1 [expr {$first_x1 + $well_margin}]
set last_well_x0 [expr {$last_x0 - $well_margin}]
set width [expr {$last_x1 + $well_margin}]
set stages [dict create \
    1 [dict create x0 $first_x0 x1 $first_x1 fingers $stage1 pfet $first_pfet] \
    2 [dict create x0 $last_x0 x1 $last_x1 fingers $stage2 pfet $last_pfet]]
proc column_x0 {stage i} { return [expr {[dict get $::stages $stage x0] + $i * $::pitch}] }
proc center {stage i} { return [expr {[column_x0 $stage $i] + $::column / 2}] }
proc gate_x0 {stage i} { return [expr {[column_x0 $stage $i] + $::column}] }

# assign column roles
set in_columns {}
set mid_drains {}
set mid_columns {}
set out_drains {}
for {set i 0} {$i <= $stage1} {incr i} {
    if {($stage1 - $i) % 2 == 0} { lappend in_columns $i } else { lappend mid_drains $i }
}
for {set i 0} {$i <= $stage2} {incr i} {
    if {$i % 2 == 0} { lappend mid_columns $i } else { lappend out_drains $i }
}
dict set stages 1 sources $in_columns
dict set stages 1 drains $mid_drains
dict set stages 2 sources $mid_columns
dict set stages 2 drains $out_drains

# place the rows
set rail_height 58
set tap_top_margin 36
set minimum_height [expr {$rail_height + 20 + $nfet_width + $gap + $pfet_width + $tap_space + $tap_height + $tap_top_margin}]
set slack [expr {max(0, $target_height - $minimum_height)}]
incr rail_height [expr {$slack / 2}]
set nfet_y0 [expr {$rail_height + 20}]
set nfet_y1 [expr {$nfet_y0 + $nfet_width}]
set gap_y [expr {$nfet_y1 + $gap_offset}]
set pfet_y0 [expr {$nfet_y1 + $gap}]
set pfet_y1 [expr {$pfet_y0 + $pfet_width}]
set tap_y0 [expr {$pfet_y1 + $tap_space}]
set tap_y1 [expr {$tap_y0 + $tap_height}]
set height [expr {max($target_height, $minimum_height)}]
set link_y [expr {($nfet_y0 + $nfet_y1) / 2}]
set out_y [expr {$pfet_y0 + $last_pfet / 2}]
set supply_y0 [expr {$tap_y0 + $contact_half - $track_end}]

load switch_driver_core
snap internal

# draw each stage's well, rows and tap
set well_y0 [expr {$pfet_y0 - $well_margin}]
rect nwell 0 $well_y0 $first_well_x1 $height
rect nwell $last_well_x0 $well_y0 $width $height
foreach stage {1 2} {
    set x0 [dict get $stages $stage x0]
    set x1 [dict get $stages $stage x1]
    rect ndiff $x0 $nfet_y0 $x1 $nfet_y1
    rect pdiff $x0 $pfet_y0 $x1 [expr {$pfet_y0 + [dict get $stages $stage pfet]}]
    rect nsubdiff $x0 $tap_y0 $x1 $tap_y1
}

# draw the gate fingers
foreach stage {1 2} {
    set top [expr {$pfet_y0 + [dict get $stages $stage pfet] + $endcap}]
    for {set i 0} {$i < [dict get $stages $stage fingers]} {incr i} {
        set x [gate_x0 $stage $i]
        rect poly $x [expr {$nfet_y0 - $endcap}] [expr {$x + $length}] $top
    }
}

# Join each stage's fingers with a poly bar in the gap between the rows
# Keep the gate contacts nearer the nfet row, because a poly contact must
# stand 0.235 um from p diffusion and only 0.19 um from n diffusion.
foreach stage {1 2} {
    set sources [dict get $stages $stage sources]
    set last_gate [expr {[dict get $stages $stage fingers] - 1}]
    set x0 [expr {min([gate_x0 $stage 0], [center $stage [lindex $sources 0]] - $pad_half_width)}]
    set x1 [expr {max([gate_x0 $stage $last_gate] + $length, [center $stage [lindex $sources end]] + $pad_half_width)}]
    rect poly $x0 [expr {$gap_y - $bar_half}] $x1 [expr {$gap_y + $bar_half}]
}

# draw the local interconnect
foreach stage {1 2} {
    set pfet_top [expr {$pfet_y0 + [dict get $stages $stage pfet]}]
    for {set i 0} {$i <= [dict get $stages $stage fingers]} {incr i} {
        set x0 [expr {[center $stage $i] - $contact_half}]
        set x1 [expr {[center $stage $i] + $contact_half}]
        if {$i in [dict get $stages $stage drains]} {
            rect locali $x0 [expr {$nfet_y0 + $contact_inset - $li_extension}] $x1 [expr {$pfet_top - $contact_inset + $li_extension}]
        } else {
            rect locali $x0 $contact_inset $x1 [expr {$nfet_y1 - $contact_inset + $li_extension}]
            rect locali $x0 [expr {$pfet_y0 + $contact_inset - $li_extension}] $x1 [expr {$tap_y0 + $contact_half + $li_extension}]
            rect locali [expr {[center $stage $i] - $pad_half_width}] [expr {$gap_y - $pad_half_height}] \
                [expr {[center $stage $i] + $pad_half_width}] [expr {$gap_y + $pad_half_height}]
        }
    }
    rect locali [expr {[dict get $stages $stage x0] + $tap_inset}] [expr {$tap_y0 + 1}] \
        [expr {[dict get $stages $stage x1] - $tap_inset}] [expr {$tap_y1 - 1}]
}

# draw the rails and tracks
rect metal1 0 0 $width $rail_height
rect metal1 0 $supply_y0 $first_well_x1 $height
rect metal1 $last_well_x0 $supply_y0 $width $height
set in_x1 [expr {[center 1 [lindex $in_columns end]] + $contact_half + $track_end}]
rect metal1 0 [expr {$gap_y - $track_half}] $in_x1 [expr {$gap_y + $track_half}]
set jog [expr {($first_x1 + $last_x0) / 2}]
set mid_x1 [expr {[center 2 [lindex $mid_columns end]] + $contact_half + $track_end}]
rect metal1 [expr {$jog - $track_half}] [expr {$gap_y - $track_half}] $mid_x1 [expr {$gap_y + $track_half}]

# Link stage 1's drains to stage 2's gates over the nfet row and up between
# the wells, because the gap between the rows holds the in track
set link_x0 [expr {[center 1 [lindex $mid_drains 0]] - $contact_half - $track_end}]
rect metal1 $link_x0 [expr {$link_y - $track_half}] [expr {$jog + $track_half}] [expr {$link_y + $track_half}]
rect metal1 [expr {$jog - $track_half}] [expr {$link_y - $track_half}] [expr {$jog + $track_half}] [expr {$gap_y + $track_half}]
set out_x0 [expr {[center 2 [lindex $out_drains 0]] - $contact_half - $track_end}]
rect metal1 $out_x0 [expr {$out_y - $out_half}] $width [expr {$out_y + $out_half}]

# cut the contacts
foreach stage {1 2} {
    set pfet_top [expr {$pfet_y0 + [dict get $stages $stage pfet]}]
    for {set i 0} {$i <= [dict get $stages $stage fingers]} {incr i} {
        set x0 [expr {[center $stage $i] - $contact_half}]
        set x1 [expr {[center $stage $i] + $contact_half}]
        rect ndiffc $x0 [expr {$nfet_y0 + $contact_inset}] $x1 [expr {$nfet_y1 - $contact_inset}]
        rect pdiffc $x0 [expr {$pfet_y0 + $contact_inset}] $x1 [expr {$pfet_top - $contact_inset}]
        if {$i in [dict get $stages $stage sources]} {
            rect polycont $x0 [expr {$gap_y - $contact_half}] $x1 [expr {$gap_y + $contact_half}]
        }
    }
    set tap_contact [list [expr {[dict get $stages $stage x0] + $tap_inset}] [expr {$tap_y0 + $contact_half}] \
        [expr {[dict get $stages $stage x1] - $tap_inset}] [expr {$tap_y1 - $contact_half}]]
    rect nsubdiffcont {*}$tap_contact
    rect viali {*}$tap_contact
}

# stack the metal1 contacts
foreach stage {1 2} {
    for {set i 0} {$i <= [dict get $stages $stage fingers]} {incr i} {
        set x0 [expr {[center $stage $i] - $contact_half}]
        set x1 [expr {[center $stage $i] + $contact_half}]
        if {$stage == 1 && $i in $mid_drains} {
            rect viali $x0 [expr {$link_y - $contact_half}] $x1 [expr {$link_y + $contact_half}]
        } elseif {$stage == 2 && $i in $out_drains} {
            rect viali $x0 [expr {$out_y - $contact_half}] $x1 [expr {$out_y + $contact_half}]
        } else {
            rect viali $x0 $track_end $x1 [expr {$rail_height - $track_end}]
            rect viali $x0 [expr {$gap_y - $contact_half}] $x1 [expr {$gap_y + $contact_half}]
        }
    }
}

# label the ports
make_port in 0 [expr {$gap_y - $track_half}] 60 [expr {$gap_y + $track_half}] 1 input signal
make_port out [expr {$width - 60}] [expr {$out_y - $out_half}] $width [expr {$out_y + $out_half}] 2 output signal
make_port vdd_drv 0 $supply_y0 $first_well_x1 $height 3 bidirectional power
make_port rail $last_well_x0 $supply_y0 $width $height 4 bidirectional power
make_port vss 0 0 $width $rail_height 5 bidirectional ground

# check and save
select top cell
drc check
drc catchup
set errors [drc listall why]
puts "switch_driver_draw: stage1 $stage1 stage2 $stage2 nfet [microns_of $nfet_width] pfet [microns_of $first_pfet] and [microns_of $last_pfet]"
puts "switch_driver_draw: core [microns_of $width] by [microns_of $height] um, shortest height [microns_of $minimum_height] um"
foreach {why boxes} $errors {
    puts "switch_driver_draw: DRC: $why at [lindex $boxes 0] ([llength $boxes] places)"
}
puts "switch_driver_draw: [expr {[llength $errors] / 2}] DRC rules broken"

if {[llength $errors]} {
    fail "the drawn core breaks [expr {[llength $errors] / 2}] DRC rules"
}

# write the schematic
# Give each device its finger's share of its stage's drawn columns, and count
# a column's whole perimeter, as netlist/delay_cell.spice does.
set c [expr {$column / 200.0}]
set devices {}
foreach {stage gate drain supply} {1 in mid vdd_drv 2 mid out rail} {
    set fingers [dict get $stages $stage fingers]
    set share_d [expr {double([llength [dict get $stages $stage drains]]) / $fingers}]
    set share_s [expr {double([llength [dict get $stages $stage sources]]) / $fingers}]
    foreach {kind w source} [list pfet [expr {[dict get $stages $stage pfet] / 200.0}] $supply nfet [expr {$nfet_width / 200.0}] vss] {
        lappend devices [format "X%s%d %s %s %s %s sky130_fd_pr__%s_01v8 W=%g L=0.15 m=%d ad=%.4g pd=%.4g as=%.4g ps=%.4g" \
            [string toupper [string index $kind 0]] $stage $drain $gate $source $source $kind $w $fingers \
            [expr {$share_d * $c * $w}] [expr {$share_d * (2 * $w + 2 * $c)}] \
            [expr {$share_s * $c * $w}] [expr {$share_s * (2 * $w + 2 * $c)}]]
    }
}
set handle [open [file join $root netlist switch_driver.spice] w]
puts $handle [join [list \
    "* Switch driver" \
    "" \
    "* Written by layout/leaf/switch_driver_draw.tcl (make switch_driver) with the" \
    "* drawn core. Two inverters in series drive the gate of a large nfet switch." \
    "* Stage 1 runs from vdd_drv at full swing, and stage 2 from rail, the" \
    "* regulated swing. Each stage's pfets sit in an n-well of their own, tied to" \
    "* their source. Stage 1 has $stage1 gate fingers with pfets of [expr {$first_pfet / 200.0}] um, and" \
    "* stage 2 has $stage2 with pfets of [expr {$last_pfet / 200.0}] um. Every nfet finger is [expr {$nfet_width / 200.0}] um" \
    "* wide, and every device is at L = 0.15 um. Neighbouring fingers share their" \
    "* source and drain columns, each 0.36 um wide. Each device gives its" \
    "* finger's share of its stage's drawn columns, counting a column's whole" \
    "* perimeter, so that the schematic carries the drain capacitance of the" \
    "* layout." \
    ".subckt switch_driver in out vdd_drv rail vss" \
    {*}$devices \
    ".ends switch_driver"] "\n"]
close $handle

# save the core
cd [file join $root layout leaf]
save switch_driver_core
puts "switch_driver_draw: wrote layout/leaf/switch_driver_core.mag and netlist/switch_driver.spice"
quit -noprompt
