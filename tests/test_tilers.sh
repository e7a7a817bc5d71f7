#!/usr/bin/env bash
# Tilers

set -u
cd "$(dirname "$0")/.."
. tests/lib.sh
magic_test tests/tilers_test.tcl build/tests/tilers.log
