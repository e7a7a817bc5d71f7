# Swing regulator start-up check tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases startup]
set scratch [file join $root build tests startup]
file delete -force $scratch
file mkdir $scratch
source [file join $root checks regulator_startup.tcl]
source [file join $root tests lib.tcl]
set spec [spec::read [file join $root signoff festoon.limits.toml]]

# One crossing of a corner, ramp and load
proc crossing {process passives vdd temp ramp load_ohm} {
    set crossing [dict create process $process res $passives cap $passives vdd $vdd temp $temp ramp $ramp load_ohm $load_ohm]
    return [dict merge $crossing [dict create name [startup::name $crossing]]]
}

# A result of a crossing with its error
proc result {name error_pct} {
    return [dict create name $name rail_v 1.0 running_v 1.0 rail_error_pct $error_pct]
}

puts "crossings"
set short [startup::crossings $spec short]
record "the short form holds 23 crossings" [expr {[llength $short] == 23}]
foreach name {tt_nom_1.6V_-40C_1us_1500ohm ss_high_1.8V_-40C_1us_1500ohm ff_low_1.6V_25C_1us_1500ohm
        ff_high_1.6V_-40C_1us_1500ohm ss_high_1.6V_100C_1us_1500ohm ff_low_1.95V_-40C_1us_1500ohm} {
    record "the short form holds $name" [expr {$name in [lmap item $short {dict get $item name}]}]
}
set long [startup::crossings $spec long]
record "the long form holds 270 crossings" [expr {[llength $long] == 270}]
foreach name {ss_low_1.95V_100C_20ns_open tt_nom_1.6V_-40C_200us_1500ohm} {
    record "the long form holds $name" [expr {$name in [lmap item $long {dict get $item name}]}]
}
fails "a form that does not exist" "no form medium" {startup::crossings $spec medium}
set narrow [dict create corners [dict create a {name a process tt vdd 1.8 temp 25 res nom cap nom} \
    b {name b process ss vdd 1.6 temp 25 res high cap high}]]
fails "corners with two supplies give no typical level" "give 2 levels of vdd" {startup::crossings $narrow short}

puts "judging"
set low [result a 0.999]
set high [result b 1.001]
foreach {order results} [list "low first" [list $low $high] "high first" [list $high $low]] {
    set verdict [startup::judge $results]
    record "just past 1 % fails, $order" [expr {[dict get $verdict failed] eq {b}}]
    record "the worst is the greater error, $order" [expr {[dict get $verdict worst name] eq "b"}]
}
set verdict [startup::judge [list $low [dict create name c failed "no figure"]]]
record "a crossing without a figure fails" [expr {[dict get $verdict failed] eq {c}}]
record "just under 1 % passes" [expr {[dict get [startup::judge [list $low]] failed] eq {}}]
fails "no results" "no results to judge" {startup::judge {}}

puts "runs on stand-ins"
set point [list [crossing tt nom 1.6 25 1e-6 1e9]]
set peak [lindex [startup::run [file join $cases peak.spice] $point [file join $scratch peak] 1] 0]
record "the ramped copy ends at vdd, 1.6 V by hand" [near [dict get $peak rail_v] 1.6 1e-4]
record "the running copy holds its 1.95 V peak by hand" [near [dict get $peak running_v] 1.95 1e-3]
record "the error is 100 (1.95 - 1.6) / 1.95 = 17.95 % by hand" [near [dict get $peak rail_error_pct] 17.949 0.05]
set stuck [lindex [startup::run [file join $cases stuck.spice] $point [file join $scratch stuck] 1] 0]
record "a running copy whose start-up stays on gives no figure" [dict exists $stuck failed]
fails "a netlist without the start-up node stops the check" "startup.sp at tt_nom_1.6V_25C_1us_open failed" \
    {startup::run [file join $cases no_start.spice] $point [file join $scratch no_start] 1}
fails "a missing netlist" "cannot be read" {startup::run [file join $cases none.spice] $point [file join $scratch none] 1}
fails "a command line without a netlist" "usage:" {startup::main {--long}}
fails "a worker count that is no number" "whole number" {startup::main {--workers two netlist.spice}}
fails "an option without its value" "--run needs a value" {startup::main {netlist.spice --run}}
set status [startup::main [list --run [file join $scratch main] --workers 2 [file join $cases stuck.spice]]]
record "the command line's run folder holds the runs" [file isdirectory [file join $scratch main tt_nom_1.6V_-40C_1us_1500ohm]]
record "a stand-in whose start-up stays on fails the command" [expr {$status == 1}]

puts "the schematic at the short form's crossings"
set results [startup::run [file join $root netlist swing_regulator.spice] $short [file join $scratch schematic] 2]
set verdict [startup::judge $results]
foreach result $results {
    puts "        [startup::line $result]"
}
record "the schematic's rail reaches its running level at every crossing of the short form" \
    [expr {[dict get $verdict failed] eq {}}]

puts "the schematic with the start-up that ties pb to nb"
set copy [file join $scratch tie]
file mkdir [file join $copy netlist]
file copy [file join $root netlist swing_regulator.spice] [file join $copy netlist]
if {[catch {exec patch -s -p1 -d $copy < [file join $root tests faults startup_tie.patch]} message]} {
    puts "        patch: $message"
    record "the deliberate test bug applies" 0
} else {
    set points [list [crossing ss high 1.6 -40 1e-6 1500] [crossing tt nom 1.6 25 1e-6 1500]]
    set results [startup::run [file join $copy netlist swing_regulator.spice] $points [file join $scratch tie runs] 2]
    foreach result $results {
        puts "        [startup::line $result]"
    }
    record "the tied start-up fails at ss, 1.6 V, -40 C and at tt, 1.6 V, 25 C" \
        [expr {[llength [dict get [startup::judge $results] failed]] == 2}]
}

exit [expr {[finish] ? 0 : 1}]
