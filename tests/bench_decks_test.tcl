# Bench deck tests

# Runs the filter, centre and clock decks with small stand-ins for the blocks
# and the bench taps, and checks their printed figures against hand values.

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests bench_decks]
file delete -force $scratch
file mkdir $scratch
source [file join $root tests lib.tcl]
source [file join $root benches filter_post.tcl]
source [file join $root benches clock_post.tcl]

# Text of a file
proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Stand-in taps, which the stand-in blocks leave unused
set stand_in_taps {
.subckt bench_taps tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vdd vss
Rtap0 tap0 vss 1k
Rtap1 tap1 vss 1k
Rtap2 tap2 vss 1k
Rtap3 tap3 vss 1k
Rtap4 tap4 vss 1k
Rtap5 tap5 vss 1k
Rtap6 tap6 vss 1k
Rtap7 tap7 vss 1k
.ends bench_taps
}

# Banks of a stand-in filter on 1 kohm
set stand_in_banks {
Rbank0 bb0 vss 1k
Rbank1 bb1 vss 1k
Rbank2 bb2 vss 1k
Rbank3 bb3 vss 1k
Rbank4 bb4 vss 1k
Rbank5 bb5 vss 1k
Rbank6 bb6 vss 1k
Rbank7 bb7 vss 1k
Rdrive vdd_drv vss 1k
}

set filter_ports "rf_in rf_out tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 vdd_drv vss"

# Run a deck through exec in its folder
proc ngspice_in {folder} {
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp > run.log 2>@1} problem]
    cd $here
    if {$status} {
        error "ngspice failed in $folder: $problem"
    }
}

# Run a bench deck with a stand-in block in its own folder; return the folder
proc deck_folder {name deck block flo form {form_path ""}} {
    global root scratch stand_in_taps
    set folder [file join $scratch $name]
    file mkdir $folder
    set text [slurp [file join $root benches $deck]]
    set include {.include $ROOT/benches/bench_taps.sp}
    if {[string first $include $text] < 0} {
        error "$deck does not include the bench taps"
    }
    set text [string map [list $include $stand_in_taps {$ROOT} $root] $text]
    set lines [split $text "\n"]
    if {$form_path eq ""} {
        set form_path [file join $root benches form_$form.sp]
    }
    set header [list [lindex $lines 0] ".param vdd=1.8" ".param flo=$flo" ".include $form_path" $block]
    set handle [open [file join $folder run.sp] w]
    puts $handle [join [concat $header [lrange $lines 1 end]] "\n"]
    close $handle
    ngspice_in $folder
    return $folder
}

# Values printed under a name
proc figure {figures name} {
    set values {}
    foreach {key value} $figures {
        if {$key eq $name} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "no figure $name"
    }
    return $values
}

# Complex helpers for the hand values
proc complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

puts "divider in place of the filter"
# 50 ohm from rf_in to rf_out and the 50 ohm load: Zin = 100 ohm, so s11 is
# 20 log10(50 / 150) = -9.542 dB, and 2 V(rf_out) / Vs = 2 / 3, an il of 3.522 dB.
set divider ".subckt npath_filter $filter_ports\nRseries rf_in rf_out 50\n$stand_in_banks.ends npath_filter"
foreach flo {100e6 200e6} {
    set figures [filter::figures [deck_folder divider_$flo filter.sp $divider $flo short]]
    record "divider at $flo: il_db is 3.522" [near [figure $figures il_db] 3.5218 0.002]
    record "divider at $flo: s11_db is -9.542" [near [figure $figures s11_db] -9.5424 0.002]
    record "divider at $flo: 1 kohm on vdd_drv draws 3.24 mW" [near [figure $figures power_mw] 3.24 1e-4]
    if {$flo == 200e6} {
        record "divider at $flo: a flat response attenuates nothing" [near [figure $figures atten_db] 0.0 0.002]
    }
}
# The long form's band tones would leak into a 100 MHz window that is not a whole
# number of their periods, so they must stay out of the 100 MHz runs.
set figures [filter::figures [deck_folder divider_long_100e6 filter.sp $divider 100e6 long]]
record "divider at 100e6 in the long form: il_db is 3.522" [near [figure $figures il_db] 3.5218 0.002]
record "divider at 100e6 in the long form: the second harmonic's run attenuates nothing" [near [figure $figures atten_db] 0.0 0.002]
# A flat response has no band edge among the long form's tones, so bw_mhz is
# left out while the other figures still count.
set figures [filter::figures [deck_folder divider_long_200e6 filter.sp $divider 200e6 long]]
record "divider at 200e6 in the long form: il_db is 3.522" [near [figure $figures il_db] 3.5218 0.002]
fails "divider at 200e6 in the long form: no bw_mhz is printed" "no figure bw_mhz" {figure $figures bw_mhz}
set figures [filter::figures [deck_folder divider_centre centre.sp $divider 200e6 short]]
record "divider in the centre bench: gain_db is -3.522" [near [figure $figures gain_db] -3.5218 0.002]

