#!/usr/bin/env bash
# Guard ring check

set -u
cd "$(dirname "$0")/.."
. tests/lib.sh
cases=tests/cases/ring_check
run=build/tests/ring_check
rm -rf "$run"
mkdir -p "$run"

# Run the check and compare its verdict with the expected one
expect() {
    local name=$1 verdict=$2 cell=$3 layout=$4 says=$5
    local log="$run/$name.log" status ok=0
    RING_CELL=$cell RING_LAYOUT=$layout RING_RUN=$run/$name \
        magic_batch checks/ring_check.tcl >"$log" 2>&1
    status=$?
    if [ "$verdict" = pass ]; then
        [ $status -eq 0 ] && grep -q "ring_check: $cell: PASS" "$log" && ok=1
    else
        [ $status -ne 0 ] && grep -q "ring_check: $cell: FAIL: .*$says" "$log" && ok=1
    fi
    record "$name ($verdict)" $ok
}

# Run the check without RING_LAYOUT
layout_unset() {
    local log="$run/unset.log" status ok=0
    (unset RING_LAYOUT; RING_CELL=closed RING_RUN=$run/unset magic_batch checks/ring_check.tcl) >"$log" 2>&1
    status=$?
    [ $status -ne 0 ] && grep -q "ring_check: closed: FAIL: RING_LAYOUT is not set" "$log" && ok=1
    record "layout unset (fail)" $ok
}

# Copy the built switch with one strip of its bottom row left out
# Keep the path on the first strip's use line, because the uses after it
# take their folder from it.
without_strip() {
    local folder=$run/without_strip
    mkdir -p "$folder"
    awk '/^use tap_strip +tap_strip_2$/ { skip = 3; next } skip > 0 { skip--; next } { print }' \
        build/mag/nfet_switch.mag >"$folder/nfet_switch.mag"
    if cmp -s build/mag/nfet_switch.mag "$folder/nfet_switch.mag"; then
        echo "  note  build/mag/nfet_switch.mag has no use tap_strip_2" >&2
    fi
    echo "$folder/nfet_switch.mag"
}

echo "ring check on built cells"
expect switch pass nfet_switch build/gds/nfet_switch.gds ""
expect mim pass mim_unit build/gds/mim_unit.gds ""
expect switch_mag pass nfet_switch build/mag/nfet_switch.mag ""
expect switch_without_strip fail nfet_switch "$(without_strip)" "the ring is open"
expect strip_alone fail tap_strip build/gds/tap_strip.gds "the ring is open"

echo "ring check on drawn cases"
expect closed pass closed $cases/closed.mag ""
expect strip_missing fail strip_missing $cases/strip_missing.mag "the ring is open"
expect gap_smallest fail gap_smallest $cases/gap_smallest.mag "the ring is open"
expect corner_overlap pass corner_overlap $cases/corner_overlap.mag ""
expect corner_touch fail corner_touch $cases/corner_touch.mag "the ring is open"
expect no_ring fail no_ring $cases/no_ring.mag "no substrate tap"
expect no_device fail no_device $cases/no_device.mag "no device"
expect device_inside_edge pass device_inside_edge $cases/device_inside_edge.mag ""
expect device_across fail device_across $cases/device_across.mag "mimcap at (2.165, 0.000) to (2.345, 0.500) um crosses the ring tap (1 of 6 shapes)"
expect device_outside fail device_outside $cases/device_outside.mag "ndiff at (2.820, 0.000) to (3.000, 0.500) um lies outside the ring (1 of 6 shapes)"
expect mim_outside fail mim_outside $cases/mim_outside.mag "mimcap at .* lies outside the ring"
expect resistor_outside fail resistor_outside $cases/resistor_outside.mag "ppolyres at .* lies outside the ring"
expect nwell_outside fail nwell_outside $cases/nwell_outside.mag "nwell at .* lies outside the ring"
expect metal_outside pass metal_outside $cases/metal_outside.mag ""
expect two_rings pass two_rings $cases/two_rings.mag ""
expect open_second_ring fail open_second_ring $cases/open_second_ring.mag "nmos at (5.200, 0.000) to (5.350, 0.500) um lies outside the ring (5 of 10 shapes)"

echo "ring check on bad input"
expect missing_file fail closed $cases/missing.mag "cannot be read"
expect garbled_mag fail garbled $cases/garbled.mag "format error"
expect garbled_stream fail garbled $cases/garbled.stream "reading .* reported"
expect wrong_cell fail mim_unit build/gds/nfet_switch.gds "has no cell mim_unit"
expect misnamed_mag fail other $cases/closed.mag "holds no cell other"
expect missing_subcell fail missing_subcell $cases/missing_subcell.mag "reported: File .*no_such_core.mag couldn't be read"
layout_unset

# Run the library runner on a configuration
runner() {
    local name=$1 verdict=$2 config=$3 says=$4
    local log="$run/runner_$name.log" status ok=0
    RING_CONFIG=$config bash checks/ring_check.sh >"$log" 2>&1
    status=$?
    if [ "$verdict" = pass ]; then
        [ $status -eq 0 ] && ! grep -q "FAIL" "$log" && grep -q "cells passed" "$log" && ok=1
    else
        [ $status -ne 0 ] && grep -q "FAIL: .*$says" "$log" && ok=1
    fi
    record "runner $name ($verdict)" $ok
}

echo "ring check runner"
runner project pass signoff/festoon.toml ""
runner missing_cell fail $cases/missing_cell.toml "no_such_cell.gds cannot be read"
runner only_strip fail $cases/only_strip.toml "lists no cell with a ring"
runner no_cells fail $cases/no_cells.toml "no single one-line cells"
runner missing_config fail $cases/missing.toml "no single one-line cells"

# Known misses, which pass although the ring is not sound
# The check reads shapes only. It does not ask for contacts, it lets pwell lie
# anywhere, and Magic paints a diffusion drawn over the tap in place of the
# tap, so a partial overlap only thins the ring.
echo "ring check known misses"
expect uncontacted pass uncontacted $cases/uncontacted.mag ""
expect pwell_outside pass pwell_outside $cases/pwell_outside.mag ""
expect diffusion_over_tap pass diffusion_over_tap $cases/diffusion_over_tap.mag ""
finish
