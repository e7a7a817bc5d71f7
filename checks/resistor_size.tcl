# Resistor size check, extraction

# Stands in where signoff's lvs does not compare resistor bodies. Extracts a
# resistor cell with ports a and b into $RES_RUN/extracted.spice as the
# subcircuit extracted a b vss, for checks/resistor_size.sh to simulate.
# Environment: RES_CELL, RES_LAYOUT (a .mag, or else a GDS), RES_RUN.
source [file join [file dirname [file normalize [info script]]] .. layout tile netlist.tcl]

proc size_fail {message} {
    puts "resistor_size: FAIL: $message"
    exit 1
}

proc extract_resistor {} {
    global env
    foreach name {RES_CELL RES_LAYOUT RES_RUN} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set cell $env(RES_CELL)
    set layout [file normalize $env(RES_LAYOUT)]
    set run [file normalize $env(RES_RUN)]
    if {![file readable $layout]} {
        error "layout $layout cannot be read"
    }
    file mkdir $run

    # read the layout
    if {[string match *.mag $layout]} {
        addpath [file dirname $layout]
    } elseif {[catch {gds read $layout} message]} {
        error "GDS $layout cannot be read: $message"
    }
    if {[lsearch [cellname list allcells] $cell] < 0 && ![file readable [file join [file dirname $layout] $cell.mag]]} {
        error "layout $layout has no cell $cell"
    }
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    set body [festoon::flat_netlist $run flat]
    if {![regexp {res_high_po} $body]} {
        error "the extracted $cell holds no res_high_po"
    }
    set handle [open [file join $run extracted.spice] w]
    puts $handle ".subckt extracted a b vss\n[string map {VSUBS vss} $body]\n.ends extracted"
    close $handle
}

if {[catch {extract_resistor} message]} {
    size_fail $message
}
puts "resistor_size: extracted"
quit -noprompt
