#!/usr/bin/env bash
# Bench taps writer

set -u
cd "$(dirname "$0")/.."
echo "bench taps"
tclsh tests/bench_taps_test.tcl
