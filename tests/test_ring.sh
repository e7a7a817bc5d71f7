#!/usr/bin/env bash
# Ring generator

set -u
cd "$(dirname "$0")/.."
. tests/lib.sh
magic_test tests/ring_test.tcl build/tests/ring.log
