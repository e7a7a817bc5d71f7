#!/usr/bin/env bash
# Common-centroid order

set -u
cd "$(dirname "$0")/.."
. tests/lib.sh
cases=tests/cases/centroid
run=build/tests/centroid_order
rm -rf "$run"
mkdir -p "$run"

# Write a table again with the command in its header and compare it byte for byte
again() {
    local name=$1 table=$2 arguments ok=0
    arguments=$(sed -n 's/^# Written by tclsh layout\/tile\/centroid_order.tcl \(.*\); run it again rather than edit\.$/\1/p' "$table")
    if [ -n "$arguments" ] && tclsh layout/tile/centroid_order.tcl $arguments >"$run/$name.txt" 2>&1; then
        cmp -s "$run/$name.txt" "$table" && ok=1
    fi
    record "$name" $ok
}

# Write an order and run the check on it
passes() {
    local name=$1 says=$2 ok=0
    shift 2
    if tclsh layout/tile/centroid_order.tcl "$@" >"$run/$name.txt" 2>&1; then
        tclsh checks/centroid_check.tcl "$run/$name.txt" | grep -q ": PASS: .*$says" && ok=1
    fi
    record "$name" $ok
}

# Expect the generator to stop with a reason
stops() {
    local name=$1 says=$2 output ok=0
    shift 2
    if ! output=$(tclsh layout/tile/centroid_order.tcl "$@" 2>&1); then
        printf '%s' "$output" | grep -q "centroid_order: .*$says" && ok=1
    fi
    [ $ok = 1 ] || echo "        got: $output"
    record "$name (stops)" $ok
}

echo "centroid order"
again "filter order written again" layout/tile/npath_order.txt
again "gap and channel order written again" $cases/table_gap_channel.txt
passes "gap and channel order passes the check" "8 paths of 13 units, 15 edge sides each" 4 26 8 2 1 1/1 13 1/3
passes "gap alone passes the check" "4 paths of 6 units" 4 6 4 2 1 1/3
stops "filter's gap of 3/5" "no order exists with a gap of 3/5 above row 2 and a channel of 1/3 before column 13: a path's 13 units can lie in the rows only as 0/9/0/4, 4/0/9/0" 4 26 8 2 1 3/5 13 1/3
stops "garbled fraction" "gap '3-5' is no fraction" 4 26 8 2 1 3-5 13 1/3
stops "decimal for a fraction" "channel '0.33' is no fraction" 4 26 8 2 1 1/1 13 0.33
stops "zero fraction" "gap '0/5' is zero" 4 26 8 2 1 0/5 13 1/3
stops "zero denominator" "channel '1/0' has a zero denominator" 4 26 8 2 1 1/1 13 1/0
stops "negative fraction" "gap '-3/5' is negative" 4 26 8 2 1 -3/5 13 1/3
stops "units that do not share" "104 units do not share evenly among 7 paths" 4 26 7 2 1 1/1 13 1/3
stops "channel off the centre" "channel before column 12 is off the array's centre" 4 26 8 2 1 1/1 12 1/3
stops "channel without its width" "usage" 4 26 8 2 1 1/1 13
finish
