#!/usr/bin/env bash
# Swing regulator drawing

set -u
cd "$(dirname "$0")/.."
. tests/lib.sh
echo "swing regulator drawing"
scratch=$PWD/build/tests/swing_regulator_draw

# Draw in a scratch tree that holds only the script, a parameter file and
# the schematic, because the script writes into the tree that holds it.
draw() {
    local name=$1 text=$2 schematic=${3:-$(cat netlist/swing_regulator.spice)}
    local tree=$scratch/$name
    rm -rf "$tree"
    mkdir -p "$tree/layout/leaf" "$tree/params" "$tree/netlist"
    cp layout/leaf/swing_regulator_draw.tcl "$tree/layout/leaf/"
    printf '%s\n' "$text" >"$tree/params/npath_filter.tcl"
    printf '%s\n' "$schematic" >"$tree/netlist/swing_regulator.spice"
    magic_batch "$tree/layout/leaf/swing_regulator_draw.tcl" >"$tree/draw.txt" 2>&1
    grep 'swing_regulator_draw:' "$tree/draw.txt" | sed 's/^/        /'
}
drawn() {
    grep -q 'swing_regulator_draw: 0 DRC rules broken' "$scratch/$1/draw.txt" \
        && grep -q 'swing_regulator_draw: wrote' "$scratch/$1/draw.txt" \
        && test -s "$scratch/$1/layout/leaf/swing_regulator_core.mag"
}
failed_with() {
    grep -q "swing_regulator_draw: FAIL.*$2" "$scratch/$1/draw.txt" && ! test -e "$scratch/$1/layout/leaf/swing_regulator_core.mag"
}

# draw at the present sizes
draw present "$(cat params/npath_filter.tcl)"
drawn present
record "the present sizes are drawn with no DRC rule broken" $((1 - $?))

# refuse bad parameters
draw missing "$(grep -v '^set regulator_pass_fingers ' params/npath_filter.tcl)"
failed_with missing "no number for regulator_pass_fingers"
record "a missing pass pfet size stops the drawing" $((1 - $?))
draw garbled "$(sed 's/^set regulator_reference_um .*/set regulator_reference_um 5.5um/' params/npath_filter.tcl)"
failed_with garbled "no number for regulator_reference_um"
record "a garbled reference length stops the drawing" $((1 - $?))
draw long "$(sed 's/^set regulator_rail_cap_units .*/set regulator_rail_cap_units 40/' params/npath_filter.tcl)"
failed_with long "longer than the 326.800 um that the switch row holds"
record "a rail capacitor too long for the switch row stops the drawing" $((1 - $?))
draw stranger "$(cat params/npath_filter.tcl)" "$(sed 's/^\.ends swing_regulator/XEXTRA rail vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=1\n&/' netlist/swing_regulator.spice)"
failed_with stranger "holds XEXTRA, which the layout does not draw"
record "a schematic device that the layout does not draw stops the drawing" $((1 - $?))
finish
