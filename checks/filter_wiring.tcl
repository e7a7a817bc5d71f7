# Filter wiring check

# Measures each path of the filter in its netlist as extracted with
# resistance: the wiring from the rf_out port through switch k to bank k.
# Every finger of the switch becomes a resistor at its on-resistance at
# slow_lowrc, every other device stays open, and the bb[k] terminals of the
# bank's units are tied together. ngspice drives 1 A from the port into the
# tie, and the wiring is the port's voltage less the fingers in parallel.
# The check also sums the wire capacitance of every tap and gate net. It
# prints every figure against its budget and exits 0. With --judge a miss
# fails, and --report writes the generated report doc/wiring.md.
#   tclsh checks/filter_wiring.tcl ?--judge? ?--report FILE? ?--params FILE?
#       ?--budget FILE? ?--sizing FILE? ?--run FOLDER? NETLIST
namespace eval wiring {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable port rf_out
    variable ground vss
    variable finger_model sky130_fd_pr__nfet_01v8
    variable finger_um 5.0
    variable corner slow_lowrc
    variable unit_models {sky130_fd_pr__cap_mim_m3_1 0 sky130_fd_pr__cap_mim_m3_2 1}
}

# Net of a node, the name before Magic's __label suffix of a piece
proc wiring::net {node} {
    set cut [string first __ $node]
    if {$cut < 0} {
        return $node
    }
    return [string range $node 0 [expr {$cut - 1}]]
}

# Text of a file, or a clear error naming what it should hold
proc wiring::slurp {path what} {
    if {![file readable $path]} {
        error "$what $path cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Values of the lines `set NAME VALUE` in a Tcl settings file
proc wiring::read_settings {path names} {
    set text [wiring::slurp $path "settings file"]
    set values [dict create]
    foreach {all name value} [regexp -all -inline -line {^\s*set\s+(\S+)\s+(\S+)\s*$} $text] {
        dict set values $name $value
    }
    set settings [dict create]
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$path sets no $name"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || $value <= 0} {
            error "$path sets $name to '$value', which is no positive number"
        }
        dict set settings $name $value
    }
    return $settings
}

# Ron W at a corner from the device table of the sizing study's report
proc wiring::read_ron_w {path corner} {
    set text [wiring::slurp $path "sizing report"]
    set column -1
    foreach line [split $text "\n"] {
        if {[string index $line 0] ne "|"} {
            set column -1
            continue
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[lindex $cells 0] eq "corner" && "Ron W (ohm um)" in $cells} {
            set column [lsearch -exact $cells "Ron W (ohm um)"]
            continue
        }
        if {$column >= 0 && [lindex $cells 0] eq $corner} {
            set value [lindex $cells $column]
            if {![string is double -strict $value] || $value <= 0} {
                error "$path gives Ron W at $corner as '$value', which is no positive number"
            }
            return $value
        }
    }
    error "$path has no device table with Ron W (ohm um) at $corner"
}

# Nodes and value of a resistor or capacitor line
proc wiring::two_terminal {words number} {
    if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]]} {
        error "line $number: garbled line '[join $words]', not NAME NODE NODE VALUE"
    }
    return [lrange $words 1 3]
}

# Nodes, model and parameters of a device line
proc wiring::device {words number} {
    set nodes {}
    set params [dict create]
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            if {![regexp {^([^=]+)=(\S+)$} $word -> key value]} {
                error "line $number: garbled parameter '$word' in '[join $words]'"
            }
            dict set params [string tolower $key] $value
        } elseif {[dict size $params]} {
            error "line $number: garbled device line '[join $words]', '$word' after its parameters"
        } else {
            lappend nodes $word
        }
    }
    if {[llength $nodes] < 2} {
        error "line $number: garbled device line '[join $words]', no terminal and model"
    }
    return [dict create number $number name [lindex $words 0] model [lindex $nodes end] \
        nodes [lrange $nodes 0 end-1] params $params]
}

