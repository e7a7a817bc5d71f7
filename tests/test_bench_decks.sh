#!/usr/bin/env bash
# Bench decks on stand-ins

set -u
cd "$(dirname "$0")/.."
echo "bench decks"
tclsh tests/bench_decks_test.tcl
