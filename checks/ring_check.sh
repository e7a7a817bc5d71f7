#!/usr/bin/env bash
# Guard ring check of the library

# Runs checks/ring_check.tcl on every cell of signoff/festoon.toml, or of the
# file in RING_CONFIG, but the tap strip, which is signed off without a ring.
# Logs go to build/log.

set -u
cd "$(dirname "$0")/.."
: "${PDK_ROOT:?PDK_ROOT is not set}"
PDK=${PDK:-sky130A}
config=${RING_CONFIG:-signoff/festoon.toml}

# Read the cell list and the layout pattern
# Read only the one-line forms, and fail on any other, so that a change of
# the file's layout cannot shrink the list without notice.
line=$(grep -E '^cells *= *\[.*\] *$' "$config" 2>/dev/null)
pattern=$(sed -n 's/^layout *= *"\(.*\)" *$/\1/p' "$config" 2>/dev/null)
if [ "$(printf '%s\n' "$line" | grep -c .)" -ne 1 ] || [ "$(printf '%s\n' "$pattern" | grep -c .)" -ne 1 ]; then
    echo "ring_check: FAIL: $config has no single one-line cells = [...] and layout = \"...\""
    exit 1
fi
cells=$(printf '%s\n' "$line" | sed 's/^[^[]*\[//; s/\].*$//' | tr ',' '\n' | tr -d ' "' | grep -v '^tap_strip$' | grep .)
if [ -z "$cells" ]; then
    echo "ring_check: FAIL: $config lists no cell with a ring"
    exit 1
fi

# Check each cell
mkdir -p build/log
failed=0
for cell in $cells; do
    layout=${pattern//\{cell\}/$cell}
    log=build/log/ring_check_$cell.txt
    RING_CELL=$cell RING_LAYOUT=$layout RING_RUN=build/checks/$cell/ring_check \
        magic -dnull -noconsole -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc" \
        checks/ring_check.tcl </dev/null >"$log" 2>&1
    status=$?
    if [ $status -eq 0 ] && grep -q "^ring_check: $cell: PASS" "$log"; then
        grep "^ring_check: $cell: PASS" "$log"
    else
        grep "^ring_check: .*FAIL" "$log" ||
            echo "ring_check: $cell: FAIL: the check ended with status $status and no PASS line, see $log"
        failed=$((failed + 1))
    fi
done
count=$(printf '%s\n' "$cells" | wc -l)
echo "ring_check: $((count - failed)) of $count cells passed"
[ $failed -eq 0 ]
