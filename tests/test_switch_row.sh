#!/usr/bin/env bash
# Switch row builder

set -u
cd "$(dirname "$0")/.."
. tests/lib.sh
magic_test tests/switch_row_test.tcl build/tests/switch_row.log
