# Filter wiring on the extracted filter

# Runs after signoff, whose pex check writes the netlist that it reads.
set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests filter_wiring_netlist]
file delete -force $scratch
file mkdir $scratch
source [file join $root checks filter_wiring.tcl]
source [file join $root tests lib.tcl]
source [file join $root tests filter_wiring_lib.tcl]
set filter_netlist [file join $root build signoff festoon netlists npath_filter.spice]


puts "filter"
if {![file readable $filter_netlist]} {
    puts "        $filter_netlist is missing; run signoff run signoff/festoon.toml --only drawn first"
}
set report [file join $scratch wiring.md]
lassign [check filter [list --report $report $filter_netlist]] status output
record "the filter's netlist runs through" [expr {$status == 0 && [regexp -all {path [0-7]: 60 fingers, 13 units} $output] == 8}]
set tool ""
regexp {path 0: 60 fingers, 13 units, wiring ([0-9.]+) ohm} $output -> tool
set hand [dict get [wiring::hand_path0] total]
puts "        path 0: hand [format %.3f $hand] ohm, check [expr {$tool eq "" ? "none" : "$tool ohm"}]"
record "the hand calculation of path 0 agrees within a factor of $wiring::hand_factor" \
    [expr {$tool ne "" && [wiring::agrees $hand $tool $wiring::hand_factor]}]
record "a hand figure half the check's fails the comparison" [expr {![wiring::agrees 1.55 3.1 $wiring::hand_factor]}]
record "a hand figure twice the check's fails the comparison" [expr {![wiring::agrees 6.2 3.1 $wiring::hand_factor]}]
set text ""
if {[file readable $report]} {
    set handle [open $report]
    set text [read $handle]
    close $handle
}
record "the report says which tool writes it and from which run" \
    [expr {[string match "# Filter wiring\n\nThis file is written by checks/filter_wiring.tcl*" $text] \
    && [string match "*build/signoff/festoon/report.json records*" $text]}]
set sections [lmap line [split $text "\n"] {expr {[string match "## *" $line] ? $line : [continue]}}]
record "the report has its sections" [expr {$sections eq {{## Design} {## Paths} {## Tap and gate wires} {## Hand calculation of path 0}}}]

exit [expr {[finish] ? 0 : 1}]
