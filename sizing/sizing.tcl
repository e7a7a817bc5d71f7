# Sizing of the filter and the clock budget

set here [file dirname [file normalize [info script]]]
source [file join $here spec.tcl]
source [file join $here deck.tcl]
source [file join $here model.tcl]
source [file join $here area.tcl]
source [file join $here study.tcl]
source [file join $here report.tcl]
set root [file dirname $here]
set limits [file join $root signoff festoon.limits.toml]

# Run one deck at one corner: deck CORNER DECK name=value ... -- figure ...
proc command_deck {arguments} {
    global limits root
    set split [lsearch -exact $arguments --]
    if {[llength $arguments] < 2 || $split < 0} {
        error "usage: sizing.tcl deck CORNER DECK \[name=value ...\] -- figure ..."
    }
    lassign $arguments corner_name path
    set params [dict create]
    foreach pair [lrange $arguments 2 [expr {$split - 1}]] {
        if {![regexp {^(\w+)=(\S+)$} $pair -> name value]} {
            error "sizing: '$pair' is not name=value"
        }
        dict set params $name $value
    }
    set corner [spec::corner [spec::read $limits] $corner_name]
    set folder [file join $root build sizing deck [file rootname [file tail $path]] $corner_name]
    set figures [deck::run $corner $path $params [lrange $arguments [expr {$split + 1}] end] $folder]
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

# Run the whole study and write the parameter files and docs/sizing.md
proc command_study {} {
    global limits root env
    set spec [spec::read $limits]

    # extract the drawn unit and a phase wire
    study::log "extracting the MiM unit and a phase wire"
    set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    set rc [file join $env(PDK_ROOT) $pdk libs.tech magic $pdk.magicrc]
    if {[catch {exec magic -dnull -noconsole -rcfile $rc [file join $root sizing extract.tcl] </dev/null 2>@1} output]
            || ![string match "*extract: wrote*" $output]} {
        error "extraction failed: [lindex [regexp -inline {extract: FAIL[^\n]*} $output] 0]"
    }
    set wire_per_um [study::read_figure [file join $root build sizing phase_wire.txt] wire_ff_per_um]

    # measure the devices
    set geometry [study::geometry $root]
    set devices [study::devices $spec $root]

    # size the phase wire from the floorplan of a middle point
    set middle [area::tile {width_um 160 units 12} $geometry $study::floorplan]
    set wire_um [dict get $middle width_um]
    set wire_ff [format %.1f [expr {$wire_um * $wire_per_um}]]
    study::log "phase wire [format %.0f $wire_um] um at [format %.3f $wire_per_um] fF/um gives $wire_ff fF"
    set pitch [expr {[dict get $geometry side] + 2 * [dict get $geometry enclosure] + [dict get $geometry plates]}]
    set route [expr {$pitch * $wire_per_um * 1e-3}]

    # bound the scan from the N-path relations at the table's limits
    set slow [dict get $devices slow]
    set rin [expr {[dict get $slow unit_ohm] / 7.0}]
    set thevenin [expr {(50.0 + $rin) * 50.0 / (100.0 + $rin)}]
    set targets [model::targets $spec [spec::bound $spec bandwidth min] [spec::bound $spec attenuation min] $thevenin]
    study::log "at the table's limits: Ron at most [format %.2f [dict get $targets ron]] ohm, C at most [format %.1f [dict get $targets cap_pf]] pF a path"

    # simulate the driver chain and scan the walls
    set lowrc [dict get $devices slow_lowrc]
    set rin [expr {[dict get $lowrc unit_ohm] / 7.0}]
    set drivers [study::drivers $spec $root $wire_ff [expr {(50.0 + $rin) * 50.0 / (100.0 + $rin)}]]
    lassign [study::scan $spec $devices $drivers $geometry $route] rows best
    if {$best eq ""} {
        set openings [study::openings $spec $root $devices $drivers $route $wire_ff]
        set near [study::nearest $rows]
        lassign $near point dead
        set dead [expr {max($dead, $study::tap_error_ps)}]
        study::log "window empty; checking the nearest point [study::format_dict $point] at $dead ps"
        set checks [study::check_point $spec $root $point $devices $drivers $dead $route]
        set misses [study::all_misses $checks]
        set table [study::corner_table $spec $point $devices $drivers $dead $route]
        report::write_empty $root $spec $devices $drivers $rows $wire_ff $wire_um $openings $near $checks $misses $table
        error "the window is empty; docs/sizing.md gives the walls of every point and the changes that would open it"
    }
    lassign $best point dead values margins
    study::log "chosen point: [study::format_dict $point], dead time up to [format %.1f $dead] ps"

    # check the chosen point by simulation
    set checks [study::check_point $spec $root $point $devices $drivers $dead $route]
    set misses [study::all_misses $checks]

    # write the results
    set table [study::corner_table $spec $point $devices $drivers $dead $route]
    set area [area::tile $point $geometry $study::floorplan]
    report::write_params $root $point $dead $drivers $area $wire_ff
    report::write_doc $root $spec $point $dead $values $margins $table $devices $drivers $checks $misses \
        $rows $area $wire_ff $wire_um $targets
    if {[llength $misses]} {
        error "model and simulation disagree: [join $misses {; }]"
    }
    study::log "wrote params/npath_filter.tcl, params/clock_budget.tcl and docs/sizing.md"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set command [lindex $argv 0]
    if {[catch {
        switch -- $command {
            deck { command_deck [lrange $argv 1 end] }
            study { command_study }
            default { error "usage: sizing.tcl study | deck CORNER DECK \[name=value ...\] -- figure ..." }
        }
    } message]} {
        puts stderr "sizing: $message"
        exit 1
    }
}
