#!/usr/bin/env bash
# Deviceless LVS check

set -u
cd "$(dirname "$0")/.."
. tests/lib.sh
cases=tests/cases/deviceless_lvs
run=build/tests/deviceless_lvs
rm -rf "$run"
mkdir -p "$run"

# Run the check and compare its verdict with the expected one
expect() {
    local name=$1 verdict=$2 layout=$3 schematic=$4 says=$5
    local log="$run/$name.log" status ok=0
    LVS_CELL=tap_strip LVS_LAYOUT=$layout LVS_SCHEMATIC=$schematic LVS_RUN=$run/$name \
        magic_batch checks/deviceless_lvs.tcl >"$log" 2>&1
    status=$?
    if [ "$verdict" = pass ]; then
        [ $status -eq 0 ] && grep -q "deviceless_lvs: tap_strip: PASS" "$log" && ok=1
    else
        [ $status -ne 0 ] && grep -q "FAIL: .*$says" "$log" && ok=1
    fi
    record "$name ($verdict)" $ok
}

echo "deviceless LVS check"
expect clean pass build/gds/tap_strip.gds netlist/tap_strip.spice ""
expect clean_mag pass layout/leaf/tap_strip.mag netlist/tap_strip.spice ""
expect floating_metal fail $cases/floating_metal/tap_strip.mag netlist/tap_strip.spice "is no port"
expect wrong_port fail $cases/wrong_port/tap_strip.mag netlist/tap_strip.spice "ports differ"
expect with_device fail $cases/with_device/tap_strip.mag netlist/tap_strip.spice "layout holds"
expect with_subcell fail $cases/with_subcell/tap_strip.mag netlist/tap_strip.spice "subcells"
expect missing_layout fail $cases/missing.gds netlist/tap_strip.spice "cannot be read"
expect garbled_layout fail $cases/garbled.stream netlist/tap_strip.spice "no cell tap_strip"
expect schematic_device fail build/gds/tap_strip.gds $cases/schematic_device.spice "schematic holds"
expect schematic_other fail build/gds/tap_strip.gds $cases/schematic_other.spice "no subcircuit"
expect missing_schematic fail build/gds/tap_strip.gds $cases/missing.spice "cannot be read"
finish