puts "tank in place of the filter"
# 25 ohm in series and a parallel tank at 200 MHz on rf_out. The tank sees
# (50 + 25) || 50 = 30 ohm, so C = 1 / (2 pi 30 ohm 25 MHz) = 212.21 pF gives a
# band 25 MHz wide, and L = 2.9842 nH tunes it to 200 MHz.
set capacitance 212.2066e-12
set inductance 2.98416e-9
set tank ".subckt npath_filter $filter_ports\nRseries rf_in rf_out 25\nLtank rf_out vss $inductance\nCtank rf_out vss $capacitance\n$stand_in_banks.ends npath_filter"
# The tank settles with a time constant of 2 x 30 ohm x C = 12.7 ns, so its
# run settles for 60 periods before the long form's window.
set folder [deck_folder tank filter.sp $tank 200e6 long [file join $root tests cases bench form_settled.sp]]
set figures [filter::figures $folder]

# hand values from the tank's admittance
set pi [expr {acos(-1)}]
proc tank_gain {frequency} {
    global pi capacitance inductance
    set omega [expr {2 * $pi * $frequency}]
    set load [complex_divide {1 0} [list [expr {1.0 / 50}] [expr {$omega * $capacitance - 1.0 / ($omega * $inductance)}]]]
    lassign $load real imaginary
    set ratio [complex_divide $load [list [expr {$real + 75.0}] $imaginary]]
    return [expr {20 * log10(2 * hypot([lindex $ratio 0], [lindex $ratio 1]))}]
}
record "tank: il_db is 1.938 at resonance" [near [figure $figures il_db] [expr {-[tank_gain 200e6]}] 0.02]
record "tank: s11_db is -13.98 at resonance" [near [figure $figures s11_db] -13.979 0.05]
set hand [expr {[tank_gain 200e6] - [tank_gain 300e6]}]
record "tank: atten_db is [format %.2f $hand] by hand" [near [figure $figures atten_db] $hand 0.05]
record "tank: bw_mhz is 25 within 0.5" [near [figure $figures bw_mhz] 25.0 0.5]

puts "pulse sources in place of the switch row"
# Gate k rises at k T / 8 and falls 100 ps before gate k + 1 rises, less 30 ps
# for gate 3, all with 50 ps edges, so the least gap at 0.9 V is 70 ps and at
# 0.4 V 70 - 2 (0.5 / 1.8) 50 = 42.2 ps. A 1 kohm load on vdd_drv draws 3.24 mW.
set gates ""
for {set gate 0} {$gate < 8} {incr gate} {
    set gap [expr {$gate == 3 ? 70e-12 : 100e-12}]
    append gates "Vgate$gate gate$gate vss pulse(0 1.8 \{$gate * period / 8 - 25p\} 50p 50p \{period / 8 - 50p - $gap\} \{period\})\n"
}
set row ".subckt switch_row tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate7\n+ d0 d1 d2 d3 d4 d5 d6 d7 s0 s1 s2 s3 s4 s5 s6 s7 vdd_drv vss\n.param period = \{1 / flo\}\n${gates}Rdrive vdd_drv vss 1k\n.ends switch_row"
set figures [clock::figures [deck_folder pulses clock.sp $row 200e6 short]]
record "pulses: power_mw is 3.24" [near [figure $figures power_mw] 3.24 1e-4]
record "pulses: gap_ps is 70" [near [figure $figures gap_ps] 70.0 0.5]
record "pulses: gap_threshold_ps is 42.2" [near [figure $figures gap_threshold_ps] 42.22 0.5]
set duties [figure $figures duty_pct]
record "pulses: eight duties are printed" [expr {[llength $duties] == 8}]
# high time at 0.9 V is T / 8 - gap, 525 ps, or 555 ps for gate 3, of 5 ns
record "pulses: duty of gate 0 is 10.5 %" [near [lindex $duties 0] 10.5 0.05]
record "pulses: duty of gate 3 is 11.1 %" [near [lindex $duties 3] 11.1 0.05]

