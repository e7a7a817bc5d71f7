# Switch driver core drawing

# Draws layout/leaf/switch_driver_core.mag and writes its schematic
# netlist/switch_driver.spice at the sizes of params/npath_filter.tcl, which
# make sizing writes. Run it with make switch_driver. Lengths are in Magic's
# internal units of 5 nm.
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
set stage1 $driver_first_fingers
set stage2 $driver_last_fingers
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

# assign column roles
# Columns run 0 to stage1 + stage2, and stage 1 ends on the source column
# that it shares with stage 2.
set last [expr {$stage1 + $stage2}]
set in_columns {}
set mid_drains {}
set mid_columns {}
set out_drains {}
for {set i 0} {$i <= $last} {incr i} {
    if {$i < $stage1} {
        if {($stage1 - $i) % 2 == 0} { lappend in_columns $i } else { lappend mid_drains $i }
    } elseif {$i > $stage1} {
        if {($i - $stage1) % 2 == 0} { lappend mid_columns $i } else { lappend out_drains $i }
    }
}

# Add a contact column beyond the diffusion where a stage has no free source
# column for its gate contact, which happens with one finger.
set left_spare [expr {[llength $in_columns] == 0}]
set right_spare [expr {[llength $mid_columns] == 0}]
if {$left_spare} { set in_columns -1 }
if {$right_spare} { set mid_columns [expr {$last + 1}] }

set diff_x0 [expr {$well_margin + $left_spare * $pitch}]
set diff_x1 [expr {$diff_x0 + ($last + 1) * $column + $last * $length}]
set width [expr {$diff_x1 + $right_spare * $pitch + $well_margin}]
proc column_x0 {i} { return [expr {$::diff_x0 + $i * $::pitch}] }
proc center {i} { return [expr {[column_x0 $i] + $::column / 2}] }
proc gate_x0 {i} { return [expr {[column_x0 $i] + $::column}] }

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

load switch_driver_core
snap internal

# draw the well, the rows and the tap
rect nwell 0 [expr {$pfet_y0 - $well_margin}] $width $height
rect ndiff $diff_x0 $nfet_y0 $diff_x1 $nfet_y1
rect nsubdiff $diff_x0 $tap_y0 $diff_x1 $tap_y1

# Step the pfet row's height inside the source column that the stages
# share, 0.25 um from the wider stage's gate, because poly.7 wants that much
# diffusion beyond a pmos gate and the column is only 0.36 um wide.
set overhang 50
set shared_x [expr {$first_pfet >= $last_pfet ? [column_x0 $stage1] + $overhang : [column_x0 $stage1] + $column - $overhang}]
rect pdiff $diff_x0 $pfet_y0 $shared_x [expr {$pfet_y0 + $first_pfet}]
rect pdiff $shared_x $pfet_y0 $diff_x1 [expr {$pfet_y0 + $last_pfet}]
proc pfet_top {i} {
    if {$i < $::stage1} { return [expr {$::pfet_y0 + $::first_pfet}] }
    if {$i > $::stage1} { return [expr {$::pfet_y0 + $::last_pfet}] }
    return [expr {$::pfet_y0 + min($::first_pfet, $::last_pfet)}]
}

# draw the gate fingers
for {set i 0} {$i < $last} {incr i} {
    set x [gate_x0 $i]
    set top [expr {$i < $stage1 ? $pfet_y0 + $first_pfet : $pfet_y0 + $last_pfet}]
    rect poly $x [expr {$nfet_y0 - $endcap}] [expr {$x + $length}] [expr {$top + $endcap}]
}

# Join each stage's fingers with a poly bar in the gap between the rows
# Keep the gate contacts nearer the nfet row, because a poly contact must
# stand 0.235 um from p diffusion and only 0.19 um from n diffusion.
foreach {columns first_gate last_gate} [list $in_columns 0 [expr {$stage1 - 1}] $mid_columns $stage1 [expr {$last - 1}]] {
    set x0 [expr {min([gate_x0 $first_gate], [center [lindex $columns 0]] - $pad_half_width)}]
    set x1 [expr {max([gate_x0 $last_gate] + $length, [center [lindex $columns end]] + $pad_half_width)}]
    rect poly $x0 [expr {$gap_y - $bar_half}] $x1 [expr {$gap_y + $bar_half}]
}

