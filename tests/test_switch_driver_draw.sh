#!/usr/bin/env bash
# Switch driver drawing

set -u
cd "$(dirname "$0")/.."
. tests/lib.sh
echo "switch driver drawing"
scratch=$PWD/build/tests/switch_driver_draw

# Draw in a scratch tree that holds only the script and a parameter file,
# because the script writes into the tree that holds it.
draw() {
    local name=$1 text=$2
    local tree=$scratch/$name
    rm -rf "$tree"
    mkdir -p "$tree/layout/leaf" "$tree/netlist" "$tree/params"
    cp layout/leaf/switch_driver_draw.tcl "$tree/layout/leaf/"
    [ -n "$text" ] && printf '%s\n' "$text" >"$tree/params/npath_filter.tcl"
    magic_batch "$tree/layout/leaf/switch_driver_draw.tcl" >"$tree/draw.txt" 2>&1
    grep 'switch_driver_draw:' "$tree/draw.txt" | sed 's/^/        /'
}
sizes() {
    printf 'set driver_first_fingers %s\nset driver_last_fingers %s\nset driver_nfet_finger_um 1.0\nset driver_first_pfet_um %s\nset driver_last_pfet_um %s\n' "$@"
}
drawn() {
    grep -q 'switch_driver_draw: 0 DRC rules broken' "$scratch/$1/draw.txt" \
        && grep -q 'switch_driver_draw: wrote' "$scratch/$1/draw.txt" \
        && test -s "$scratch/$1/layout/leaf/switch_driver_core.mag"
}
failed_with() {
    grep -q "switch_driver_draw: FAIL.*$2" "$scratch/$1/draw.txt" && ! test -e "$scratch/$1/layout/leaf/switch_driver_core.mag"
}
reads_back() {
    tclsh <<TCL
source sizing/spec.tcl
source sizing/area.tcl
source sizing/driver.tcl
set sizes [driver::netlist_sizes $scratch/$1/netlist/switch_driver.spice]
exit [expr {[dict get \$sizes first_fingers] == $2 && [dict get \$sizes last_fingers] == $3
    && [dict get \$sizes first_pfet_um] == $4 && [dict get \$sizes last_pfet_um] == $5 ? 0 : 1}]
TCL
}

# draw at several sizes
draw narrow_last "$(sizes 2 12 2.25 2.0)"
drawn narrow_last && reads_back narrow_last 2 12 2.25 2.0
record "a last stage of narrower pfets is drawn clean and its schematic reads back" $((1 - $?))
draw wide_last "$(sizes 2 12 2.25 2.75)"
drawn wide_last && reads_back wide_last 2 12 2.25 2.75
record "a last stage of wider pfets is drawn clean and its schematic reads back" $((1 - $?))
draw one_finger "$(sizes 1 8 2.25 2.25)"
drawn one_finger && reads_back one_finger 1 8 2.25 2.25
record "a first stage of one finger is drawn clean" $((1 - $?))

# refuse bad parameters
draw missing ""
failed_with missing "cannot read"
record "a missing parameter file stops the drawing" $((1 - $?))
draw garbled "$(sizes 2 twelve 2.25 2.0)"
failed_with garbled "no number for driver_last_fingers"
record "a garbled size stops the drawing" $((1 - $?))
draw partial "set driver_first_fingers 2"
failed_with partial "no number for driver_last_fingers"
record "a parameter file without the driver's sizes stops the drawing" $((1 - $?))
finish
