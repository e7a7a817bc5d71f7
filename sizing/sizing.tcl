# Sizing of the filter and the clock budget

set here [file dirname [file normalize [info script]]]
source [file join $here spec.tcl]
source [file join $here deck.tcl]
source [file join $here model.tcl]
source [file join $here area.tcl]
source [file join $here driver.tcl]
source [file join $here study.tcl]
source [file join $here regulator.tcl]
source [file join $here report.tcl]
source [file join $here attempt.tcl]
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

    # key the folder by the settings, so that runs of other settings at once keep their own
    set settings [lsort -stride 2 -index 0 $params]
    set name [expr {[dict size $params] ? [string range [deck::digest $settings] 0 15] : "default"}]
    set folder [file join $root build sizing deck [file rootname [file tail $path]] $corner_name $name]
    set figures [deck::run $corner $path $params [lrange $arguments [expr {$split + 1}] end] $folder]
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

# Extract the drawn MiM unit and a wire between neighbours, and return the
# wire's capacitance a micrometre in fF
proc extract_wire {} {
    global root env
    study::log "extracting the MiM unit and a wire between neighbours"
    set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    set rc [file join $env(PDK_ROOT) $pdk libs.tech magic $pdk.magicrc]
    if {[catch {exec magic -dnull -noconsole -rcfile $rc [file join $root sizing extract.tcl] </dev/null 2>@1} output]
            || ![string match "*extract: wrote*" $output]} {
        error "extraction failed: [lindex [regexp -inline {extract: FAIL[^\n]*} $output] 0]"
    }
    return [study::read_figure [file join $root build sizing phase_wire.txt] wire_ff_per_um]
}

