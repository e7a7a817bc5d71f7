# Bench measurement tests

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests bench_measure]
file delete -force $scratch
file mkdir $scratch
source [file join $root benches measure.tcl]
source [file join $root tests lib.tcl]

set pi [expr {acos(-1)}]

# Samples of a sum of sines, each a list of amplitude, frequency and phase
proc sines {start stop count tones} {
    global pi
    set times {}
    set values {}
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$start + ($stop - $start) * $index / double($count)}]
        set value 0.0
        foreach tone $tones {
            lassign $tone amplitude frequency phase
            set value [expr {$value + $amplitude * sin(2 * $pi * $frequency * $time + $phase)}]
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

# A trapezoid pulse train of one phase: rise time, fall time, edge and period
proc pulses {times rise fall edge period {high 1.8}} {
    set values {}
    foreach time $times {
        set local [expr {fmod($time - $rise + 10 * $period, $period)}]
        set width [expr {fmod($fall - $rise + 10 * $period, $period)}]
        if {$local < $edge} {
            set value [expr {$high * $local / $edge}]
        } elseif {$local < $width} {
            set value $high
        } elseif {$local < $width + $edge} {
            set value [expr {$high * (1.0 - ($local - $width) / $edge)}]
        } else {
            set value 0.0
        }
        lappend values $value
    }
    return $values
}

# Write a file and return its path
proc write_case {name text} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

puts "tables"
set table [measure::read_table [write_case good.txt " time v(a) \n 0 1\n 1e-9 2\n 2e-9 3\n"]]
record "a table gives its columns" [expr {[measure::column $table v(a)] eq {1 2 3}}]
fails "a missing table" "cannot be read" {measure::read_table [file join $scratch none.txt]}
fails "a table without a time column" "does not begin with a time column" {
    measure::read_table [write_case notime.txt "v(a) v(b)\n1 2\n3 4\n5 6\n"]
}
fails "a table with nan for a number" "not a number" {
    measure::read_table [write_case nan.txt "time v(a)\n0 1\n1e-9 nan\n2e-9 3\n"]
}
fails "a table with a word for a number" "not a number" {
    measure::read_table [write_case word.txt "time v(a)\n0 1\n1e-9 one\n2e-9 3\n"]
}
fails "a table with a short row" "has 1 fields" {
    measure::read_table [write_case short.txt "time v(a)\n0 1\n1e-9\n2e-9 3\n"]
}
fails "a table that goes back in time" "goes back in time" {
    measure::read_table [write_case back.txt "time v(a)\n0 1\n2e-9 2\n1e-9 3\n"]
}
fails "a table of one row" "fewer than two rows" {
    measure::read_table [write_case one.txt "time v(a)\n0 1\n"]
}
fails "a column that is not there" "has no column v(b)" {measure::column $table v(b)}

puts "plans"
set plan [measure::read_plan [write_case plan.txt "flo 2e8\ntones_together 0 1e8\n"]]
record "a plan gives its values" [expr {[measure::plan_value $plan tones_together] eq {0 1e8}}]
fails "a missing plan" "cannot be read" {measure::read_plan [file join $scratch none_plan.txt]}
fails "a plan line without a value" "has a name and no value" {measure::read_plan [write_case bare.txt "flo\n"]}
fails "a plan value that is not a number" "not a number" {measure::read_plan [write_case garbled.txt "flo 2e8x\n"]}
fails "a plan without flo" "has no flo" {measure::plan_value [dict create] flo}

puts "windows"
lassign [measure::window {0 1 2 3} {{0 10 20 30} {5 5 5 5}} 0.5 2.5] cut columns
record "a window adds its ends by interpolation" [expr {$cut eq {0.5 1 2 2.5} && [lindex $columns 0] eq {5.0 10 20 25.0}}]
record "a window on samples keeps them once" [expr {[lindex [measure::window {0 1 2 3} {{0 10 20 30}} 1 2] 0] eq {1 2}}]
fails "a window past the samples" "do not cover the window" {measure::window {0 1 2} {{0 1 2}} 0.5 2.5}
fails "a window that ends before it starts" "ends before it starts" {measure::window {0 1 2} {{0 1 2}} 1.5 0.5}

puts "phasors"
lassign [sines 0 10e-9 2000 {{0.05 200e6 0}}] times values
set phasor [measure::phasor $times $values 200e6]
record "a sine of 50 mV reads 50 mV" [near [measure::magnitude $phasor] 0.05 1e-6]
record "a sine lags the cosine by a quarter turn" [expr {abs([lindex $phasor 0]) < 1e-6 && [near [lindex $phasor 1] -0.05 1e-6]}]
lassign [sines 1.5e-9 11.5e-9 2000 {{0.05 200e6 0}}] times values
set phasor [measure::phasor $times $values 200e6]
record "a window that starts late keeps the phase at time zero" [expr {abs([lindex $phasor 0]) < 1e-6 && [near [lindex $phasor 1] -0.05 1e-6]}]
lassign [sines 0 10e-9 2000 {{0.05 200e6 0} {0.01 300e6 1.0} {0.02 400e6 0.3}}] times values
record "tones of 200 and 300 MHz part over 10 ns" [expr {[near [measure::magnitude [measure::phasor $times $values 200e6]] 0.05 1e-6] \
    && [near [measure::magnitude [measure::phasor $times $values 300e6]] 0.01 1e-6]}]
lassign [sines 0 7.5e-9 2000 {{0.05 200e6 0}}] times values
fails "a span of 1.5 periods" "not a whole number" {measure::phasor $times $values 200e6}
lassign [sines 0 [expr {2.0011 / 200e6}] 2000 {{0.05 200e6 0}}] times values
fails "a span just past the tolerance of whole periods" "not a whole number" {measure::phasor $times $values 200e6}
lassign [sines 0 [expr {2.0009 / 200e6}] 2000 {{0.05 200e6 0}}] times values
record "a span just inside the tolerance of whole periods" [expr {![catch {measure::phasor $times $values 200e6}]}]
fails "times and values of two lengths" "differ in length" {measure::phasor {0 1 2} {0 1} 1}

puts "figures at f_LO"
record "a divider to a quarter of the EMF loses 6.02 dB" [near [measure::insertion_loss_db {0.25 0} {1 0}] 6.0206 1e-4]
record "the centre gain is the loss with its sign turned" [near [measure::gain_db {0.25 0} {1 0}] -6.0206 1e-4]
record "100 ohm reflects at -9.54 dB" [near [measure::reflection_db {1.0 0} {0.01 0}] -9.5424 1e-4]
record "25 ohm reflects at -9.54 dB" [near [measure::reflection_db {0.25 0} {0.01 0}] -9.5424 1e-4]
record "50 ohm behind a quarter turn reflects fully" [near [measure::reflection_db {0 0.5} {0.01 0}] 0.0 1e-9]
fails "a zero current" "zero phasor" {measure::reflection_db {1 0} {0 0}}
record "a tone at a quarter of the centre is 12.04 dB down" [near [measure::attenuation_db {1 0} {0.25 0}] 12.0412 1e-4]
record "the centre at a quarter of the tone is -12.04 dB" [near [measure::attenuation_db {0.25 0} {1 0}] -12.0412 1e-4]
fails "a tone with no output" "no amplitude" {measure::attenuation_db {1 0} {0 0}}

puts "band"
# single pole of 12.5 MHz either side
proc pole {offset {centre 0.0} {width 12.5}} {
    expr {-10.0 * log10(1.0 + pow(($offset - $centre) / $width, 2))}
}
set offsets {0 10 -20 30 -40}
set gains {}
foreach offset $offsets { lappend gains [pole $offset] }
# 3.0 dB down a single pole lies at 12.5 sqrt(10^0.3 - 1) = 12.470 MHz
set hand [expr {25.0 * sqrt(pow(10.0, 0.3) - 1.0)}]
record "a single pole of 12.5 MHz is 24.94 MHz wide at 3.0 dB" [near [measure::bandwidth $offsets $gains] $hand 1e-9]
set gains {}
foreach offset $offsets { lappend gains [pole $offset 3.0] }
# The greatest tone stands for the peak, so a peak between tones reads wide
miss "a pole 3 MHz off centre is within 1 MHz of its width" [near [measure::bandwidth $offsets $gains] $hand 1.0]
set width [measure::bandwidth {-10 0 10 20 -20} {-5.0 -0.5 0.0 -5.0 -9.0}]
set mirrored [measure::bandwidth {10 0 -10 -20 20} {-5.0 -0.5 0.0 -5.0 -9.0}]
record "a peak at +10 and at -10 give one width" [near $width $mirrored 1e-9]
# By hand the edges lie at 10 + 6.78 and 10 - 15.11 MHz from the peak at +10
record "the peak tone is taken, not the centre" [near $width 21.8974 1e-3]
record "a tone 3.0 dB down is the edge itself" [near [measure::bandwidth {-10 0 10} {-3.0 0.0 -3.0}] 20.0 1e-9]
fails "a tone 2.99 dB down leaves the edge beyond it" "lies beyond the farthest tone" {
    measure::bandwidth {-10 0 10} {-2.99 0.0 -3.0}
}
fails "two tones" "fewer than three tones" {measure::bandwidth {0 10} {0 -3}}
fails "a band without a lower tone" "lower band edge" {measure::bandwidth {0 10 20} {0 -1 -6}}

puts "gates"
set period 5e-9
set times {}
for {set index 0} {$index <= 5000} {incr index} { lappend times [expr {$index * 2 * $period / 5000.0}] }
# Eight phases whose gaps at half of 1.8 V are given, over two periods
proc phase_set {times gaps period {edge 100e-12}} {
    set phases {}
    for {set phase 0} {$phase < 8} {incr phase} {
        set rise [expr {$phase * $period / 8.0}]
        set fall [expr {$rise + $period / 8.0 - [lindex $gaps $phase]}]
        lappend phases [list $times [pulses $times [expr {$rise - $edge / 2}] [expr {$fall - $edge / 2}] $edge $period]]
    }
    return $phases
}
set phases [phase_set $times {30e-12 10e-12 30e-12 30e-12 30e-12 30e-12 30e-12 30e-12} $period]
record "gaps of 30 and then 10 ps give 10 ps" [near [expr {[measure::least_gap $phases 0.9 $period] * 1e12}] 10.0 0.01]
set reversed [phase_set $times {10e-12 30e-12 30e-12 30e-12 30e-12 30e-12 30e-12 30e-12} $period]
record "gaps of 10 and then 30 ps give 10 ps" [near [expr {[measure::least_gap $reversed 0.9 $period] * 1e12}] 10.0 0.01]
set wrapped [phase_set $times {30e-12 30e-12 30e-12 30e-12 30e-12 30e-12 30e-12 10e-12} $period]
record "the gap from phase 7 to phase 0 counts" [near [expr {[measure::least_gap $wrapped 0.9 $period] * 1e12}] 10.0 0.01]
set overlapping [phase_set $times {30e-12 30e-12 -20e-12 30e-12 30e-12 30e-12 30e-12 30e-12} $period]
record "an overlap of 20 ps is a gap of -20 ps" [near [expr {[measure::least_gap $overlapping 0.9 $period] * 1e12}] -20.0 0.01]
# At 0.4 V each 100 ps edge of 1.8 V moves out by 27.8 ps, so the gap shrinks by 55.6 ps
record "a gap of 10 ps at half supply is -45.56 ps at 0.4 V" [near [expr {[measure::least_gap $phases 0.4 $period] * 1e12}] -45.556 0.01]
fails "a phase that never reaches the level" "never crosses" {measure::least_gap $phases 1.9 $period}
fails "one phase" "fewer than two phases" {measure::least_gap [lrange $phases 0 0] 0.9 $period}
set high [pulses $times 0.0 0.625e-9 100e-12 $period]
record "a pulse of an eighth of the period has a duty of 12.5 %" [near [measure::duty $times $high 0.9 200e6] 0.125 1e-6]
record "a level over the pulse gives no duty" [near [measure::duty $times $high 1.9 200e6] 0.0 1e-12]
record "a level under the whole waveform gives a duty of 1" [near [measure::duty $times $high -0.1 200e6] 1.0 1e-12]
fails "a duty over 1.5 periods" "not a whole number" {measure::duty [lrange $times 0 3750] [lrange $high 0 3750] 0.9 200e6}
record "1 mA drawn from 1.8 V is 1.8 mW" [near [measure::mean_power $times [lrepeat [llength $times] -1e-3] 1.8 200e6] 1.8e-3 1e-12]
record "1 mA fed back into 1.8 V is -1.8 mW" [near [measure::mean_power $times [lrepeat [llength $times] 1e-3] 1.8 200e6] -1.8e-3 1e-12]
fails "a power over 1.5 periods" "not a whole number" {
    measure::mean_power [lrange $times 0 3750] [lrepeat 3751 -1e-3] 1.8 200e6
}

exit [expr {[finish] ? 0 : 1}]
