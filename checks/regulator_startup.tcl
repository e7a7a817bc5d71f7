# Swing regulator start-up check

# Runs benches/startup.sp on a netlist of swing_regulator at crossings of the
# specification's ranges, and fails where the rail powered up from a ramp of
# vdd_drv ends more than 1 % from its running level, or where the deck gives
# no figure. The ranges are the least, typical and greatest supply and
# temperature of the specification's corners, with tt, ss and ff transistors
# and the passives that go with them. The short form takes the two lower
# supplies and the two lower temperatures with every process, and the
# specification's corners, with a ramp of 1 us into 1.5 kohm. The long form
# takes every crossing with ramps of 20 ns, 1 us and 200 us, loaded by
# 1.5 kohm and open.
#   tclsh checks/regulator_startup.tcl ?--long? ?--run FOLDER? ?--workers N? NETLIST
namespace eval startup {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable limit_pct 1.0
    variable processes {{tt nom} {ss high} {ss low} {ff high} {ff low}}
    variable short_ramps {1e-6}
    variable short_loads {1500}
    variable long_ramps {20e-9 1e-6 200e-6}
    variable long_loads {1500 1e9}
}
source [file join $startup::root sizing deck.tcl]
source [file join $startup::root sizing spec.tcl]
source [file join $startup::root checks filter_wiring.tcl]

# Least, typical and greatest of a corner field over the specification
proc startup::levels {spec field} {
    set values {}
    foreach corner [dict values [dict get $spec corners]] {
        lappend values [dict get $corner $field]
    }
    set values [lsort -real -unique $values]
    if {[llength $values] != 3} {
        error "startup: the corners give [llength $values] levels of $field, not a least, a typical and a greatest"
    }
    return $values
}

# Name of a crossing, which is also its run folder's
proc startup::name {crossing} {
    dict with crossing {
        set ramp_text [expr {$ramp < 1e-6 ? "[format %g [expr {$ramp * 1e9}]]ns" : "[format %g [expr {$ramp * 1e6}]]us"}]
        set load_text [expr {$load_ohm >= 1e9 ? "open" : "[format %g $load_ohm]ohm"}]
        return "${process}_${res}_${vdd}V_${temp}C_${ramp_text}_$load_text"
    }
}

# Crossings of one form, each a corner dict with ramp and load_ohm
proc startup::crossings {spec form} {
    variable processes
    if {$form ni {short long}} {
        error "startup: no form $form, only short and long"
    }
    set supplies [startup::levels $spec vdd]
    set temperatures [startup::levels $spec temp]
    if {$form eq "short"} {
        set supplies [lrange $supplies 0 1]
        set temperatures [lrange $temperatures 0 1]
    }
    set ramps [set startup::${form}_ramps]
    set loads [set startup::${form}_loads]
    set points {}
    foreach pair $processes {
        lassign $pair process passives
        foreach vdd $supplies {
            foreach temp $temperatures {
                lappend points [dict create process $process res $passives cap $passives vdd $vdd temp $temp]
            }
        }
    }
    if {$form eq "short"} {
        foreach corner [dict values [dict get $spec corners]] {
            lappend points [dict create process [dict get $corner process] res [dict get $corner res] \
                cap [dict get $corner cap] vdd [dict get $corner vdd] temp [dict get $corner temp]]
        }
    }
    set crossings [dict create]
    foreach point $points {
        foreach ramp $ramps {
            foreach load_ohm $loads {
                set crossing [dict merge $point [dict create ramp $ramp load_ohm $load_ohm]]
                set name [startup::name $crossing]
                dict set crossings $name [dict merge $crossing [dict create name $name]]
            }
        }
    }
    return [dict values $crossings]
}

