# LVS of a cell without devices

# Stands in for signoff's lvs on cells that hold no device, which signoff
# refuses. Run it in Magic with these variables in the environment:
#   LVS_CELL       cell name
#   LVS_LAYOUT     its .mag, or else its GDS
#   LVS_SCHEMATIC  its SPICE schematic
#   LVS_RUN        an empty folder for the extraction
# It passes when both views hold no device, the port names agree, and every
# net of the layout is a port.

proc lvs_fail {cell message} {
    puts "deviceless_lvs: $cell: FAIL: $message"
    exit 1
}

# Read the schematic's ports and count its devices
proc schematic_view {cell path} {
    if {![file readable $path]} {
        lvs_fail $cell "schematic $path cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set ports {}
    set devices 0
    set inside 0
    set found 0
    foreach line [split [string map {"\n+" " "} $text] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {[lindex $words 1] eq $cell} {
                set ports [lrange $words 2 end]
                set inside 1
                set found 1
            }
        } elseif {$keyword eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $keyword 0] ne "."} {
            incr devices
        }
    }
    if {!$found} {
        lvs_fail $cell "schematic $path has no subcircuit $cell"
    }
    return [list $ports $devices]
}

# Extract the layout and read its .ext
proc layout_view {cell path run} {
    if {![file readable $path]} {
        lvs_fail $cell "layout $path cannot be read"
    }
    if {![string match *.mag $path]} {
        if {[catch {gds read $path} message]} {
            lvs_fail $cell "GDS $path cannot be read: $message"
        }
        if {[lsearch [cellname list allcells] $cell] < 0} {
            lvs_fail $cell "GDS $path has no cell $cell"
        }
    } else {
        addpath [file dirname $path]
    }
    if {[catch {load $cell} message]} {
        lvs_fail $cell "layout $path cannot be loaded: $message"
    }
    select top cell
    lassign [box values] x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        lvs_fail $cell "layout $path holds nothing in $cell"
    }
    if {[llength [cellname list children $cell]] > 0} {
        lvs_fail $cell "$cell has subcells, and this check reads flat cells only"
    }

    # extract in the run folder
    extract path $run
    extract no all
    extract all
    set ext [file join $run $cell.ext]
    if {![file readable $ext]} {
        lvs_fail $cell "extraction wrote no $ext"
    }
    set handle [open $ext]
    set lines [split [read $handle] "\n"]
    close $handle

    # collect ports, nets and devices
    set ports {}
    set nets {}
    set devices 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            port { lappend ports [string trim [lindex $words 1] "\""] }
            node - substrate { lappend nets [string trim [lindex $words 1] "\""] }
            device - fet { incr devices }
        }
    }
    return [list [lsort -unique $ports] [lsort -unique $nets] $devices]
}

proc main {} {
    global env
    foreach name {LVS_CELL LVS_LAYOUT LVS_SCHEMATIC LVS_RUN} {
        if {![info exists env($name)] || $env($name) eq ""} {
            lvs_fail ? "$name is not set"
        }
    }
    set cell $env(LVS_CELL)
    set run [file normalize $env(LVS_RUN)]
    file mkdir $run

    # compare the views
    lassign [schematic_view $cell $env(LVS_SCHEMATIC)] schematic_ports schematic_devices
    lassign [layout_view $cell [file normalize $env(LVS_LAYOUT)] $run] layout_ports layout_nets layout_devices
    if {$schematic_devices > 0} {
        lvs_fail $cell "the schematic holds $schematic_devices devices; use signoff's lvs"
    }
    if {$layout_devices > 0} {
        lvs_fail $cell "the layout holds $layout_devices devices and the schematic none"
    }
    if {[lsort -unique $schematic_ports] ne $layout_ports} {
        lvs_fail $cell "ports differ: schematic {$schematic_ports}, layout {$layout_ports}"
    }
    foreach net $layout_nets {
        if {[lsearch -exact $layout_ports $net] < 0} {
            lvs_fail $cell "net $net of the layout is no port"
        }
    }
    puts "deviceless_lvs: $cell: PASS: ports {$layout_ports}, no device, no other net"
}

# Fail on any error, so that a crash is never a pass
if {[catch {main} message]} {
    lvs_fail ? "check stopped: $message"
}
quit -noprompt
