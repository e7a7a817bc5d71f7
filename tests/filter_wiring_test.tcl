# Filter wiring check tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases filter_wiring]
set scratch [file join $root build tests filter_wiring]
file delete -force $scratch
file mkdir $scratch
source [file join $root checks filter_wiring.tcl]
source [file join $root tests lib.tcl]
source [file join $root tests filter_wiring_lib.tcl]

# Settings of the case files for a parameter file and a budget file
proc case_settings {params {budget budget.tcl}} {
    global cases
    return [wiring::settings [file join $cases $params] [file join $cases $budget] [file join $cases sizing.md]]
}

# Measure a case netlist in its own run folder
proc measured {name settings {folder ""}} {
    global cases scratch
    if {$folder eq ""} {
        set folder $name
    }
    return [wiring::measure [file join $cases $name.spice] $settings [file join $scratch $folder]]
}


# Arguments that run the check on a case netlist with the case settings
proc case_arguments {netlist params {budget budget.tcl}} {
    global cases
    return [list --params [file join $cases $params] --budget [file join $cases $budget] \
        --sizing [file join $cases sizing.md] [file join $cases $netlist.spice]]
}

set three [case_settings params_three.tcl]

puts "command line"
proc parsed {arguments} {
    set judge 0
    set run none
    set netlist [wiring::parse $arguments {judge} {run} usage]
    return [list $judge $run $netlist]
}
record "a flag, a value and the netlist" [expr {[parsed {--judge --run here net.spice}] eq {1 here net.spice}}]
record "the netlist before the options" [expr {[parsed {net.spice --run here}] eq {0 here net.spice}}]
fails "an option without its value" "needs a value" {parsed {net.spice --run}}
fails "an option the check does not know" "usage" {parsed {--nokit net.spice}}
fails "two netlists" "usage" {parsed {one.spice two.spice}}

puts "settings"
record "r_f is Ron W at slow_lowrc over a 5 um finger" [near [dict get $three r_f] 225.0 1e-12]
record "a 10 um switch has 2 fingers" [expr {[dict get $three fingers] == 2}]
record "the filter's parameters expect 60 fingers" [expr {[dict get [wiring::settings [file join $root params npath_filter.tcl] \
    [file join $root params clock_budget.tcl] [file join $root doc sizing.md]] fingers] == 60}]
fails "a sizing report without the device table" "has no device table" {
    wiring::read_ron_w [file join $cases params_three.tcl] slow_lowrc
}
fails "a parameter file without the budget" "sets no wire_budget_ohm" {
    wiring::read_settings [file join $cases budget.tcl] {wire_budget_ohm}
}

puts "figures"
set figures [measured paths $three]
foreach {path hand} {0 0.35 1 0.50 2 0.15} {
    record "path $path matches its hand value of $hand ohm" [near [dict get [lindex [dict get $figures paths] $path] ohm] $hand 1e-5]
}
record "the worst of three paths is the middle one" [expr {[dict get $figures worst path] == 1}]
set wires [dict create]
foreach wire [dict get $figures wires] {
    dict set wires [dict get $wire net] [dict get $wire ff]
}
record "a tap wire counts a line within the net once" [near [dict get $wires tap\[0\]] 27.0 1e-9]
record "a gate wire counts a line to a tap" [near [dict get $wires gate\[0\]] 8.0 1e-9]
record "each path runs in its own folder" [expr {[file exists [file join $scratch paths path2 run.sp]] \
    && [file exists [file join $scratch paths path2 run.txt]]}]
set handle [open [file join $scratch paths path0 .spiceinit]]
record "ngspice runs on one thread" [string match "*set num_threads=1*" [read $handle]]
close $handle

puts "budget"
lassign [check just_past [case_arguments worst_first params_two.tcl]] status output
record "0.71 ohm is over the budget" [string match "*path 0: 2 fingers, 1 units, wiring 0.710 ohm, over the budget by 0.010 ohm*" $output]
record "0.69 ohm is within the budget" [string match "*path 1: 2 fingers, 1 units, wiring 0.690 ohm, within the budget*" $output]
record "the worst path comes first" [string match "*worst path 0 at 0.710 ohm*" $output]
record "a miss is a figure, not a failure" [expr {$status == 0 && [string match "*measured, not judged: 1 of 2 paths over 0.7 ohm*" $output]}]
lassign [check worst_last [case_arguments worst_last params_two.tcl]] status output
record "the worst path comes last" [expr {$status == 0 && [string match "*worst path 1 at 0.710 ohm*" $output]}]
lassign [check judged_miss [list --judge {*}[case_arguments worst_first params_two.tcl]]] status output
record "--judge fails on a path over the budget" [expr {$status == 1 && [string match "*FAIL: 1 of 2 paths over 0.7 ohm*" $output]}]
lassign [check judged_pass [list --judge {*}[case_arguments paths params_three.tcl]]] status output
record "--judge passes paths and wires within their budgets" [expr {$status == 0 && [string match "*PASS: 0 of 3 paths over 0.7 ohm, 0 of 6 wires*" $output]}]
lassign [check judged_wire [list --judge {*}[case_arguments paths params_three.tcl budget_tight.tcl]]] status output
record "--judge fails on a tap wire above the study" [expr {$status == 1 \
    && [string match "*tap\\\[0\\\] wire 27.0 fF, above the study's 25.0 fF*" $output] \
    && [string match "*FAIL: 0 of 3 paths over 0.7 ohm, 3 of 6 wires above*" $output]}]

puts "faults"
fails "a missing netlist" "cannot be read" {measured missing $three}
fails "a garbled resistor value" "line 25: garbled line 'Rw11 rf_out__hub1 rf_out__d1a 0.4ohm'" {measured garbled_value $three}
fails "a garbled device line" "line 34: garbled device line" {measured garbled_device $three}
fails "a switch without fingers" "switch 1 has no finger" {measured no_fingers $three}
fails "a bank without units" "bank 1 has no unit" {measured no_units $three}
fails "a finger more than the switch width gives" "switch 1 has 3 fingers, not the expected 2" {measured three_fingers $three}
fails "the filter's 60 fingers against 2 expected" "switch 0 has 2 fingers, not the expected 60" {
    measured paths [dict merge $three {fingers 60}] sixty_fingers
}
fails "an open path is an ngspice error" "singular matrix" {measured open_path $three}
fails "no resistor line on the port node" "the port node rf_out is on no resistor line" {measured no_port $three}
fails "a tap on no capacitor line" "no capacitor line of" {measured no_tap_wire $three}
fails "a report without its sign-off run" "no sign-off report" {
    wiring::run_record [file join $cases paths.spice]
}

# Put a stand-in for ngspice first on the PATH that prints no node table
set stub [file join $scratch stub]
file mkdir $stub
set handle [open [file join $stub ngspice] w]
puts $handle "#!/bin/sh\necho 'Circuit: filter wiring'"
close $handle
file attributes [file join $stub ngspice] -permissions 0755
set path_before $env(PATH)
set env(PATH) "$stub:$env(PATH)"
lassign [check no_figure [case_arguments paths params_three.tcl]] status output
set env(PATH) $path_before
record "a run that prints no voltage fails" [expr {$status == 1 && [string match "*FAIL: ngspice printed no voltage at rf_out*" $output]}]
set env(PATH) [file join $scratch nowhere]
lassign [check no_ngspice [case_arguments paths params_three.tcl]] status output
set env(PATH) $path_before
record "a missing ngspice fails" [expr {$status == 1 && [string match "*FAIL: ngspice is not on the PATH*" $output]}]

exit [expr {[finish] ? 0 : 1}]
