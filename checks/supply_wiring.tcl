# Switch row supply check

# Measures the resistance that each phase driver of the switch row sees on
# its three supplies in the row's netlist as extracted with resistance. For
# each driver and supply it keeps the supply's resistor lines alone, ties
# the supply's source to ground and the driver's terminals on the supply
# together, and reads that tie's voltage for 1 A with ngspice. The source of
# rail is the swing regulator's pass pfet, and the sources of vdd_drv and
# vss are the row's ports. The driver's terminals are those of its last
# stage on rail and vss and those of its first stage on vdd_drv. It prints
# every figure and exits 0.
#   tclsh checks/supply_wiring.tcl ?--run FOLDER? ?--drivers N? NETLIST
source [file join [file dirname [file normalize [info script]]] filter_wiring.tcl]
namespace eval supply {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable pass_gate xregulator_ng
}

# Source and driver terminals of a supply, for driver k
proc supply::parts {netlist supply k} {
    variable pass_gate
    switch -- $supply {
        rail { set wanted [list pfet xdriver${k}_mid] }
        vdd_drv { set wanted [list pfet pulse$k] }
        vss { set wanted [list nfet xdriver${k}_mid] }
        default { error "no supply $supply, only rail, vdd_drv and vss" }
    }
    lassign $wanted kind gate
    set feed [expr {$supply eq "rail" ? {} : [list $supply]}]
    set loads {}
    foreach device [dict get $netlist devices] {
        set model [dict get $device model]
        set nodes [dict get $device nodes]
        if {[llength $nodes] != 4 || ![string match "*_${kind}_*" $model]} continue
        set gate_net [wiring::net [lindex $nodes 1]]
        foreach node [list [lindex $nodes 0] [lindex $nodes 2]] {
            if {[wiring::net $node] ne $supply} continue
            if {$gate_net eq $gate} {
                lappend loads $node
            } elseif {$supply eq "rail" && $kind eq "pfet" && $gate_net eq $pass_gate} {
                lappend feed $node
            }
        }
    }
    if {![llength $loads]} {
        error "driver $k has no ${kind} with its gate on $gate and a terminal on $supply"
    }
    if {![llength $feed]} {
        error "$supply has no source, no pfet with its gate on $pass_gate"
    }
    return [dict create feed [lsort -unique $feed] loads [lsort -unique $loads]]
}

# Write the deck of one driver and supply into its run folder
proc supply::write_deck {netlist supply k parts folder} {
    set resistors [dict get $netlist resistors]
    if {![dict exists $resistors $supply]} {
        error "$supply is on no resistor line of [dict get $netlist path]"
    }
    file delete -force $folder
    file mkdir $folder
    set lines [list "Supply $supply of driver $k" "" "* wiring of $supply from [dict get $netlist path]"]
    lappend lines {*}[dict get $resistors $supply]

    # Tie each node once, because two sources across one node pair form a
    # loop that ngspice cannot solve.
    lappend lines "" "* source ties"
    set index 0
    foreach node [dict get $parts feed] {
        lappend lines "Vfeed$index $node 0 0"
        incr index
    }
    lappend lines "" "* driver ties"
    set index 0
    foreach node [dict get $parts loads] {
        lappend lines "Vload$index $node drive 0"
        incr index
    }
    lappend lines "" "* 1 A into the driver's tie" "Idrive 0 drive 1" "" ".op" ".end"
    wiring::write_run $folder $lines
}

# Resistance of every driver on every supply, printing each figure
proc supply::measure {netlist_path drivers run} {
    puts "supply_wiring: reading $netlist_path"
    set netlist [wiring::read_netlist $netlist_path]
    set figures {}
    for {set k 0} {$k < $drivers} {incr k} {
        set row [dict create driver $k]
        foreach supply {rail vdd_drv vss} {
            set parts [supply::parts $netlist $supply $k]
            set folder [file join $run driver$k $supply]
            supply::write_deck $netlist $supply $k $parts $folder
            dict set row $supply [wiring::simulate $folder drive]
        }
        puts "supply_wiring: driver $k: rail [format %.3f [dict get $row rail]] ohm, vdd_drv [format %.3f [dict get $row vdd_drv]] ohm, vss [format %.3f [dict get $row vss]] ohm"
        lappend figures $row
    }
    return $figures
}

proc supply::main {arguments} {
    variable root
    set usage "usage: supply_wiring.tcl ?--run FOLDER? ?--drivers N? NETLIST"
    set run [file join $root build checks supply_wiring]
    set drivers 8
    set netlist [wiring::parse $arguments {} {run drivers} $usage]
    if {$netlist eq "" || ![string is integer -strict $drivers] || $drivers < 1} {
        error $usage
    }
    supply::measure $netlist $drivers $run
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {supply::main $argv} status]} {
        puts "supply_wiring: FAIL: $status"
        exit 1
    }
    exit $status
}
