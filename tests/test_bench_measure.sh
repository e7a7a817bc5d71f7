#!/usr/bin/env bash
# Bench measurements

set -u
cd "$(dirname "$0")/.."
echo "bench measure"
tclsh tests/bench_measure_test.tcl
