#!/usr/bin/env bash
# Sizing script

set -u
cd "$(dirname "$0")/.."
echo "sizing script"
tclsh tests/sizing_test.tcl
