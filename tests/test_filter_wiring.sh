#!/usr/bin/env bash
# Filter wiring check

set -u
cd "$(dirname "$0")/.."
echo "filter wiring check"
tclsh tests/filter_wiring_test.tcl
