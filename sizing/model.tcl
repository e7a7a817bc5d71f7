# N-path filter model

namespace eval model {
    variable paths 8
    variable source_ohm 50.0
    variable load_ohm 50.0
    variable pi [expr {acos(-1.0)}]
    variable harmonics 12
}

proc model::sinc {x} {
    if {abs($x) < 1e-12} { return 1.0 }
    return [expr {sin($x) / $x}]
}

# Complex numbers as two-element lists
proc model::cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc model::cscale {a k} { list [expr {[lindex $a 0] * $k}] [expr {[lindex $a 1] * $k}] }
proc model::cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc model::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

# Circuit values of one design point at one corner
# point: width_um units res_series res_parallel; corner: ron_w unit_pf
# unit_ohm route_pf wire_ohm; timing: dead_ps (effective dead time a phase) flo
# r_in is res_series rows of res_parallel units, and the switch path carries
# wire_ohm of wiring beside the switch.
proc model::circuit {point corner timing} {
    variable paths
    variable source_ohm
    variable load_ohm
    set ron [expr {[dict get $corner ron_w] / [dict get $point width_um] + [dict get $corner wire_ohm]}]
    set rin [expr {[dict get $corner unit_ohm] * [dict get $point res_series] / [dict get $point res_parallel]}]
    set thevenin [expr {($source_ohm + $rin) * $load_ohm / ($source_ohm + $rin + $load_ohm)}]
    set cap [expr {([dict get $point units] * [dict get $corner unit_pf] + [dict get $corner route_pf]) * 1e-12}]
    set period [expr {1.0 / [dict get $timing flo]}]
    set dead [expr {$paths * [dict get $timing dead_ps] * 1e-12 / $period}]
    if {$dead < 0 || $dead >= 1} {
        error "model: dead time [dict get $timing dead_ps] ps leaves no on-time"
    }
    return [dict create ron $ron rin $rin thevenin $thevenin cap $cap dead $dead \
        flo [dict get $timing flo]]
}

# Baseband bandwidth from the N-path relation BW = 1 / (pi N R C), with the
# charging time cut by the dead fraction
proc model::baseband_bw {circuit} {
    variable paths
    variable pi
    dict with circuit {
        return [expr {(1.0 - $dead) / ($pi * $paths * ($thevenin + $ron) * $cap)}]
    }
}

# Transfer from the open-circuit voltage at rf_out to rf_out at frequency f.
# Each harmonic k of the switching folds the tone to baseband with weight
# sinc^2 of the on-window, and the dead fraction passes the tone unfiltered.
proc model::transfer {circuit frequency} {
    variable paths
    variable pi
    variable harmonics
    set bw [model::baseband_bw $circuit]
    dict with circuit {
        set folded {0.0 0.0}
        for {set k -$harmonics} {$k <= $harmonics} {incr k} {
            set weight [expr {[model::sinc [expr {$pi * $k * (1.0 - $dead) / $paths}]] ** 2}]
            set offset [expr {$frequency - $k * $flo}]
            set response [model::cdiv [list $weight 0.0] [list 1.0 [expr {2.0 * $offset / $bw}]]]
            set folded [model::cadd $folded $response]
        }
        set on [model::cscale [model::cadd [list $ron 0.0] [model::cscale $folded $thevenin]] \
            [expr {(1.0 - $dead) / ($thevenin + $ron)}]]
        return [model::cadd $on [list $dead 0.0]]
    }
}

# Figures of the specification at one corner and one LO
proc model::figures {circuit} {
    variable source_ohm
    variable load_ohm
    set flo [dict get $circuit flo]
    set rin [dict get $circuit rin]
    set thevenin [dict get $circuit thevenin]
    set divider [expr {$load_ohm / ($source_ohm + $rin + $load_ohm)}]
    set centre [model::transfer $circuit $flo]
    set il [expr {-20.0 * log10(2.0 * $divider * [model::cabs $centre])}]

    # input match from the shunt impedance of the paths at f_LO
    set one_less [list [expr {1.0 - [lindex $centre 0]}] [expr {-[lindex $centre 1]}]]
    set shunt [model::cscale [model::cdiv $centre $one_less] $thevenin]
    set parallel [model::cdiv [model::cscale $shunt $load_ohm] [model::cadd $shunt [list $load_ohm 0.0]]]
    set input [model::cadd $parallel [list $rin 0.0]]
    set reflection [model::cdiv [model::cadd $input [list -$source_ohm 0.0]] [model::cadd $input [list $source_ohm 0.0]]]
    set s11 [expr {20.0 * log10([model::cabs $reflection])}]

    # attenuation at f_LO + 100 MHz
    set far [model::transfer $circuit [expr {$flo + 100e6}]]
    set atten [expr {20.0 * log10([model::cabs $centre] / [model::cabs $far])}]

    # bandwidth between the two -3 dB points
    # A response that never falls 3 dB is wider than any bound, so report it
    # as infinite, which fails the upper bandwidth wall.
    set level [expr {[model::cabs $centre] / sqrt(2.0)}]
    if {[catch {
        set upper [model::edge $circuit $flo $level 1]
        set lower [model::edge $circuit $flo $level -1]
        set bw [expr {($upper - $lower) / 1e6}]
    } message]} {
        if {![string match "*never falls*" $message]} { error $message }
        set bw Inf
    }
    return [dict create il_db $il s11_db $s11 atten_db $atten bw_mhz $bw]
}