# Run the whole study and write the parameter files and doc/sizing.md
proc command_study {} {
    global limits root
    set spec [spec::read $limits]

    # extract the drawn unit and a wire between neighbours
    set wire_per_um [extract_wire]

    # characterise the swing regulator, whose rail the phase drivers run from
    set regulator [regulator::characterise $spec $root]
    set driver::levels [regulator::levels $regulator]
    set regulator::figures $regulator
    set regulator_spread [regulator::spread $spec $root $regulator::samples]
    set regulator::spread_figures $regulator_spread
    set hand_misses [regulator::hand_agreement [dict get $regulator fast]]
    if {[llength $hand_misses]} {
        error "the regulator's hand calculation disagrees at fast: [join $hand_misses {; }]"
    }

    # measure the devices
    set geometry [study::geometry $root]
    set devices [study::devices $spec $root $driver::levels]
    set route [study::route $geometry $wire_per_um]
    set context [study::context $geometry $wire_per_um [dict get $devices slow_lowrc unit_ohm]]

    # choose the pulse gate, match the driver and simulate the candidates
    set allocation [study::floor [study::floors 0.0]]
    set size [concat $driver::reference_sizes [list $driver::reference_width]]
    set matched [driver::matching $spec $root $context $driver::reference_gate [list $size] reference]
    set reference [dict create first_fingers [lindex $size 0] last_fingers [lindex $size 1] \
        first_pfet_um $driver::first_pfet_um last_pfet_um [dict get $matched $size pfet]]
    lassign [driver::pulse_gates $spec $root $context $allocation $reference] gates gate floor
    set sizes {}
    foreach first $driver::first_counts {
        foreach last $driver::last_counts {
            foreach width $study::widths {
                lappend sizes [list $first $last $width]
            }
        }
    }
    set matched [driver::matching $spec $root $context $gate $sizes matching]
    set candidates [driver::candidates $spec $root $context $gate $matched]
    set floors [study::floors [expr {$floor - $allocation}]]

    # scan the walls and check the choice at the walls' corners, taking the
    # model's error there into the next scan, until the simulation meets them
    set corrections {atten_db 0.0 il_db 0.0}
    for {set round 1} {1} {incr round} {
        lassign [study::scan $spec $devices $candidates $geometry $route [study::floor $floors] $corrections] rows best nearest
        set choice [expr {$best ne "" ? $best : $nearest}]
        if {$choice eq ""} {
            study::write_empty $spec $root $devices $rows $gates $gate $floors $candidates $context $route
            error "no point clears every wall but the clock power; doc/sizing.md gives the walls of every point and the nearest one"
        }
        lassign $choice point values margins entry
        set width [dict get $point width_um]
        study::log "round $round chooses [driver::label $point], W $width um, [dict get $point units] units, r_in of 2 rows of [dict get $point res_parallel], [format %.3f [dict get $values power]] mW at fast"

        # take the chosen driver over mismatch at its own width, where its gap is least
        lassign [study::mismatch_range $spec $root $point $entry $context] range chosen_floors
        set least [dict get $range least]
        study::log "dead time from [format %.1f $least] ps at [dict get $range least_at] under mismatch to [format %.1f [dict get $range largest]] ps at [dict get $range largest_corner], floor [format %.1f [study::floor $chosen_floors]] ps"

        # simulate the filter at the walls' corners with a driver of the chosen sizes
        study::write_schematics $root $point
        set walls [study::check_point $spec $root $point $devices $entry $context $chosen_floors $route \
            {slow_lowrc 200e6 slow 200e6 slow 100e6} written]
        set missed [study::simulated_misses $spec $walls]
        if {$least < [study::floor $chosen_floors]} {
            lappend missed "least dead time [format %.1f $least] ps under the floor"
        }
        if {![llength $missed]} break
        if {$round == $study::rounds} {
            error "after $round rounds the second simulation still misses: [join $missed {; }]"
        }
        set corrections [study::corrections $walls]
        study::log "the simulation misses [join $missed {; }]; the next scan takes [format %.2f [dict get $corrections atten_db]] dB off the attenuation and adds [format %.2f [dict get $corrections il_db]] dB to the insertion loss"
    }
    set floors $chosen_floors

    # check the drawn schematics against the choice
    report::write_params $root $point $entry $range $floors $context
    set drawn [driver::netlist_sizes [file join $root netlist switch_driver.spice]]
    set differences [concat [driver::drawn_differences $point $drawn] \
        [driver::gate_differences $point [file join $root netlist phase_driver.spice]]]
    if {[llength $differences]} {
        error "the drawn driver differs from the chosen point ([join $differences {; }]); draw it at the chosen sizes and run the study again"
    }
    set core_width [study::check_driver_core $root $geometry]
    set regulator_cell [study::check_regulator_cell [file join $root build gds swing_regulator.gds] $geometry]

    # simulate the filter with the drawn driver at every corner and LO
    file copy -force [file join $root netlist switch_driver.spice] [file join $root build sizing switch_driver.spice]
    file copy -force [file join $root netlist phase_driver.spice] [file join $root build sizing phase_driver.spice]
    set checks [study::check_point $spec $root $point $devices $entry $context $floors $route \
        {slow_lowrc 200e6 slow 200e6 slow 100e6 tt 100e6 tt 200e6 slow_lowrc 100e6 fast 100e6 fast 200e6} committed]
    set misses [concat [study::all_misses $checks $entry] [study::simulated_misses $spec $checks]]

    # record the attempts on clock_power at this point, the third on the regulator
    set chain [study::kit_chain $spec $root $point $context]
    set row [regulator::row $spec $root $point $entry $context $floors]
    set filter_ripple [regulator::filter_ripple $root $point fast 200e6]
    set misses [concat $misses [regulator::ripple_agreement [dict get [report::row_at $row fast 200e6] ripple_mv] $filter_ripple]]
    set quiescent_mw [expr {[dict get $regulator fast quiescent_ma] * [dict get [spec::corner $spec fast] vdd]}]
    set misses [concat $misses [regulator::quiescent_agreement $quiescent_mw [dict get [report::row_at $row fast 200e6] idle_power]]]

    # write the results
    set cell [study::cell_spread $spec $root 20]
    set table [study::corner_table $spec $point $devices $entry $route]
    set area [area::tile $point $geometry $study::floorplan]
    report::write_doc $root $spec [dict create point $point values $values margins $margins entry $entry \
        range $range floors $floors table $table devices $devices checks $checks misses $misses rows $rows \
        area $area gates $gates gate $gate matched $matched candidates $candidates chain $chain row $row \
        regulator $regulator filter_ripple $filter_ripple regulator_spread $regulator_spread context $context cell_spread $cell \
        corrections $corrections rounds $round core_width $core_width regulator_cell $regulator_cell]
    if {[llength $misses]} {
        error "model and simulation disagree: [join $misses {; }]"
    }
    study::log "wrote params/npath_filter.tcl, params/clock_budget.tcl and doc/sizing.md"
}