# Resistor lines by net, capacitance by net and device lines of an
# extracted netlist
proc wiring::read_netlist {path} {
    set text [wiring::slurp $path "netlist"]

    # join continuation lines
    set lines {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "line $number: continuation '$line' follows no line"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    # sort the lines by kind
    set resistors [dict create]
    set capacitance [dict create]
    set devices {}
    foreach item $lines {
        lassign $item number line
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        switch -- [string toupper [string index $name 0]] {
            R {
                lassign [wiring::two_terminal $words $number] a b value
                if {$value <= 0} {
                    error "line $number: resistor $name of $value ohm"
                }
                set net [wiring::net $a]
                if {[wiring::net $b] ne $net} {
                    error "line $number: resistor $name joins $net to [wiring::net $b]"
                }
                dict lappend resistors $net [join $words]
            }
            C {
                lassign [wiring::two_terminal $words $number] a b value
                foreach net [lsort -unique [list [wiring::net $a] [wiring::net $b]]] {
                    set sum [expr {[dict exists $capacitance $net] ? [dict get $capacitance $net] : 0.0}]
                    dict set capacitance $net [expr {$sum + $value}]
                }
            }
            X {
                lappend devices [wiring::device $words $number]
            }
            . {
                if {[string tolower $name] ni {.subckt .ends .end}} {
                    error "line $number: unexpected control line '$line'"
                }
            }
            default {
                error "line $number: garbled line '$line', no resistor, capacitor or device"
            }
        }
    }
    if {![dict size $resistors]} {
        error "netlist $path holds no resistor line, so it was not extracted with resistance"
    }
    return [dict create path $path resistors $resistors capacitance $capacitance devices $devices]
}

# Fingers of switch k and the bb[k] terminals of bank k's units
proc wiring::path_parts {netlist path expected} {
    variable port
    variable ground
    variable finger_model
    variable finger_um
    variable unit_models
    set gate "gate\[$path\]"
    set bank "bb\[$path\]"
    set fingers {}
    set ties {}
    set counts [dict create]
    foreach device [dict get $netlist devices] {
        set model [dict get $device model]
        set nodes [dict get $device nodes]
        set nets [lmap node $nodes {wiring::net $node}]
        set where "line [dict get $device number]: [dict get $device name]"

        # fingers
        if {$model eq $finger_model && [lindex $nets 1] eq $gate} {
            if {[llength $nodes] != 4} {
                error "$where: an nfet with [llength $nodes] terminals"
            }
            lassign $nodes drain - source
            lassign $nets drain_net - source_net
            if {$drain_net eq $port && $source_net eq $bank} {
                set pair [list $drain $source]
            } elseif {$source_net eq $port && $drain_net eq $bank} {
                set pair [list $source $drain]
            } elseif {$port in [list $drain_net $source_net]} {
                error "$where: a finger of switch $path joins $drain_net to $source_net, not $port to $bank"
            } else {
                continue
            }
            set params [dict get $device params]
            if {![dict exists $params w] || ![string is double -strict [dict get $params w]]} {
                error "$where: a finger of switch $path with no width w"
            }
            if {abs([dict get $params w] - $finger_um) > 1e-6} {
                error "$where: a finger of switch $path of w=[dict get $params w] um, not [format %g $finger_um] um"
            }
            lappend fingers [list [dict get $device name] {*}$pair]
            continue
        }

        # bank units
        if {[dict exists $unit_models $model] && $bank in $nets} {
            if {[llength $nodes] != 2} {
                error "$where: a $model with [llength $nodes] terminals"
            }
            set plate [dict get $unit_models $model]
            set other [expr {1 - $plate}]
            if {[lindex $nets $plate] ne $bank || [lindex $nets $other] ne $ground} {
                set order [expr {$plate == 0 ? "$bank first and $ground second" : "$ground first and $bank second"}]
                error "$where: a $model of bank $path must join $order, not [join $nets { and }]"
            }
            lappend ties [lindex $nodes $plate]
            dict incr counts $model
        }
    }

    # judge the counts
    if {![llength $fingers]} {
        error "switch $path has no finger, no $finger_model with its gate on $gate joins $port to $bank"
    }
    if {![dict size $counts]} {
        error "bank $path has no unit, no MiM capacitor joins $bank to $ground"
    }
    if {[llength $fingers] != $expected} {
        error "switch $path has [llength $fingers] fingers, not the expected $expected"
    }
    set units [lmap model [dict keys $unit_models] {
        expr {[dict exists $counts $model] ? [dict get $counts $model] : 0}
    }]
    if {[lindex $units 0] != [lindex $units 1]} {
        error "bank $path has [lindex $units 0] [lindex [dict keys $unit_models] 0] and [lindex $units 1] [lindex [dict keys $unit_models] 1], not one of each a unit"
    }
    return [dict create fingers $fingers ties $ties units [lindex $units 0]]
}

# Write the deck and settings of one path into its run folder
proc wiring::write_deck {netlist path parts r_f folder} {
    variable port
    set resistors [dict get $netlist resistors]
    file delete -force $folder
    file mkdir $folder
    set lines [list "Filter wiring of path $path" ""]

    # wiring
    lappend lines "* wiring of $port and bb\[$path\] from [dict get $netlist path]"
    foreach net [list $port "bb\[$path\]"] {
        if {[dict exists $resistors $net]} {
            lappend lines {*}[dict get $resistors $net]
        }
    }

    # fingers
    lappend lines "" "* fingers of switch $path at [format %g $r_f] ohm"
    foreach finger [dict get $parts fingers] {
        lassign $finger name rf bb
        lappend lines "Rfinger_$name $rf $bb [format %.10g $r_f]"
    }

    # bank ties
    lappend lines "" "* bank ties"
    lappend lines "* Tie each node once, because two sources across one node pair form a loop that ngspice cannot solve."
    set index 0
    foreach node [lsort -unique [dict get $parts ties]] {
        lappend lines "Vtie$index $node 0 0"
        incr index
    }

    # source
    lappend lines "" "* 1 A into the port" "Iport 0 $port 1" "" ".op" ".end"
    wiring::write_run $folder $lines
}

# Write a run folder's deck from its lines and its one-thread .spiceinit
proc wiring::write_run {folder lines} {
    set handle [open [file join $folder run.sp] w]
    puts $handle [join $lines "\n"]
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    close $handle
}

# Run ngspice in a run folder and read the voltage of a node, the port's
# unless named
proc wiring::simulate {folder {node ""}} {
    variable port
    if {$node eq ""} {
        set node $port
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    set failed [catch {exec sh -c {cd "$1" && exec ngspice -b run.sp >run.txt 2>&1} filter_wiring $folder} message]
    set log [file join $folder run.txt]
    if {![file readable $log]} {
        error "ngspice left no output in $log: $message"
    }
    set handle [open $log]
    set output [read $handle]
    close $handle

    # Void the run on any warning, because a singular network still prints
    # voltages after gmin stepping.
    foreach line [split $output "\n"] {
        if {[regexp -nocase {^\s*(error|warning)\y|singular|stepping failed|fatal|no convergence|timestep too small} $line]} {
            error "ngspice on $folder/run.sp: [string trim $line]"
        }
    }
    if {$failed} {
        error "ngspice on $folder/run.sp failed: $message"
    }

    # read the node's row of the node table
    set values {}
    foreach line [split $output "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 2 && [string tolower [lindex $words 0]] eq [string tolower $node]} {
            lappend values [lindex $words 1]
        }
    }
    if {[llength $values] != 1} {
        error "ngspice printed [expr {[llength $values] ? "[llength $values] voltages" : "no voltage"}] at $node in $log"
    }
    set value [lindex $values 0]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "ngspice printed '$value' at $node in $log, which is no number"
    }
    return $value
}