# Frequency where |transfer| falls to a level, by bisection from f_LO
# outward to five baseband bandwidths, or to 0.4 f_LO where that is nearer,
# so that the search never reaches the passband at 2 f_LO
proc model::edge {circuit flo level sense} {
    set near $flo
    set reach [expr {min(5.0 * [model::baseband_bw $circuit], 0.4 * $flo)}]
    set far [expr {$flo + $sense * $reach}]
    if {[model::cabs [model::transfer $circuit $far]] > $level} {
        error "model: the response never falls 3 dB below its peak"
    }
    for {set i 0} {$i < 30} {incr i} {
        set middle [expr {($near + $far) / 2.0}]
        if {[model::cabs [model::transfer $circuit $middle]] > $level} {
            set near $middle
        } else {
            set far $middle
        }
    }
    return [expr {($near + $far) / 2.0}]
}

# Attenuation alone, for searches
proc model::attenuation {circuit} {
    set flo [dict get $circuit flo]
    set centre [model::cabs [model::transfer $circuit $flo]]
    set far [model::cabs [model::transfer $circuit [expr {$flo + 100e6}]]]
    return [expr {20.0 * log10($centre / $far)}]
}

# Ron and capacitance per path for a bandwidth and a stopband floor, from
# BW = 1 / (pi N R C) and floor = Ron / (Ron + R) with R the Thevenin resistance
proc model::targets {spec bw_mhz floor_db thevenin} {
    variable paths
    variable pi
    set low [spec::bound $spec bandwidth min]
    set high [spec::bound $spec bandwidth max]
    if {$bw_mhz < $low || $bw_mhz > $high} {
        error "model: a bandwidth target of $bw_mhz MHz is outside the table ($low to $high MHz)"
    }
    set least [spec::bound $spec attenuation min]
    if {$floor_db < $least} {
        error "model: a stopband target of $floor_db dB is outside the table (at least $least dB)"
    }
    set ratio [expr {10.0 ** (-$floor_db / 20.0)}]
    set ron [expr {$ratio * $thevenin / (1.0 - $ratio)}]
    set cap [expr {1.0 / ($pi * $paths * ($thevenin + $ron) * $bw_mhz * 1e6)}]
    return [dict create ron $ron cap_pf [expr {$cap * 1e12}]]
}

# The corner where a figure is worst for a bound: least for min, greatest for max
proc model::worst {values side} {
    if {$side ni {min max}} {
        error "model: a bound is min or max, not $side"
    }
    if {[dict size $values] == 0} {
        error "model: no values to pick a worst from"
    }
    set worst ""
    dict for {corner value} $values {
        if {![string is double -strict $value]} {
            error "model: $corner has no number ($value)"
        }
        if {$worst eq ""
                || ($side eq "min" && $value < [dict get $values $worst])
                || ($side eq "max" && $value > [dict get $values $worst])} {
            set worst $corner
        }
    }
    return $worst
}

# Margin of a figure against a bound, positive when met
proc model::margin {value side bound} {
    if {$side eq "min"} { return [expr {$value - $bound}] }
    if {$side eq "max"} { return [expr {$bound - $value}] }
    error "model: a bound is min or max, not $side"
}

# Smallest integer pair a:b whose ratio lies within a relative tolerance of ratio
proc model::weights {ratio tolerance} {
    for {set a 1} {$a <= 1000} {incr a} {
        set b [expr {round($a * $ratio)}]
        set error [expr {abs(double($b) / $a / $ratio - 1.0)}]
        if {$error <= $tolerance} {
            return [list $a $b $error]
        }
    }
    error "model: no integer pair up to 1000 within $tolerance"
}
