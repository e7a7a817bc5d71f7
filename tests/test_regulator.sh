#!/usr/bin/env bash
# Swing regulator measures

set -u
cd "$(dirname "$0")/.."
echo "swing regulator measures"
tclsh tests/regulator_test.tcl
