#!/usr/bin/env bash
# Resistor size check

set -u
cd "$(dirname "$0")/.."
. tests/lib.sh
cases=tests/cases/resistor_size
run=build/tests/resistor_size

# Run the check and compare its verdict and reason
expect() {
    local name=$1 verdict=$2 layout=$3 cell=$4 says=$5 output status ok=0
    output=$(checks/resistor_size.sh "$layout" "$cell" netlist/res_unit.spice "$run/$name" 2>&1)
    status=$?
    if [ "$verdict" = pass ]; then
        [ $status -eq 0 ] && printf '%s' "$output" | grep -q "PASS: .*$says" && ok=1
    else
        [ $status -ne 0 ] && printf '%s' "$output" | grep -q "FAIL: .*$says" && ok=1
    fi
    record "$name ($verdict)" $ok
}

echo "resistor size check"
expect built_unit pass build/gds/res_unit.gds res_unit "0.00 % apart"
expect body_longer_within pass $cases/longer_within/res_unit.mag res_unit "0.91 % apart"
expect body_longer_past fail $cases/longer_past/res_unit.mag res_unit "1.22 % apart"
expect no_resistor fail build/gds/tap_strip.gds tap_strip "holds no res_high_po"
expect missing_layout fail $cases/missing.mag res_unit "cannot be read"
expect garbled_layout fail tests/cases/deviceless_lvs/garbled.stream res_unit "has no cell res_unit"
finish