# draw the local interconnect
for {set i 0} {$i <= $last} {incr i} {
    set x0 [expr {[center $i] - $contact_half}]
    set x1 [expr {[center $i] + $contact_half}]
    if {$i in $mid_drains || $i in $out_drains} {
        rect locali $x0 [expr {$nfet_y0 + $contact_inset - $li_extension}] $x1 [expr {[pfet_top $i] - $contact_inset + $li_extension}]
    } else {
        rect locali $x0 $contact_inset $x1 [expr {$nfet_y1 - $contact_inset + $li_extension}]
        rect locali $x0 [expr {$pfet_y0 + $contact_inset - $li_extension}] $x1 [expr {$tap_y0 + $contact_half + $li_extension}]
    }
}
rect locali [expr {$diff_x0 + $tap_inset}] [expr {$tap_y0 + 1}] [expr {$diff_x1 - $tap_inset}] [expr {$tap_y1 - 1}]
foreach i [concat $in_columns $mid_columns] {
    rect locali [expr {[center $i] - $pad_half_width}] [expr {$gap_y - $pad_half_height}] [expr {[center $i] + $pad_half_width}] [expr {$gap_y + $pad_half_height}]
}

# draw the rails and tracks
rect metal1 0 0 $width $rail_height
rect metal1 0 [expr {$tap_y0 + $contact_half - $track_end}] $width $height
set in_x1 [expr {[center [lindex $in_columns end]] + $contact_half + $track_end}]
rect metal1 0 [expr {$gap_y - $track_half}] $in_x1 [expr {$gap_y + $track_half}]
set mid_x0 [expr {[center [lindex $mid_columns 0]] - $contact_half - $track_end}]
set mid_x1 [expr {[center [lindex $mid_columns end]] + $contact_half + $track_end}]
rect metal1 $mid_x0 [expr {$gap_y - $track_half}] $mid_x1 [expr {$gap_y + $track_half}]

# Link stage 1's drains to stage 2's gates over the nfet row, because the
# gap holds the in track between them
set link_x0 [expr {[center [lindex $mid_drains 0]] - $contact_half - $track_end}]
set jog [center [lindex $mid_columns 0]]
rect metal1 $link_x0 [expr {$link_y - $track_half}] [expr {$jog + $track_half}] [expr {$link_y + $track_half}]
rect metal1 [expr {$jog - $track_half}] [expr {$link_y - $track_half}] [expr {$jog + $track_half}] [expr {$gap_y + $track_half}]
set out_x0 [expr {[center [lindex $out_drains 0]] - $contact_half - $track_end}]
rect metal1 $out_x0 [expr {$out_y - $out_half}] $width [expr {$out_y + $out_half}]

# cut the contacts
for {set i 0} {$i <= $last} {incr i} {
    set x0 [expr {[center $i] - $contact_half}]
    set x1 [expr {[center $i] + $contact_half}]
    rect ndiffc $x0 [expr {$nfet_y0 + $contact_inset}] $x1 [expr {$nfet_y1 - $contact_inset}]
    rect pdiffc $x0 [expr {$pfet_y0 + $contact_inset}] $x1 [expr {[pfet_top $i] - $contact_inset}]
}
set tap_contact [list [expr {$diff_x0 + $tap_inset}] [expr {$tap_y0 + $contact_half}] [expr {$diff_x1 - $tap_inset}] [expr {$tap_y1 - $contact_half}]]
rect nsubdiffcont {*}$tap_contact
foreach i [concat $in_columns $mid_columns] {
    rect polycont [expr {[center $i] - $contact_half}] [expr {$gap_y - $contact_half}] [expr {[center $i] + $contact_half}] [expr {$gap_y + $contact_half}]
}

