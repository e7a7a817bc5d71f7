# festoon-path

festoon-path is a SKY130 library of layout primitives drawn in Magic, and the two blocks built from them: an 8-path passive bandpass filter and the 8-phase DLL clock generator that drives it. The filter is a tunable channel filter for an RF front end, on chip in place of a SAW part. Its centre frequency follows the clock from 100 MHz to 200 MHz.

The plan is the architecture document in the shared folder that stands beside this repository. docs/review.md lists the faults found in the plan's review and the test or run that covers each.

## Cells

| cell | kind | ports | state |
|---|---|---|---|
| tap_strip | leaf | vss | drawn, building block of every guard ring |
| nfet_switch | leaf | d, g, s, vss | drawn, four 5 um fingers of nfet_01v8 at L = 0.15 um inside a ring |
| mim_unit | leaf | top, vss | drawn, a 30 um cap_mim_m3_1 under a 30 um cap_mim_m3_2 inside a ring |

A leaf is drawn as a core in layout/leaf/. The ring generator in layout/tile/ring.tcl places the core inside a closed ring of tap strips, and the ringed cell is the one that is signed off. The tap strip is signed off alone. The schematics in netlist/ are written apart from the layout.

The top plate of each MiM device comes first in its schematic line. In mim_unit the baseband node top is the metal4 plate, so the lower capacitor lists top first and the upper one lists vss first.

## Tools

You need these on your PATH, with PDK_ROOT pointing at the folder that holds sky130A.

| tool | used for |
|---|---|
| magic | drawing, GDS output and extraction |
| netgen | LVS inside sign-off |
| ngspice | benches |
| tclsh, make | build and tests |
| signoff | the project's sign-off |

`signoff` is the sign-off tool that the project needs. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

## Commands

| command | does |
|---|---|
| `make` | builds every layout and netlist from source into build/ |
| `make test` | runs the project's tests and then `signoff run signoff/festoon.toml` whole |

Nothing under build/ is committed.

## Sign-off

signoff/festoon.toml is the configuration. It includes signoff/festoon.limits.toml, the locked specification table, copied unchanged from the shared lock. signoff/pending started as a copy of the locked list and loses a row when its item is met. It lists every row, cell, part and fault that is not met yet, each with its reason. A row whose reason starts with 'tool:' is an item that signoff cannot judge for this design, and it names the project's own check that stands in.
