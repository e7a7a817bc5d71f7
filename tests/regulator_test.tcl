# Swing regulator measurement tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases regulator]
set scratch [file join $root build tests regulator]
file mkdir $scratch
foreach part {spec deck model area driver study regulator} {
    source [file join $root sizing $part.tcl]
}
source [file join $root tests lib.tcl]

# Write a table of rows into the scratch folder
proc table_file {name rows} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join [lmap value $row {format %.10e $value}] "  "]
    }
    close $handle
    return $path
}

# Loop table of a gain falling by a decade a decade with a phase that steps
# from phase_low to phase_high between two frequencies
proc loop_rows {dc_db crossings} {
    set rows {}
    foreach {frequency gain phase} $crossings {
        lappend rows [list $frequency $gain $frequency $phase]
    }
    return $rows
}

puts "tables"
fails "a missing table" "no table" {regulator::read_table [file join $cases nothing.txt] 4}
fails "a garbled value" "no number" {regulator::read_table [file join $cases loop_garbled.txt] 4}
fails "a row short of a column" "holds 3 values" {regulator::read_table [file join $cases loop_short_row.txt] 4}
fails "a single row" "too few" {regulator::read_table [file join $cases loop_one_row.txt] 4}

puts "phase margin"
# Gain of 20 dB at 1 kHz falling to -20 dB at 1 MHz, crossing 0 dB at
# 31.6 kHz, halfway on a log scale, with the phase from -80 to -120
# degrees, so -100 at the crossing and a margin of 80 degrees.
set regulating [loop_rows 20 {1e3 20 -10 1e4 10 -80 1e5 -10 -120 1e6 -20 -170}]
set figures [regulator::phase_margin $regulating]
record "the margin at the crossing by hand" [near [dict get $figures phase_margin_deg] 80.0 1e-9]
record "the unity frequency by hand" [near [dict get $figures unity_hz] [expr {sqrt(1e4 * 1e5)}] 1e-6]
record "the low-frequency gain" [near [dict get $figures dc_db] 20.0 1e-12]
set just_under [loop_rows 20 {1e3 20 -10 1e4 10 -134 1e5 -10 -136 1e6 -20 -170}]
record "a margin just under 45 degrees is read as 45 less a degree" \
    [near [dict get [regulator::phase_margin $just_under] phase_margin_deg] 45.0 1e-9]
record "a loop under 0 dB at the first point is in dropout" \
    [expr {[dict get [regulator::phase_margin [loop_rows -3 {1e3 -3 -1 1e4 -10 -30}]] state] eq "dropout"}]
fails "a gain that never falls through 0 dB" "never falls through 0 dB" \
    {regulator::phase_margin [loop_rows 20 {1e3 20 -1 1e4 10 -30 1e5 1 -60}]}
fails "frequencies that do not rise" "do not rise" {regulator::phase_margin [loop_rows 20 {1e3 20 -1 1e4 10 -30 1e4 -1 -60}]}
set early_low [loop_rows 20 {1e3 20 -10 1e4 -1 -150 1e5 1 -100 1e6 -1 -120}]
set early_high [loop_rows 20 {1e3 20 -10 1e4 -1 -110 1e5 1 -100 1e6 -1 -160}]
record "the least margin of two crossings, the lower first" \
    [near [dict get [regulator::phase_margin $early_low] phase_margin_deg] [expr {180 - 10 - 20.0 / 21 * 140}] 1e-9]
record "the least margin of two crossings, the lower second" \
    [near [dict get [regulator::phase_margin $early_high] phase_margin_deg] [expr {180 - 100 - 0.5 * 60}] 1e-9]

puts "settling"
set rows {}
for {set i 0} {$i <= 100} {incr i} {
    set time [expr {$i * 10e-9}]
    lappend rows [list $time [expr {1.5 * (1 - exp(-$time / 100e-9))}]]
}
set final [expr {1.5 * (1 - exp(-1000e-9 / 100e-9))}]
set settled [regulator::settling $rows 1.5 0.01]
record "settling of a first-order rise by hand, 100 ns times ln 100" \
    [expr {$settled >= 450e-9 && $settled < 470e-9 && $settled > 100e-9 * log(100) - 10e-9}]
set step {{0 0} {1e-9 1.4} {2e-9 1.52} {3e-9 1.5} {4e-9 1.5}}
record "a rail just past 1 % counts as not settled" [near [regulator::settling $step 1.5 0.01] 2e-9 1e-15]
record "a rail just inside 1 % counts as settled" \
    [near [regulator::settling {{0 0} {1e-9 1.4} {2e-9 1.514} {3e-9 1.5} {4e-9 1.5}} 1.5 0.01] 1e-9 1e-15]
