#!/usr/bin/env bash
# Attempts at the attenuation at LO = 100 MHz

# Runs the schematic filter's long-form bench at LO = 100 and 200 MHz with
# each pulse k held from tap k to tap k + span, for spans of 1 (the design),
# 2, 3 and 4 eighths of the period:
#   bash benches/lo100_attempts.sh [corner ...]
# Each attempt's schematic and configuration go to build/lo100/span_N/.

set -eu
cd "$(dirname "$0")/.."
corners=${*:-tt slow_lowrc}

for span in 1 2 3 4; do
    folder=build/lo100/span_$span
    echo "lo100_attempts: span $span"
    rm -rf "$folder"
    mkdir -p "$folder"
    cp netlist/*.spice "$folder"/

    # move the late input of every pulse gate to tap k + span
    for phase in 0 1 2 3 4 5 6 7; do
        late=$(( (phase + span) % 8 ))
        sed -i "s/^Xnor$phase tap\[[0-7]\] /Xnor$phase tap[$late] /" "$folder/switch_row.spice"
    done
    grep -q "^Xnor0 tap\[$(( span % 8 ))\] " "$folder/switch_row.spice" || { echo "lo100_attempts: the pulse gates were not rewired"; exit 1; }

    # configuration on the attempt's schematics
    sed -e "s#^schematic = .*#schematic = \"$folder/{cell}.spice\"#" \
        -e "s#^include = \[\"signoff/festoon.limits.toml\", \"signoff/festoon.\$form.toml\"\]#include = [\"signoff/festoon.limits.toml\"]\nname = \"lo100_span_$span\"#" \
        signoff/festoon.toml | awk '/^\[\[fault\]\]/ {exit} {print}' > "$folder/festoon.toml"

    for corner in $corners; do
        signoff sim "$folder/festoon.toml" filter --schematic --corner "$corner" -D form=long | grep '^filter' | sed "s/^/span $span: /"
    done
done
