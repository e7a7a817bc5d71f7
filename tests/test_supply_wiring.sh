#!/usr/bin/env bash
# Switch row supply check

set -u
cd "$(dirname "$0")/.."
echo "switch row supply check"
tclsh tests/supply_wiring_test.tcl