# stack the metal1 contacts
rect viali {*}$tap_contact
for {set i 0} {$i <= $last} {incr i} {
    set x0 [expr {[center $i] - $contact_half}]
    set x1 [expr {[center $i] + $contact_half}]
    if {$i in $mid_drains} {
        rect viali $x0 [expr {$link_y - $contact_half}] $x1 [expr {$link_y + $contact_half}]
    } elseif {$i in $out_drains} {
        rect viali $x0 [expr {$out_y - $contact_half}] $x1 [expr {$out_y + $contact_half}]
    } else {
        rect viali $x0 $track_end $x1 [expr {$rail_height - $track_end}]
    }
}
foreach i [concat $in_columns $mid_columns] {
    rect viali [expr {[center $i] - $contact_half}] [expr {$gap_y - $contact_half}] [expr {[center $i] + $contact_half}] [expr {$gap_y + $contact_half}]
}

# label the ports
make_port in 0 [expr {$gap_y - $track_half}] 60 [expr {$gap_y + $track_half}] 1 input signal
make_port out [expr {$width - 60}] [expr {$out_y - $out_half}] $width [expr {$out_y + $out_half}] 2 output signal
make_port vdd_drv 0 [expr {$tap_y0 + $contact_half - $track_end}] $width $height 3 bidirectional power
make_port vss 0 0 $width $rail_height 4 bidirectional ground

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
# Split each shared column between the fingers beside it, and count the
# whole rectangle's perimeter, as netlist/delay_cell.spice does.
set c [expr {$column / 200.0}]
set devices {}
foreach {stage fingers drains sources pfet gate drain} [list \
        1 $stage1 [llength $mid_drains] [expr {$stage1 + 1 - [llength $mid_drains] - 0.5}] $first_pfet in mid \
        2 $stage2 [llength $out_drains] [expr {$stage2 + 1 - [llength $out_drains] - 0.5}] $last_pfet mid out] {
    set share_d [expr {double($drains) / $fingers}]
    set share_s [expr {double($sources) / $fingers}]
    foreach {kind w supply} [list pfet [expr {$pfet / 200.0}] vdd_drv nfet [expr {$nfet_width / 200.0}] vss] {
        lappend devices [format "X%s%d %s %s %s %s sky130_fd_pr__%s_01v8 W=%g L=0.15 m=%d ad=%.4g pd=%.4g as=%.4g ps=%.4g" \
            [string toupper [string index $kind 0]] $stage $drain $gate $supply $supply $kind $w $fingers \
            [expr {$share_d * $c * $w}] [expr {$share_d * (2 * $w + 2 * $c)}] \
            [expr {$share_s * $c * $w}] [expr {$share_s * (2 * $w + 2 * $c)}]]
    }
}
set handle [open [file join $root netlist switch_driver.spice] w]
puts $handle [join [list \
    "* Switch driver" \
    "" \
    "* Written by layout/leaf/switch_driver_draw.tcl (make switch_driver) with the" \
    "* drawn core. Two inverters in series drive the gate of a large nfet switch" \
    "* from their own supply vdd_drv. Stage 1 has $stage1 gate fingers with pfets of" \
    "* [expr {$first_pfet / 200.0}] um, and stage 2 has $stage2 with pfets of [expr {$last_pfet / 200.0}] um. Every nfet finger" \
    "* is [expr {$nfet_width / 200.0}] um wide, and every device is at L = 0.15 um. Neighbouring fingers" \
    "* share their source and drain columns, each 0.36 um wide, and the two" \
    "* stages share the vdd_drv and vss source column between them. Each device" \
    "* gives its finger's share of the drawn columns, counting a column's whole" \
    "* perimeter, so that the schematic carries the drain capacitance of the" \
    "* layout." \
    ".subckt switch_driver in out vdd_drv vss" \
    {*}$devices \
    ".ends switch_driver"] "\n"]
close $handle

# save the core
cd [file join $root layout leaf]
save switch_driver_core
puts "switch_driver_draw: wrote layout/leaf/switch_driver_core.mag and netlist/switch_driver.spice"
quit -noprompt
