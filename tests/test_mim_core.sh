#!/usr/bin/env bash
# MiM core

set -u
cd "$(dirname "$0")/.."
. tests/lib.sh
magic_test tests/mim_core_test.tcl build/tests/mim_core.log