# Wiring of one path in ohm, with its finger and unit counts
proc wiring::measure_path {netlist path settings run} {
    set parts [wiring::path_parts $netlist $path [dict get $settings fingers]]
    set r_f [dict get $settings r_f]
    set folder [file join $run path$path]
    wiring::write_deck $netlist $path $parts $r_f $folder
    set volts [wiring::simulate $folder]
    set fingers [llength [dict get $parts fingers]]
    return [dict create path $path fingers $fingers units [dict get $parts units] \
        ohm [expr {$volts - $r_f / $fingers}]]
}

# Check that the port node itself is on the resistor lines
proc wiring::check_port {netlist} {
    variable port
    set resistors [dict get $netlist resistors]
    if {[dict exists $resistors $port]} {
        foreach line [dict get $resistors $port] {
            lassign [split $line] name a b
            if {$a eq $port || $b eq $port} {
                return
            }
        }
    }
    error "the port node $port is on no resistor line of [dict get $netlist path]"
}

# Wire capacitance of a net in fF
proc wiring::wire_ff {netlist net} {
    set capacitance [dict get $netlist capacitance]
    if {![dict exists $capacitance $net]} {
        error "no capacitor line of [dict get $netlist path] has a terminal on $net"
    }
    return [expr {[dict get $capacitance $net] * 1e15}]
}

