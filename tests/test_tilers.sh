#!/usr/bin/env bash
# Tilers

set -u
cd "$(dirname "$0")/.."
. tests/lib.sh
mkdir -p build/tests
magic_batch tests/tilers_test.tcl >build/tests/tilers.log 2>&1
status=$?
grep -E '^  (pass|FAIL)|^        |passed, .* failed' build/tests/tilers.log
tail -n 1 build/tests/tilers.log | grep -q '^[0-9]* passed, 0 failed$' && [ $status -eq 0 ]
