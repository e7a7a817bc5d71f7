#!/usr/bin/env bash
# Resistor size check

# Compares the resistance of a drawn resistor cell with its schematic at the
# typical corner, within 1 %, the size tolerance of signoff's lvs.
#   checks/resistor_size.sh LAYOUT CELL SCHEMATIC RUN
set -u
layout=$1 cell=$2 schematic=$3 run=$4
: "${PDK_ROOT:?PDK_ROOT is not set}"
pdk=${PDK:-sky130A}
root=$(cd "$(dirname "$0")/.." && pwd)
rm -rf "$run"
mkdir -p "$run"
run=$(cd "$run" && pwd)

# extract the layout
RES_CELL=$cell RES_LAYOUT=$layout RES_RUN=$run \
    magic -dnull -noconsole -rcfile "$PDK_ROOT/$pdk/libs.tech/magic/$pdk.magicrc" \
    "$root/checks/resistor_size.tcl" </dev/null >"$run/extract.txt" 2>&1
if ! grep -q '^resistor_size: extracted' "$run/extract.txt"; then
    grep '^resistor_size:' "$run/extract.txt" || echo "resistor_size: FAIL: extraction of $cell stopped"
    exit 1
fi
if [ ! -r "$schematic" ]; then
    echo "resistor_size: FAIL: schematic $schematic cannot be read"
    exit 1
fi

# simulate both at the typical corner
cat >"$run/size.sp" <<DECK
Resistor size
.include $run/extracted.spice
.include $(cd "$(dirname "$schematic")" && pwd)/$(basename "$schematic")
Xdrawn drawn 0 0 extracted
Xschematic schematic 0 0 $cell
Vdrawn drawn 0 0.1
Vschematic schematic 0 0.1
.control
op
let drawn_ohm = 0.1 / (-i(vdrawn))
let schematic_ohm = 0.1 / (-i(vschematic))
print drawn_ohm
print schematic_ohm
.endc
.end
DECK
if ! figures=$(tclsh "$root/sizing/sizing.tcl" deck tt "$run/size.sp" -- drawn_ohm schematic_ohm 2>&1); then
    echo "resistor_size: FAIL: $figures"
    exit 1
fi
drawn=$(printf '%s\n' "$figures" | sed -n 's/^drawn_ohm = //p')
schematic_ohm=$(printf '%s\n' "$figures" | sed -n 's/^schematic_ohm = //p')

# judge within 1 %
tclsh <<JUDGE
set error [expr {abs($drawn / $schematic_ohm - 1.0) * 100.0}]
if {\$error > 1.0} {
    puts "resistor_size: $cell: FAIL: drawn [format %.2f $drawn] ohm against schematic [format %.2f $schematic_ohm] ohm, [format %.2f \$error] % apart (limit 1 %)"
    exit 1
}
puts "resistor_size: $cell: PASS: drawn [format %.2f $drawn] ohm against schematic [format %.2f $schematic_ohm] ohm, [format %.2f \$error] % apart"
JUDGE
