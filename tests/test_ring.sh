#!/usr/bin/env bash
# Ring generator

set -u
cd "$(dirname "$0")/.."
. tests/lib.sh
mkdir -p build/tests
magic_batch tests/ring_test.tcl >build/tests/ring.log 2>&1
status=$?
grep -E '^  (pass|FAIL)|passed, .* failed' build/tests/ring.log
tail -n 1 build/tests/ring.log | grep -q '^[0-9]* passed, 0 failed$' && [ $status -eq 0 ]
