#!/usr/bin/env bash
# Deck command runs at once

set -u
cd "$(dirname "$0")/.."
source tests/lib.sh
folder=build/tests/deck_command
rm -rf "$folder" build/sizing/deck/ron/fast
mkdir -p "$folder"

echo "two seeds of one deck and corner at once"
for seed in 101 102; do
    tclsh sizing/sizing.tcl deck fast sizing/decks/ron.sp width=5 gate_v=1.95 seed=$seed -- ron_w \
        >"$folder/seed_$seed.txt" 2>&1 &
done
wait
first=$(sed -n 's/^ron_w = //p' "$folder/seed_101.txt")
second=$(sed -n 's/^ron_w = //p' "$folder/seed_102.txt")
record "the first seed prints its figure" "$([ -n "$first" ] && echo 1)"
record "the second seed prints its figure" "$([ -n "$second" ] && echo 1)"
record "the two seeds draw two samples" "$([ -n "$first" ] && [ "$first" != "$second" ] && echo 1)"
[ -n "$first" ] || cat "$folder/seed_101.txt"
[ -n "$second" ] || cat "$folder/seed_102.txt"

echo "a repeated command keeps its run"
again=$(tclsh sizing/sizing.tcl deck fast sizing/decks/ron.sp width=5 gate_v=1.95 seed=101 -- ron_w | sed -n 's/^ron_w = //p')
record "the kept run gives the same figure" "$([ "$again" = "$first" ] && echo 1)"
record "each seed has a folder of its own" "$([ "$(ls build/sizing/deck/ron/fast | wc -l)" = 2 ] && echo 1)"

echo "bad settings"
tclsh sizing/sizing.tcl deck fast sizing/decks/ron.sp width -- ron_w >"$folder/garbled.txt" 2>&1
record "a setting without a value stops with a clear error" \
    "$([ $? -ne 0 ] && grep -q "is not name=value" "$folder/garbled.txt" && echo 1)"
tclsh sizing/sizing.tcl deck nokit sizing/decks/ron.sp width=5 -- ron_w >"$folder/corner.txt" 2>&1
record "a corner outside the specification stops" \
    "$([ $? -ne 0 ] && grep -q "not in the specification" "$folder/corner.txt" && echo 1)"
finish
