#!/usr/bin/env bash
# Phase driver scan

set -u
cd "$(dirname "$0")/.."
echo "phase driver scan"
tclsh tests/driver_test.tcl