# Settings of a run from the project's parameter files and sizing report
proc wiring::settings {params budget sizing} {
    variable finger_um
    variable corner
    set values [wiring::read_settings $params {paths switch_width_um wire_budget_ohm}]
    set values [dict merge $values [wiring::read_settings $budget {tap_wire_ff gate_wire_ff}]]
    set fingers [expr {[dict get $values switch_width_um] / $finger_um}]
    if {abs($fingers - round($fingers)) > 1e-9} {
        error "switch_width_um [dict get $values switch_width_um] of $params is no whole number of [format %g $finger_um] um fingers"
    }
    set paths [dict get $values paths]
    if {$paths != round($paths)} {
        error "paths $paths of $params is no whole number"
    }
    set ron_w [wiring::read_ron_w $sizing $corner]
    dict set values paths [expr {int(round($paths))}]
    dict set values fingers [expr {int(round($fingers))}]
    dict set values ron_w $ron_w
    dict set values r_f [expr {$ron_w / $finger_um}]
    return $values
}

# Measure every path and wire of a netlist, printing each figure
proc wiring::measure {netlist_path settings run} {
    variable corner
    variable finger_um
    set budget [dict get $settings wire_budget_ohm]
    puts "filter_wiring: reading $netlist_path"
    set netlist [wiring::read_netlist $netlist_path]
    wiring::check_port $netlist
    puts "filter_wiring: r_f [format %g [dict get $settings r_f]] ohm, [format %g [dict get $settings ron_w]] ohm um at $corner over [format %g $finger_um] um, budget $budget ohm a path"

    # paths
    set paths {}
    for {set path 0} {$path < [dict get $settings paths]} {incr path} {
        set figures [wiring::measure_path $netlist $path $settings $run]
        set ohm [dict get $figures ohm]
        puts "filter_wiring: path $path: [dict get $figures fingers] fingers, [dict get $figures units] units, wiring [format %.3f $ohm] ohm, [wiring::verdict $ohm $budget]"
        lappend paths $figures
    }
    set worst [lindex $paths 0]
    foreach figures $paths {
        if {[dict get $figures ohm] > [dict get $worst ohm]} {
            set worst $figures
        }
    }
    puts "filter_wiring: worst path [dict get $worst path] at [format %.3f [dict get $worst ohm]] ohm, [wiring::verdict [dict get $worst ohm] $budget]"

    # wires
    set wires {}
    foreach kind {tap gate} {
        set study [dict get $settings ${kind}_wire_ff]
        for {set k 0} {$k < [dict get $settings paths]} {incr k} {
            set net "$kind\[$k\]"
            set ff [wiring::wire_ff $netlist $net]
            puts "filter_wiring: $net wire [format %.1f $ff] fF, [expr {$ff > $study ? "above" : "within"}] the study's $study fF"
            lappend wires [dict create net $net kind $kind ff $ff study $study]
        }
    }
    return [dict create paths $paths worst $worst wires $wires]
}

# Words for a figure against the budget
proc wiring::verdict {ohm budget} {
    if {$ohm > $budget} {
        return "over the budget by [format %.3f [expr {$ohm - $budget}]] ohm"
    }
    return "within the budget"
}

# Hand calculation of path 0

# Sheet resistance in ohm a square and cut resistance in ohm a cut from the
# extract section of the kit's sky130A.tech, where licon is its ndc, and
# each cut's border, size and spacing from its squares-grid rule there.
namespace eval wiring {
    variable sheet_ohm {metal1 0.125 metal2 0.125 metal3 0.047 metal4 0.047 metal5 0.029}
    variable cut_ohm {licon 185.0 mcon 9.3 via1 4.5 via2 3.41 via3 3.41 via4 0.38}
    variable cut_grid {licon {0 0.17 0.17} mcon {0 0.17 0.19} via1 {0.055 0.15 0.17}
        via2 {0.04 0.2 0.2} via3 {0.06 0.2 0.2} via4 {0.19 0.8 0.8}}

    # agreement of hand and check, either way
    variable hand_factor 1.25
}

# Resistance of a run of metal
proc wiring::squares_ohm {layer length width} {
    variable sheet_ohm
    return [expr {[dict get $sheet_ohm $layer] * $length / $width}]
}

# Cuts in a contact area
proc wiring::cuts {contact length width} {
    variable cut_grid
    lassign [dict get $cut_grid $contact] border size spacing
    set cuts 1
    foreach side [list $length $width] {
        set cuts [expr {$cuts * int(floor(($side - 2 * $border + $spacing) / ($size + $spacing) + 1e-9))}]
    }
    if {$cuts < 1} {
        error "a $contact area of $length by $width um holds no cut"
    }
    return $cuts
}

# Resistance of a contact area
proc wiring::cuts_ohm {contact length width} {
    variable cut_ohm
    return [expr {[dict get $cut_ohm $contact] / [wiring::cuts $contact $length $width]}]
}

