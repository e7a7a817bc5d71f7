# Filter wiring

This file is written by checks/filter_wiring.tcl, which `make wiring` runs on build/signoff/festoon/netlists/npath_filter.spice (sha1 f95f857e63523efeea5fd53840f1f73faaa4db21). `signoff run signoff/festoon.toml --only drawn` extracts that netlist with resistance, and the run that wrote it is the one that build/signoff/festoon/report.json records, in which signoff 1.6c read build/gds/npath_filter.gds of sha256 72f639f621e8964655c69b83b0db32237382052e7fe9b94f675ba29184d0016f. You can repeat every figure here with `make wiring` after that run.

## Design

Each path of the filter runs from the rf_out port at the top of the riser in the array's channel, down the riser and along the trunk on metal5 over the switch row, through the drain plate into the 60 fingers of its switch, and from the switch's source plate through feeders to its two bank tracks on metal2, one under each half of the array. Each track reaches the units of its half through a metal1 jog to each unit's exit pad. The plan budgets 0.7 ohm of this wiring a path at slow_lowrc.

The check gives each finger of switch k its on-resistance at slow_lowrc, r_f = 1125 ohm um over 5 um = 225 ohm from the device table of doc/sizing.md. It leaves every other device open and ties the bb[k] terminals of the bank's units together, drives 1 A from the port node into the tie with ngspice, and takes the wiring as the port's voltage less r_f over the 60 fingers, 3.750 ohm. That is the resistance the path adds to Ron. The extracted resistor values are Magic's own and do not change with the corner, so the wiring is the same at every corner, and only r_f is taken at slow_lowrc.

## Paths

| path | fingers | units | wiring (ohm) | within budget |
|---|---|---|---|---|
| 0 | 60 | 13 | 3.147 | no, 2.447 ohm over |
| 1 | 60 | 13 | 2.367 | no, 1.667 ohm over |
| 2 | 60 | 13 | 2.087 | no, 1.387 ohm over |
| 3 | 60 | 13 | 2.070 | no, 1.370 ohm over |
| 4 | 60 | 13 | 2.267 | no, 1.567 ohm over |
| 5 | 60 | 13 | 2.050 | no, 1.350 ohm over |
| 6 | 60 | 13 | 1.962 | no, 1.262 ohm over |
| 7 | 60 | 13 | 2.063 | no, 1.363 ohm over |

Every path misses the budget. The worst is path 0, 4.5 times the budget.

## Tap and gate wires

The wire capacitance of a net is the sum of every capacitor line of the netlist with a terminal on one of its pieces. Device capacitance is not in those lines. The last row gives the study's tap_wire_ff and gate_wire_ff of params/clock_budget.tcl.

| k | tap[k] (fF) | gate[k] (fF) |
|---|---|---|
| 0 | 105.0 | 39.7 |
| 1 | 105.9 | 39.7 |
| 2 | 101.8 | 39.8 |
| 3 | 102.1 | 39.7 |
| 4 | 105.1 | 39.7 |
| 5 | 103.9 | 39.9 |
| 6 | 101.3 | 39.7 |
| 7 | 94.4 | 39.7 |
| study | 46.6 | 9.1 |

Every tap wire is above the study's figure, the largest 2.3 times it. Every gate wire is above the study's figure, the largest 4.4 times it.

## Hand calculation of path 0

Switch 0 stands at the left end of the row, the farthest from the riser. The hand calculation takes the route's geometry from build/mag/npath_filter_body.mag and the leaves, and the sheet and cut resistances from the kit's sky130A.tech. Metal1 and metal2 have 0.125, metal3 and metal4 0.047 and metal5 0.029 ohm a square, and licon on n diffusion has 185, mcon 9.3, via1 4.5, via2 and via3 3.41 and via4 0.38 ohm a cut. It counts the cuts of each contact area by the kit's cut size and spacing.

| part | geometry | ohm |
|---|---|---|
| riser | metal5 of 7.295 um, 70.06 um from the port label down to the trunk | 0.279 |
| trunk | metal5 of 28.28 um, 317.24 um from the riser to the middle of switch 0 | 0.325 |
| drain | 30 strips of 14 licon and 13 mcon cuts, each for 2 fingers, with a column of 13 via1, 5 via2 and 5 via3 cuts up to the plate | 0.549 |
| source | 45 strips of 14 licon and 13 mcon cuts, 1.99 um of metal1 of 0.26 um and 2 via1 cuts, 15 for 2 fingers and 30 for 1 | 0.428 |
| bank | feeders of metal1 28.38 um wide and a metal2 track of 6.915 um under each half, with a metal1 jog of 5.74 um and the unit's exit at each unit | 1.525 |
| total | | 3.106 |

The bank's feeders, tracks, jogs and exits take 49 % of the total, and the strips of the switch's fingers 32 %.

Each bank track is a ladder, reduced from its far end, with metal2 between the jogs. At each unit it has the jog, 17 via1 cuts of 0.265 ohm and the unit's exit of 1.239 ohm, which is 13 via2 cuts, 5.89 um of the 0.4 um metal3 island and 12 via3 cuts. The lower half gives 0.290 ohm of feeder and 2.730 ohm of track to its 6 units, and the upper half 0.191 ohm and 2.889 ohm to its 7 units. The two halves are in parallel from the source plate.

The calculation counts metal5 alone in the riser and the trunk, because the extracted network joins the metal4 beneath them to the metal5 at only a few nodes. It leaves out the via4 under the drain plate, the metal3 source plate and the landings, each a few hundredths of an ohm.

Against the check's figure for path 0 in the table of paths, the hand calculation is a ratio of 0.987, within the factor of 1.25 either way that tests/filter_wiring_test.tcl allows. A factor of 2 in either figure fails that test.
