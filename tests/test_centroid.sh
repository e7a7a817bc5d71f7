#!/usr/bin/env bash
# Centroid check

set -u
cd "$(dirname "$0")/.."
. tests/lib.sh
cases=tests/cases/centroid

# Run the check and compare its verdict and reason
expect() {
    local name=$1 verdict=$2 file=$3 says=$4 output status ok=0
    output=$(tclsh checks/centroid_check.tcl "$file" 2>&1)
    status=$?
    if [ "$verdict" = pass ]; then
        [ $status -eq 0 ] && printf '%s' "$output" | grep -q ": PASS: .*$says" && ok=1
    else
        [ $status -ne 0 ] && printf '%s' "$output" | grep -q "FAIL: .*$says" && ok=1
    fi
    record "$name ($verdict)" $ok
}

echo "centroid check"
expect "filter order" pass layout/tile/npath_order.txt "8 paths of 13 units, 15 edge sides each"
expect "balanced layout" pass $cases/balanced.mag "2 paths"
expect "offset at the tolerance" pass $cases/shifted_at_tolerance.mag "within 0.0100"
expect "offset just past the tolerance" fail $cases/shifted_past_tolerance.mag "0.0150 um from the centre"
expect "fewer units in the first path" fail $cases/fewer_units_first.mag "path 1 has 3 units, path 0 has 2"
expect "fewer units in the second path" fail $cases/fewer_units_second.mag "path 1 has 1 units, path 0 has 4"
expect "balanced table" pass $cases/table_balanced.txt "6 edge sides each"
expect "more edges in the first path" fail $cases/table_edges_first.txt "path 1 has 4 edges, path 0 has 8"
expect "more edges in the second path" fail $cases/table_edges_second.txt "path 1 has 8 edges, path 0 has 4"
expect "garbled table" fail $cases/table_garbled.txt "no path number"
expect "table with gap and channel" pass $cases/table_gap_channel.txt "8 paths of 13 units, 15 edge sides each, centroids within 0.0000"
expect "gap and channel left out" fail $cases/table_gap_channel_bare.txt "0.0544 um from the centre"
expect "channel just past the tolerance" fail $cases/table_gap_channel_past.txt "0.0106 um from the centre"
expect "fewer units in the first path, with gap and channel" fail $cases/table_gap_channel_fewer_first.txt "path 1 has 14 units, path 0 has 12"
expect "fewer units in the second path, with gap and channel" fail $cases/table_gap_channel_fewer_second.txt "path 1 has 12 units, path 0 has 13"
expect "more open sides in the first path" fail $cases/table_gap_channel_sides_first.txt "path 1 has 15 edges, path 0 has 16"
expect "more open sides in the second path" fail $cases/table_gap_channel_sides_second.txt "path 1 has 16 edges, path 0 has 15"
expect "garbled directive" fail $cases/table_gap_garbled.txt "garbled directive 'gap 2 3/0'"
expect "gap below the last row" fail $cases/table_gap_outside.txt "opens no gap between the 4 rows"
expect "missing table" fail $cases/missing.txt "cannot be read"
expect "garbled layout" fail $cases/garbled.mag "could not be read"
expect "file that is no layout" fail $cases/not_magic.mag "no Magic layout"
expect "missing file" fail $cases/missing.mag "cannot be read"
finish