# Write the deck of a netlist: the bench with the netlist included
proc startup::write_deck {netlist folder} {
    variable root
    if {![file readable $netlist]} {
        error "startup: the netlist $netlist cannot be read"
    }
    set bench [file join $root benches startup.sp]
    if {![file readable $bench]} {
        error "startup: the bench $bench cannot be read"
    }
    set handle [open $bench]
    set lines [split [read $handle] "\n"]
    close $handle
    file mkdir $folder
    set path [file join $folder startup.sp]
    set handle [open $path w]
    puts $handle [join [linsert $lines 1 ".include [file normalize $netlist]"] "\n"]
    close $handle
    return $path
}

# Run every crossing, workers at a time. A run that prints no figure gives
# {failed message} in place of its figures; any other failure stops them all.
proc startup::run {netlist crossings folder workers} {
    set deck [startup::write_deck $netlist $folder]
    set jobs {}
    foreach crossing $crossings {
        lappend jobs [list $crossing $deck [dict create ramp [dict get $crossing ramp] load_ohm [dict get $crossing load_ohm]] \
            {rail_v running_v rail_error_pct} [file join $folder [dict get $crossing name]]]
    }
    set results {}
    foreach crossing $crossings figures [deck::run_many $jobs $workers "*printed no rail_error_pct*"] {
        lappend results [dict merge $figures [dict create name [dict get $crossing name]]]
    }
    return $results
}

# Worst crossing and failed crossings of a list of results. A result
# without a figure fails, and so does one past the limit.
proc startup::judge {results} {
    variable limit_pct
    if {![llength $results]} {
        error "startup: no results to judge"
    }
    set worst ""
    set failed {}
    foreach result $results {
        if {[dict exists $result failed]} {
            lappend failed [dict get $result name]
            continue
        }
        set error_pct [dict get $result rail_error_pct]
        if {$error_pct > $limit_pct} {
            lappend failed [dict get $result name]
        }
        if {$worst eq "" || $error_pct > [dict get $worst rail_error_pct]} {
            set worst $result
        }
    }
    return [dict create worst $worst failed $failed count [llength $results]]
}

# Line of one result
proc startup::line {result} {
    variable limit_pct
    if {[dict exists $result failed]} {
        return "[dict get $result name]: no figure, [dict get $result failed]  FAIL"
    }
    set verdict [expr {[dict get $result rail_error_pct] > $limit_pct ? "FAIL" : "pass"}]
    return [format "%s: rail %.3f V, running %.3f V, %.3f %%  %s" [dict get $result name] \
        [dict get $result rail_v] [dict get $result running_v] [dict get $result rail_error_pct] $verdict]
}

proc startup::main {arguments} {
    variable root
    variable limit_pct
    set usage "usage: regulator_startup.tcl ?--long? ?--run FOLDER? ?--workers N? NETLIST"
    set long 0
    set run [file join $root build checks startup]
    set workers 2
    set netlist [wiring::parse $arguments {long} {run workers} $usage]
    if {$netlist eq ""} { error $usage }
    set form [expr {$long ? "long" : "short"}]
    if {![string is integer -strict $workers] || $workers < 1} {
        error "startup: --workers needs a whole number of at least 1, not $workers"
    }

    # run the crossings
    set spec [spec::read [file join $root signoff festoon.limits.toml]]
    set crossings [startup::crossings $spec $form]
    puts "regulator_startup: $netlist, [llength $crossings] crossings in the $form form"
    flush stdout
    set results [startup::run $netlist $crossings $run $workers]

    # judge them
    foreach result $results {
        puts "regulator_startup: [startup::line $result]"
    }
    set verdict [startup::judge $results]
    set worst [dict get $verdict worst]
    if {$worst ne ""} {
        puts [format "regulator_startup: worst %s, %.3f %% against %.0f %%" [dict get $worst name] \
            [dict get $worst rail_error_pct] $limit_pct]
    }
    set failed [llength [dict get $verdict failed]]
    if {$failed} {
        puts "regulator_startup: FAIL at $failed of [dict get $verdict count] crossings"
        return 1
    }
    puts "regulator_startup: PASS at [dict get $verdict count] crossings"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {startup::main $argv} status]} {
        puts "regulator_startup: FAIL $status"
        exit 1
    }
    exit $status
}