fails "a rail that ends outside its band" "outside" {regulator::settling {{0 0} {1e-9 1.4} {2e-9 1.2}} 1.5 0.01}
fails "a final level of zero" "cannot be settled" {regulator::settling $step 0 0.01}
fails "a garbled power-up table" "no number" {regulator::read_table [file join $cases power_up_garbled.txt] 2}
fails "times that fall" "times fall" {regulator::settling {{0 0} {2e-9 1.5} {1e-9 1.5} {3e-9 1.5} {4e-9 1.5}} 1.5 0.01}

puts "ripple"
# Eight gates, each rising at k nanoseconds, and a rail that falls by
# drops(k) at gate k's edge and recovers before the next
proc ripple_rows {drops} {
    set rows {}
    for {set i 0} {$i <= 800} {incr i} {
        set time [expr {$i * 10e-12}]
        set rail 1.5
        set gates {}
        for {set k 0} {$k < 8} {incr k} {
            set start [expr {$k * 1e-9 + 0.1e-9}]
            set gate [expr {$time >= $start && $time < $start + 0.5e-9 ? 1.5 : 0.0}]
            lappend gates $gate
            if {$time >= $start + 0.1e-9 && $time < $start + 0.3e-9} {
                set rail [expr {1.5 - [lindex $drops $k]}]
            }
        }
        set row [list $time $time $rail]
        foreach gate $gates { lappend row $time $gate }
        lappend rows [lrange $row 1 end]
    }
    return $rows
}
set drops {0.010 0.012 0.011 0.020 0.013 0.012 0.011 0.010}
set ripple [regulator::ripple [ripple_rows $drops] 0]
record "the largest fall, 20 mV at gate 3" [expr {[near [dict get $ripple ripple_mv] 20.0 1e-6] && [dict get $ripple phase] == 3}]
record "each phase's fall" [near [lindex [dict get $ripple each_mv] 1] 12.0 1e-6]
set ripple [regulator::ripple [ripple_rows [lreverse $drops]] 0]
record "the largest fall in the other order, at gate 4" [expr {[near [dict get $ripple ripple_mv] 20.0 1e-6] && [dict get $ripple phase] == 4}]
fails "a table of the wrong width" "not the rail and eight gates" {regulator::ripple {{0 0 0 1} {1 0 1 1}} 0}
fails "a gate that never rises" "does not rise" {
    regulator::ripple [lmap row [ripple_rows $drops] {lreplace $row 17 17 0.0}] 0
}
fails "no rows after the window opens" "too few rows" {regulator::ripple [ripple_rows $drops] 1}

puts "ratio limits"
record "a ratio inside its limits is no miss" [expr {[study::ratio_miss 1.0 0.8 1.25 "x %s"] eq ""}]
record "a ratio just past the upper limit names itself and the limits" \
    [expr {[study::ratio_miss 1.26 0.8 1.25 "power ratio %s"] eq {{power ratio 1.26 (limit 0.8 to 1.25)}}}]
record "a ratio just under the lower limit is a miss" [expr {[llength [study::ratio_miss 0.79 0.8 1.25 "x %s"]] == 1}]

puts "ripple against the filter"
record "equal ripples agree" [expr {[llength [regulator::ripple_agreement 10.0 10.0]] == 0}]
record "a filter ripple 1.49 times the row's agrees" [expr {[llength [regulator::ripple_agreement 10.0 14.9]] == 0}]
record "a filter ripple 1.51 times the row's is a miss" [expr {[llength [regulator::ripple_agreement 10.0 15.1]] == 1}]
record "a filter ripple 0.66 times the row's is a miss" [expr {[llength [regulator::ripple_agreement 10.0 6.6]] == 1}]
record "a ripple of zero cannot be compared" [expr {[llength [regulator::ripple_agreement 0.0 6.6]] == 1}]

puts "quiescent power against the idle regulator"
record "equal powers agree" [expr {[llength [regulator::quiescent_agreement 0.065 0.065]] == 0}]
record "an idle power 1.26 times the quiescent one is a miss" [expr {[llength [regulator::quiescent_agreement 0.100 0.126]] == 1}]
record "an idle power 0.79 times the quiescent one is a miss" [expr {[llength [regulator::quiescent_agreement 0.100 0.079]] == 1}]
record "an idle power 1.24 times the quiescent one agrees" [expr {[llength [regulator::quiescent_agreement 0.100 0.124]] == 0}]
record "a missing power cannot be compared" [expr {[llength [regulator::quiescent_agreement 0.0 0.079]] == 1}]