# A track fed at one point with rungs to the tied bank along it, reduced
# from each far end. Each rung is a list of its x and its ohm.
proc wiring::ladder {entry rungs ohm_per_um} {
    set right [lsort -real -decreasing -index 0 [lmap rung $rungs {expr {[lindex $rung 0] >= $entry ? $rung : [continue]}}]]
    set left [lsort -real -increasing -index 0 [lmap rung $rungs {expr {[lindex $rung 0] < $entry ? $rung : [continue]}}]]
    set conductance 0.0
    foreach side [list $right $left] {
        if {![llength $side]} continue
        set z ""
        foreach rung $side {
            lassign $rung x ohm
            if {$z eq ""} {
                set z $ohm
            } else {
                set z [expr {1.0 / (1.0 / $ohm + 1.0 / ($z + $ohm_per_um * abs($previous - $x)))}]
            }
            set previous $x
        }
        set conductance [expr {$conductance + 1.0 / ($z + $ohm_per_um * abs($previous - $entry))}]
    }
    return [expr {1.0 / $conductance}]
}

# The dominant parts of path 0 in ohm, each with the geometry it takes.
# Lengths in um, read from build/mag/npath_filter_body.mag and the leaves
# nfet_switch_core and mim_unit_core.
proc wiring::hand_path0 {} {
    set parts {}

    # riser and trunk
    lappend parts [list riser "metal5 of 7.295 um, 70.06 um from the port label down to the trunk" \
        [wiring::squares_ohm metal5 70.06 7.295]]
    lappend parts [list trunk "metal5 of 28.28 um, 317.24 um from the riser to the middle of switch 0" \
        [wiring::squares_ohm metal5 317.24 28.28]]

    # drain strips and columns
    set contacts [expr {[wiring::cuts_ohm licon 4.6 0.17] + [wiring::cuts_ohm mcon 4.6 0.17]}]
    set column [expr {[wiring::cuts_ohm via1 4.4 0.26] + [wiring::squares_ohm metal2 1.25 0.33] \
        + [wiring::cuts_ohm via2 1.9 0.28] + [wiring::squares_ohm metal3 2.45 0.33] + [wiring::cuts_ohm via3 2.0 0.32]}]
    set strip_cuts "[wiring::cuts licon 4.6 0.17] licon and [wiring::cuts mcon 4.6 0.17] mcon cuts"
    lappend parts [list drain "30 strips of $strip_cuts, each for 2 fingers, with a column of [wiring::cuts via1 4.4 0.26] via1, [wiring::cuts via2 1.9 0.28] via2 and [wiring::cuts via3 2.0 0.32] via3 cuts up to the plate" \
        [expr {($contacts + $column) / 30.0}]]

    # Take the mean drop over the 60 fingers, because each unit's 4 fingers
    # share a middle source strip in pairs and have an outer strip each.
    set strip [expr {$contacts + [wiring::squares_ohm metal1 1.99 0.26] + [wiring::cuts_ohm via1 0.72 0.26]}]
    lappend parts [list source "45 strips of $strip_cuts, 1.99 um of metal1 of 0.26 um and [wiring::cuts via1 0.72 0.26] via1 cuts, 15 for 2 fingers and 30 for 1" \
        [expr {$strip * (2 + 1) / 2.0 / 60.0}]]

    # bank halves in parallel
    set pitch 31.48
    set channel [expr {$pitch / 3.0}]
    set exit [expr {[wiring::cuts_ohm via2 5.34 0.28] + [wiring::squares_ohm metal3 5.89 0.4] + [wiring::cuts_ohm via3 4.84 0.32]}]
    set pad [wiring::cuts_ohm via1 5.54 0.48]

    # exit pads' middles by row, y in the array and x in the unit
    set pad_y {126.84 95.36 62.04 30.56}
    set pad_x {9.07 22.41 22.41 9.07}

    # middles of path 0's tracks and of the landings' via1
    set track_y {upper 130.9975 lower 3.8575}
    set landing_y {upper 87.745 lower 69.605}

    # path 0's units by row and column, from layout/tile/npath_order.txt
    set units {{0 13} {0 14} {0 21} {1 5} {1 9} {1 14} {1 18} {2 13} {2 16} {3 6} {3 7} {3 8} {3 18}}

    # feeders' total width and their middle, weighted by width
    set feeder_width 28.38
    set entry 96.88
    set halves {}
    foreach half {lower upper} {
        set rungs {}
        foreach unit $units {
            lassign $unit row column
            if {($row < 2) != ($half eq "upper")} continue
            set x [expr {$column * $pitch + ($column >= 13 ? $channel : 0.0) + [lindex $pad_x $row]}]
            set jog [expr {abs([lindex $pad_y $row] - [dict get $track_y $half])}]
            lappend rungs [list $x [expr {[wiring::squares_ohm metal1 $jog 5.74] + $pad + $exit}]]
        }
        set feeder [wiring::squares_ohm metal1 [expr {abs([dict get $landing_y $half] - [dict get $track_y $half])}] $feeder_width]
        set track [wiring::ladder $entry $rungs [wiring::squares_ohm metal2 1.0 6.915]]
        dict set halves $half [dict create units [llength $rungs] feeder $feeder track $track]
    }
    set lower [dict get $halves lower]
    set upper [dict get $halves upper]
    set bank [expr {1.0 / (1.0 / ([dict get $lower feeder] + [dict get $lower track]) + 1.0 / ([dict get $upper feeder] + [dict get $upper track]))}]
    lappend parts [list bank "feeders of metal1 28.38 um wide and a metal2 track of 6.915 um under each half, with a metal1 jog of 5.74 um and the unit's exit at each unit" $bank]

    set total 0.0
    foreach part $parts {
        set total [expr {$total + [lindex $part 2]}]
    }
    set cuts [list [wiring::cuts via1 5.54 0.48] [wiring::cuts via2 5.34 0.28] [wiring::cuts via3 4.84 0.32]]
    return [dict create parts $parts total $total halves $halves exit $exit pad $pad cuts $cuts]
}

