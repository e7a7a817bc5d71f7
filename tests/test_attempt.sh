#!/usr/bin/env bash
# Fourth attempt on clock power

set -u
cd "$(dirname "$0")/.."
echo "fourth attempt"
tclsh tests/attempt_test.tcl
