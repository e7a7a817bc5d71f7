#!/usr/bin/env bash
# Swing regulator start-up check

set -u
cd "$(dirname "$0")/.."
echo "swing regulator start-up check"
tclsh tests/regulator_startup_test.tcl