puts "hand calculation"
# Two poles and a zero by hand: r_node 1 Mohm, gate 1 pF plus cgd and the
# Miller capacitor, 0.1 pF together, times (1 + 10 mS times 1 kohm) is
# 2.1 pF, 75.8 kHz; the second is gm cc / (c_gate c_out + cc (c_gate +
# c_out)) with c_out 10 pF
set op {gm 0.01 gds_pass 0.0 cgs 1e-12 cgd 0.4e-13 c_miller 0.6e-13 c_rail 1e-11 g_node 1e-6 c_node 0.0 load_ohm 1000}
set hand [regulator::hand_margin $op 20.0]
set pi [expr {acos(-1)}]
record "the first pole by hand" [near [dict get $hand first_hz] [expr {1 / (2 * $pi * 1e6 * 2.1e-12)}] 1e-3]
record "the second pole by hand" [near [dict get $hand second_hz] [expr {0.01 * 1e-13 / (2 * $pi * (1e-23 + 1e-13 * 1.1e-11))}] 1e-3]
record "the zero by hand" [near [dict get $hand zero_hz] [expr {0.01 / (2 * $pi * 1e-13)}] 1e-3]
record "unity near the gain times the first pole" \
    [expr {abs([dict get $hand unity_hz] / (10 * [dict get $hand first_hz]) - 1) < 0.02}]
fails "a missing operating-point value" "needs gm" {regulator::hand_margin [dict remove $op gm] 20.0}
set measured {unity_hz 1e6 phase_margin_deg 80.0}
record "agreement within the limits" \
    [expr {[llength [regulator::hand_agreement [dict merge $measured {hand {unity_hz 1.24e6 phase_margin_deg 99.9}}]]] == 0}]
record "a unity ratio just past 1.25 is a miss" \
    [expr {[llength [regulator::hand_agreement [dict merge $measured {hand {unity_hz 1.26e6 phase_margin_deg 80.0}}]]] == 1}]
record "a unity ratio just under 0.8 is a miss" \
    [expr {[llength [regulator::hand_agreement [dict merge $measured {hand {unity_hz 0.79e6 phase_margin_deg 80.0}}]]] == 1}]
record "a margin 20.1 degrees off is a miss" \
    [expr {[llength [regulator::hand_agreement [dict merge $measured {hand {unity_hz 1e6 phase_margin_deg 59.9}}]]] == 1}]
record "a loop in dropout at fast has no hand calculation" [expr {[llength [regulator::hand_agreement $measured]] == 1}]

puts "mismatch extremes"
set extremes [regulator::extremes {{1 1.46} {2 1.41} {3 1.52}}]
record "least and greatest with their seeds, least in the middle" \
    [expr {[dict get $extremes least_seed] == 2 && [dict get $extremes greatest_seed] == 3}]
set extremes [regulator::extremes {{1 1.52} {2 1.46} {3 1.41}}]
record "least and greatest with their seeds, in the other order" \
    [expr {[dict get $extremes least_seed] == 3 && [dict get $extremes greatest_seed] == 1}]
fails "no samples" "no samples" {regulator::extremes {}}
fails "a garbled sample" "no number" {regulator::extremes {{1 1.46} {2 volts}}}

puts "sizes"
set sizes [regulator::netlist_sizes [file join $root netlist swing_regulator.spice]]
record "the committed schematic's sizes read" \
    [expr {[string is double -strict [dict get $sizes reference_um]] && [dict get $sizes pass_fingers] >= 1}]
fails "a schematic without the pass pfet" "gives no m for XPASS" \
    {regulator::netlist_sizes [file join $cases swing_regulator_no_pass.spice]}
fails "a missing schematic" "cannot be read" {regulator::netlist_sizes [file join $cases nothing.spice]}

puts "the regulator's table in doc/sizing.md"
source [file join $root sizing report.tcl]
set figures [dict create state dropout rail_v 1.79 dc_db -19.2 quiescent_ma 0.029 settling_ns 190]
set regulator [dict create tt $figures fast [dict merge $figures [dict create state regulating rail_v 1.545 dc_db 31.6 \
    unity_hz 0.64e6 phase_margin_deg 76.8 settling_ns 1249]]]
set spread [dict create fast {least 1.401 least_seed 20 greatest 1.725 greatest_seed 6} \
    slow {least 1.594 least_seed 4 greatest 1.595 greatest_seed 6}]
set old_table "| corner | rail (V) | state |\n|---|---|---|\n| tt | 1.790 | dropout |"
set text "## Swing regulator\n\nBefore.\n$old_table\n\nOver 2 samples the rail was old.\n\nAfter.\n"
set replaced [report::replace_regulator $text $regulator $spread]
record "the new table takes the old one's place" [string match "*| fast | 1.545 | regulating | 31.6 | 0.64 | 76.8 | 29.0 | 1249 |*" $replaced]
record "the new spread takes the old one's place" [expr {[string first "1.401 V (seed 20)" $replaced] > 0 && [string first "was old" $replaced] < 0}]
record "the text around them stays" [expr {[string match "## Swing regulator\n\nBefore.\n| corner*" $replaced] && [string match "*\n\nAfter.\n" $replaced]}]
fails "a text without the table" "holds no table" {report::replace_regulator "## Swing regulator\n\nNo table.\n" $regulator $spread}
fails "a table without its spread" "not followed by its spread" \
    {report::replace_regulator "Before.\n$old_table\n\nAfter.\n" $regulator $spread}

exit [expr {[finish] ? 0 : 1}]