puts "gates that never reach half supply"
# The same pulses at 0.8 V reach 0.4 V but never 0.9 V: gap_ps is left out and
# the duty at 0.9 V is 0, while the power and the 0.4 V gap still count.
set low [string map {"pulse(0 1.8 " "pulse(0 0.8 "} $row]
set figures [clock::figures [deck_folder low_pulses clock.sp $low 200e6 short]]
record "low pulses: power_mw is still 3.24" [near [figure $figures power_mw] 3.24 1e-4]
record "low pulses: the duty at 0.9 V is 0" [near [lindex [figure $figures duty_pct] 0] 0.0 1e-9]
fails "low pulses: no gap_ps is printed" "no figure gap_ps" {figure $figures gap_ps}
record "low pulses: the gap at 0.4 V is printed" [expr {![catch {figure $figures gap_threshold_ps}]}]

puts "broken runs"
set broken [file join $scratch broken]
file mkdir $broken

# Write a plan into the broken run's folder
proc plan {name text} {
    global broken
    set handle [open [file join $broken $name] w]
    puts $handle $text
    close $handle
}

fails "a run without its plan" "cannot be read" {filter::figures $broken}
plan filter_plan.txt "flo 2e8\nvdd 1.8\npoint_budget 2000\nwindow 25e-9 35e-9\npoints_together 900\ntones_together 0"
fails "a run without its data" "cannot be read" {filter::figures $broken}
file copy -force [file join $scratch divider_200e6 filter_together.txt] [file join $broken filter_together.txt]
record "the divider's run read again gives its figures" [near [figure [filter::figures $broken] il_db] 3.5218 0.002]
plan filter_plan.txt "flo 2e8\nvdd 1.8\npoint_budget 2000\nwindow 25e-9 35e-9\npoints_together 2001\ntones_together 0"
fails "a run one time point over its budget" "over its budget of 2000" {filter::figures $broken}
plan filter_plan.txt "flo 2e8\nvdd 1.8\npoint_budget 2000\nwindow 25e-9 35e-9\npoints_together 2000\ntones_together 0"
record "a run on its budget" [expr {![catch {filter::figures $broken}]}]
plan filter_plan.txt "flo 2e8\nvdd 1.8\npoint_budget 2000\nwindow 25e-9\npoints_together 900\ntones_together 0"
fails "a filter plan with half a window" "two times" {filter::figures $broken}
plan filter_plan.txt "flo 2e8\nvdd 1.8\npoint_budget 2000\nwindow 25e-9 35e-9\npoints_together 900\ntones_together 1e8"
fails "a plan without the tone at f_LO" "no run carries the tone at f_LO" {filter::figures $broken}
plan filter_plan.txt "flo 2e8\nvdd 1.8\npoint_budget 2000\nwindow 25e-9 35e-9\ntones_together 0"
fails "a plan without the run's count of time points" "has no points_together" {filter::figures $broken}

plan clock_plan.txt "flo 2e8\nvdd 1.8\npoint_budget 800\npoints 300\nwindow 5e-9"
fails "a clock plan with half a window" "two times" {clock::figures $broken}
plan clock_plan.txt "flo 2e8\nvdd 1.8\npoint_budget 800\npoints 300\nwindow 5e-9 10e-9"
fails "a clock run without its data" "cannot be read" {clock::figures $broken}
file copy -force [file join $scratch pulses clock.txt] [file join $broken clock.txt]
plan clock_plan.txt "flo 2e8\nvdd 1.8\npoint_budget 800\npoints 801\nwindow 5e-9 10e-9"
fails "a clock run one time point over its budget" "over its budget of 800" {clock::figures $broken}
plan clock_plan.txt "flo 2e8\nvdd 1.8\npoint_budget 800\npoints 300\nwindow 5e-9 15e-9"
fails "a clock window past the run" "do not cover the window" {clock::figures $broken}

exit [expr {[finish] ? 0 : 1}]
