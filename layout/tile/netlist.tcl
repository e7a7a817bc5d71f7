# Flat extraction

namespace eval festoon {}

# Extract the edit cell, already flat, with every capacitance into
# run/name.spice, and return the netlist's text
proc festoon::flat_netlist {run name} {
    select top cell
    extract path $run
    extract all
    ext2spice cthresh 0
    set netlist [file join $run $name.spice]
    ext2spice -p $run -o $netlist
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    return $text
}