# True when a hand figure and a tool figure agree within the factor
proc wiring::agrees {hand tool factor} {
    if {$hand <= 0 || $tool <= 0} {
        return 0
    }
    return [expr {max($hand / $tool, $tool / $hand) <= $factor}]
}

# Report

# The sign-off run that wrote a netlist, from its report beside the
# netlists folder
proc wiring::run_record {netlist_path} {
    set report [file join [file dirname [file dirname $netlist_path]] report.json]
    if {![file readable $report]} {
        error "no sign-off report $report names the run that wrote $netlist_path"
    }
    set handle [open $report]
    set text [read $handle]
    close $handle
    set cell [file rootname [file tail $netlist_path]]
    if {![regexp {"version":\s*"([^"]+)"} $text -> version]} {
        error "the sign-off report $report names no version"
    }
    if {![regexp "\"(build/gds/$cell\\.gds)\":\\s*\"(\[0-9a-f\]+)\"" $text -> layout digest]} {
        error "the sign-off report $report names no layout of $cell"
    }
    if {[catch {exec sha1sum $netlist_path} output] || ![regexp {^([0-9a-f]{40})\s} $output -> netlist_digest]} {
        error "sha1sum of $netlist_path failed: $output"
    }
    return [dict create report $report version $version layout $layout layout_digest $digest netlist_digest $netlist_digest]
}

