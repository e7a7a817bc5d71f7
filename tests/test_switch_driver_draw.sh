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

supplies() {
    local netlist=$scratch/$1/netlist/switch_driver.spice
    grep -q '^\.subckt switch_driver in out vdd_drv rail vss$' "$netlist" \
        && grep -q '^XP1 mid in vdd_drv vdd_drv ' "$netlist" && grep -q '^XP2 out mid rail rail ' "$netlist" \
        && grep -q '^XN1 mid in vss vss ' "$netlist" && grep -q '^XN2 out mid vss vss ' "$netlist"
}
wells_apart() {
    awk '/^<< / { layer = $2; next }
        /^rect / && layer == "nwell" { n++; x0[n] = $2; x1[n] = $4 }
        END { if (n != 2) exit 1; gap = (x0[2] > x1[1] ? x0[2] - x1[1] : x0[1] - x1[2]) * 0.005; exit gap >= 1.27 - 1e-9 ? 0 : 1 }' \
        "$scratch/$1/layout/leaf/switch_driver_core.mag"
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
draw largest "$(sizes 6 40 3.5 3.5)"
drawn largest && reads_back largest 6 40 3.5 3.5
record "the largest driver, 6 and 40 fingers with pfets of 3.5 um, is drawn clean" $((1 - $?))
draw smallest "$(sizes 1 6 1.0 1.0)"
drawn smallest && reads_back smallest 1 6 1.0 1.0
record "the smallest driver, 1 and 6 fingers with pfets of 1.0 um, is drawn clean" $((1 - $?))

# check the two supplies
supplies narrow_last
record "the first stage runs from vdd_drv and the last stage from rail" $((1 - $?))
wells_apart narrow_last && wells_apart largest && wells_apart one_finger
record "each stage stands in its own n-well, 1.27 um from the other" $((1 - $?))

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
draw fractional "$(sizes 2.5 12 2.25 2.0)"
failed_with fractional "whole number of fingers"
record "a fractional finger count stops the drawing" $((1 - $?))
finish