# Run the fourth attempt on clock power and write its section of doc/sizing.md
proc command_attempt {} {
    global limits root
    set spec [spec::read $limits]

    # extract the drawn unit and a wire between neighbours
    set wire_per_um [extract_wire]

    # characterise the swing regulator and its spread
    set regulator [regulator::characterise $spec $root]
    set levels [regulator::levels $regulator]
    set driver::levels $levels
    set spread [regulator::spread $spec $root $regulator::samples]

    # measure the devices at each rail
    set geometry [study::geometry $root]
    set devices [attempt::devices $spec $root $levels]
    set route [study::route $geometry $wire_per_um]
    set context [study::context $geometry $wire_per_um [dict get $devices slow_lowrc "" unit_ohm]]

    # choose the pulse gate and scan the candidates
    set allocation [study::floor [study::floors 0.0]]
    lassign [attempt::pulse_gates $spec $root $context $allocation $levels $spread] gates gate
    set floor [dict get $gate floor]
    lassign [attempt::scan $spec $root $context [dict get $gate gate] $levels $devices $route $floor] rows results
    set best [attempt::least_power $rows]
    set nearest [attempt::least_power $rows clock_power]
    if {$nearest eq ""} {
        set nearest [attempt::nearest $rows]
    }
    set choice [expr {$best ne "" ? $best : $nearest}]
    if {$choice eq ""} {
        attempt::write_doc $root $spec [dict create gates $gates gate $gate rows $rows regulator $regulator spread $spread \
            levels $levels devices $devices]
        error "no point of the fourth attempt meets the filter's walls; doc/sizing.md gives the map"
    }
    lassign $choice point level result
    study::log "the fourth attempt chooses [attempt::label $point], W [dict get $point width_um] um, [dict get $point units] units, fast rail $level V, [format %.3f [dict get $result power]] mW at [dict get $result power_corner]"

    # check the choice over both LOs, mismatch and the regulator's extremes
    set check [attempt::check $spec $root $context $point $level $levels $spread]
    set phases [dict create]
    foreach name [dict keys [dict get $spec corners]] {
        set at [attempt::level_at $name $level]
        dict set phases $name [dict get $results [list [dict get $point width_um] [dict filter $point key tap_buffer inverter nor first_fingers last_fingers first_pfet_um last_pfet_um] $name $at 200e6]]
    }
    set filter [attempt::filter $spec $root $point $context $floor $phases]

    # ripple of the rail under the chosen drivers' edges
    set floors [study::floors [expr {$floor - $allocation}]]
    set row [regulator::row $spec $root $point [attempt::entry $spec $check $level] $context $floors]

    # write the results
    attempt::write_doc $root $spec [dict create gates $gates gate $gate rows $rows regulator $regulator spread $spread \
        levels $levels devices $devices point $point level $level result $result met [expr {$best ne ""}] \
        check $check filter $filter phases $phases row $row results $results]
    study::log "wrote the fourth attempt's section of doc/sizing.md"
}

# Characterise the swing regulator alone and rewrite its table and spread in doc/sizing.md
proc command_regulator {} {
    global limits root
    set spec [spec::read $limits]
    set regulator [regulator::characterise $spec $root]
    set spread [regulator::spread $spec $root $regulator::samples]
    set path [file join $root doc sizing.md]
    set handle [open $path]
    set text [read $handle]
    close $handle
    report::write_file $path [report::replace_regulator $text $regulator $spread]
    study::log "wrote the swing regulator's table and spread in doc/sizing.md"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set command [lindex $argv 0]
    if {[catch {
        switch -- $command {
            deck { command_deck [lrange $argv 1 end] }
            study { command_study }
            attempt { command_attempt }
            regulator { command_regulator }
            default { error "usage: sizing.tcl study | attempt | regulator | deck CORNER DECK \[name=value ...\] -- figure ..." }
        }
    } message]} {
        puts stderr "sizing: $message"
        exit 1
    }
}