# Write the generated report of a measured netlist
proc wiring::write_report {path netlist_path settings figures} {
    variable root
    variable corner
    variable finger_um
    variable hand_factor
    set record [wiring::run_record $netlist_path]
    set budget [dict get $settings wire_budget_ohm]
    set fingers [dict get $settings fingers]
    set r_f [dict get $settings r_f]
    set shown [string map [list "$root/" ""] [file normalize $netlist_path]]
    set lines {}

    # title and provenance
    lappend lines "# Filter wiring" ""
    lappend lines "This file is written by checks/filter_wiring.tcl, which `make wiring` runs on $shown (sha1 [dict get $record netlist_digest]). `signoff run signoff/festoon.toml --only drawn` extracts that netlist with resistance, and the run that wrote it is the one that [string map [list "$root/" ""] [dict get $record report]] records, in which signoff [dict get $record version] read [dict get $record layout] of sha256 [dict get $record layout_digest]. You can repeat every figure here with `make wiring` after that run." ""

    # design
    lappend lines "## Design" ""
    lappend lines "Each path of the filter runs from the rf_out port at the top of the riser in the array's channel, down the riser and along the trunk on metal5 over the switch row, through the drain plate into the $fingers fingers of its switch, and from the switch's source plate through feeders to its two bank tracks on metal2, one under each half of the array. Each track reaches the units of its half through a metal1 jog to each unit's exit pad. The plan budgets $budget ohm of this wiring a path at $corner." ""
    lappend lines "The check gives each finger of switch k its on-resistance at $corner, r_f = [format %g [dict get $settings ron_w]] ohm um over [format %g $finger_um] um = [format %g $r_f] ohm from the device table of doc/sizing.md. It leaves every other device open and ties the bb\[k\] terminals of the bank's units together, drives 1 A from the port node into the tie with ngspice, and takes the wiring as the port's voltage less r_f over the $fingers fingers, [format %.3f [expr {$r_f / $fingers}]] ohm. That is the resistance the path adds to Ron. The extracted resistor values are Magic's own and do not change with the corner, so the wiring is the same at every corner, and only r_f is taken at $corner." ""

    # paths
    lappend lines "## Paths" ""
    lappend lines "| path | fingers | units | wiring (ohm) | within budget |" "|---|---|---|---|---|"
    set over 0
    foreach item [dict get $figures paths] {
        set ohm [dict get $item ohm]
        if {$ohm > $budget} {
            incr over
            set within "no, [format %.3f [expr {$ohm - $budget}]] ohm over"
        } else {
            set within yes
        }
        lappend lines "| [dict get $item path] | [dict get $item fingers] | [dict get $item units] | [format %.3f $ohm] | $within |"
    }
    set worst [dict get $figures worst]
    set count [llength [dict get $figures paths]]
    set ratio [format %.1f [expr {[dict get $worst ohm] / $budget}]]
    lappend lines ""
    if {$over == $count} {
        lappend lines "Every path misses the budget. The worst is path [dict get $worst path], $ratio times the budget." ""
    } elseif {$over} {
        lappend lines "$over of the $count paths miss the budget. The worst is path [dict get $worst path], $ratio times the budget." ""
    } else {
        lappend lines "Every path is within the budget. The worst is path [dict get $worst path]." ""
    }

    # wires
    lappend lines "## Tap and gate wires" ""
    lappend lines "The wire capacitance of a net is the sum of every capacitor line of the netlist with a terminal on one of its pieces. Device capacitance is not in those lines. The last row gives the study's tap_wire_ff and gate_wire_ff of params/clock_budget.tcl." ""
    lappend lines "| k | tap\[k\] (fF) | gate\[k\] (fF) |" "|---|---|---|"
    set by_net [dict create]
    foreach wire [dict get $figures wires] {
        dict set by_net [dict get $wire net] $wire
    }
    for {set k 0} {$k < $count} {incr k} {
        lappend lines "| $k | [format %.1f [dict get $by_net "tap\[$k\]" ff]] | [format %.1f [dict get $by_net "gate\[$k\]" ff]] |"
    }
    lappend lines "| study | [dict get $settings tap_wire_ff] | [dict get $settings gate_wire_ff] |" ""
    set sentences {}
    foreach kind {tap gate} {
        set members [lmap wire [dict get $figures wires] {expr {[dict get $wire kind] eq $kind ? $wire : [continue]}}]
        set above [llength [lmap wire $members {expr {[dict get $wire ff] > [dict get $wire study] ? 1 : [continue]}}]]
        set largest [format %.1f [tcl::mathfunc::max {*}[lmap wire $members {expr {[dict get $wire ff] / [dict get $wire study]}}]]]
        if {$above == [llength $members]} {
            lappend sentences "Every $kind wire is above the study's figure, the largest $largest times it."
        } elseif {$above} {
            lappend sentences "$above of the [llength $members] $kind wires are above the study's figure, the largest $largest times it."
        } else {
            lappend sentences "Every $kind wire is within the study's figure."
        }
    }
    lappend lines [join $sentences " "] ""

    # hand calculation
    set hand [wiring::hand_path0]
    set tool [dict get [lindex [dict get $figures paths] 0] ohm]
    set lower [dict get $hand halves lower]
    set upper [dict get $hand halves upper]
    lassign [dict get $hand cuts] pad_cuts via2_cuts via3_cuts
    lappend lines "## Hand calculation of path 0" ""
    lappend lines "Switch 0 stands at the left end of the row, the farthest from the riser. The hand calculation takes the route's geometry from build/mag/npath_filter_body.mag and the leaves, and the sheet and cut resistances from the kit's sky130A.tech. Metal1 and metal2 have 0.125, metal3 and metal4 0.047 and metal5 0.029 ohm a square, and licon on n diffusion has 185, mcon 9.3, via1 4.5, via2 and via3 3.41 and via4 0.38 ohm a cut. It counts the cuts of each contact area by the kit's cut size and spacing." ""
    lappend lines "| part | geometry | ohm |" "|---|---|---|"
    foreach part [dict get $hand parts] {
        lassign $part name text ohm
        lappend lines "| $name | $text | [format %.3f $ohm] |"
    }
    lappend lines "| total | | [format %.3f [dict get $hand total]] |" ""
    set share [dict create]
    foreach part [dict get $hand parts] {
        dict set share [lindex $part 0] [expr {round(100.0 * [lindex $part 2] / [dict get $hand total])}]
    }
    lappend lines "The bank's feeders, tracks, jogs and exits take [dict get $share bank] % of the total, and the strips of the switch's fingers [expr {[dict get $share drain] + [dict get $share source]}] %." ""
    lappend lines "Each bank track is a ladder, reduced from its far end, with metal2 between the jogs. At each unit it has the jog, $pad_cuts via1 cuts of [format %.3f [dict get $hand pad]] ohm and the unit's exit of [format %.3f [dict get $hand exit]] ohm, which is $via2_cuts via2 cuts, 5.89 um of the 0.4 um metal3 island and $via3_cuts via3 cuts. The lower half gives [format %.3f [dict get $lower feeder]] ohm of feeder and [format %.3f [dict get $lower track]] ohm of track to its [dict get $lower units] units, and the upper half [format %.3f [dict get $upper feeder]] ohm and [format %.3f [dict get $upper track]] ohm to its [dict get $upper units] units. The two halves are in parallel from the source plate." ""
    lappend lines "The calculation counts metal5 alone in the riser and the trunk, because the extracted network joins the metal4 beneath them to the metal5 at only a few nodes. It leaves out the via4 under the drain plate, the metal3 source plate and the landings, each a few hundredths of an ohm." ""
    set agreement [expr {[wiring::agrees [dict get $hand total] $tool $hand_factor] ? "within" : "outside"}]
    lappend lines "Against the check's figure for path 0 in the table of paths, the hand calculation is a ratio of [format %.3f [expr {[dict get $hand total] / $tool}]], $agreement the factor of $hand_factor either way that tests/filter_wiring_test.tcl allows. A factor of 2 in either figure fails that test."

    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
    puts "filter_wiring: wrote $path"
}

