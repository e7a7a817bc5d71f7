#!/usr/bin/env bash
# Parameter files

set -u
cd "$(dirname "$0")/.."
tclsh tests/params_test.tcl