# Read a check's command line: each flag sets its variable in the caller to
# 1, each valued option sets its variable to the next word, and the one word
# left is the netlist, which it returns
proc wiring::parse {arguments flags valued usage} {
    set netlist ""
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        set name [string range $word 2 end]
        if {[string range $word 0 1] eq "--" && $name in $flags} {
            upvar 1 $name flag
            set flag 1
        } elseif {[string range $word 0 1] eq "--" && $name in $valued} {
            if {![llength $arguments]} {
                error "$word needs a value"
            }
            upvar 1 $name value
            set arguments [lassign $arguments value]
        } elseif {[string index $word 0] eq "-" || $netlist ne ""} {
            error $usage
        } else {
            set netlist $word
        }
    }
    return $netlist
}

proc wiring::main {arguments} {
    variable root
    set usage "usage: filter_wiring.tcl ?--judge? ?--report FILE? ?--params FILE? ?--budget FILE? ?--sizing FILE? ?--run FOLDER? NETLIST"
    set judge 0
    set report ""
    set params [file join $root params npath_filter.tcl]
    set budget [file join $root params clock_budget.tcl]
    set sizing [file join $root doc sizing.md]
    set run [file join $root build checks filter_wiring]
    set netlist [wiring::parse $arguments {judge} {report params budget sizing run} $usage]
    if {$netlist eq ""} {
        error $usage
    }

    set settings [wiring::settings $params $budget $sizing]
    set figures [wiring::measure $netlist $settings $run]
    if {$report ne ""} {
        wiring::write_report $report $netlist $settings $figures
    }

    # count the misses
    set budget_ohm [dict get $settings wire_budget_ohm]
    set paths_over [llength [lmap item [dict get $figures paths] {expr {[dict get $item ohm] > $budget_ohm ? 1 : [continue]}}]]
    set wires_over [llength [lmap wire [dict get $figures wires] {expr {[dict get $wire ff] > [dict get $wire study] ? 1 : [continue]}}]]
    set summary "$paths_over of [llength [dict get $figures paths]] paths over $budget_ohm ohm, $wires_over of [llength [dict get $figures wires]] wires above the study's figures"
    if {!$judge} {
        puts "filter_wiring: measured, not judged: $summary"
        return 0
    }
    if {$paths_over || $wires_over} {
        puts "filter_wiring: FAIL: $summary"
        return 1
    }
    puts "filter_wiring: PASS: $summary"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {wiring::main $argv} status]} {
        puts "filter_wiring: FAIL: $status"
        exit 1
    }
    exit $status
}
