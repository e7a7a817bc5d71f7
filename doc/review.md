# Review table

This table follows the faults found in the plan's reviews. Each row names the test or the run that covers the fault once it is built. A row that says "not built yet" has nothing that covers it so far.

## First review

| id | fault | covered by |
|---|---|---|
| R1 | The pulse gate waited for the previous pulse, so each pulse lost one gate delay | netlist/phase_driver.spice forms pulse k from tap k through an inverter and from tap k+1 directly, with no wait on pulse k-1, so the fall of pulse k and the rise of pulse k+1 come from the same edge of tap k+1. The sizing study's phase deck and its second simulation measure the gap and the duty on it (docs/sizing.md, Dead time and Second simulation). The filter's benches are not built yet |
| R2 | The overlap was measured at 0.4 V | The sizing study's phase deck measures the gap and the width at half supply and prints the gap at 0.4 V apart, for the stretch row no_overlap_threshold (docs/sizing.md, Dead time). The clock bench is not built yet |
| R3 | Sizing and stand-in pulses were ideal | The sizing study drives its schematic filter with the eight phase drivers themselves, each tap through the tap buffer cell from vdd, with the largest spacing excess on the wrap spacing at slow and slow_lowrc (`make sizing`, docs/sizing.md, Second simulation). The filter's stand-in benches are not built yet |
| R4 | No window between clock power and attenuation | The sizing study reads clock_power on vdd_drv alone and prints the tap power from vdd apart, with r_in up to two rows of 16 units and the drawn driver's last stage beside its switch. It records three attempts on clock_power at the point nearest the window (docs/sizing.md, Clock power) |
| R5 | switch_fifth could never flip the attenuation row | not built yet |
| R6 | The DLL could stick at its shortest delay or lock at two periods | not built yet |
| R7 | The array with a ring of whole dummy units did not fit 0.15 mm2 | The sizing study's area wall takes the rule pitch from the kit's KLayout deck (cap2m.2b and cap2m.3) and narrow dummy strips. tests/sizing_test.tcl covers the rule reading and tests/driver_test.tcl a case just past the area wall. tests/tilers_test.tcl builds the 96-unit array with its ring of 2 um dummy strips clean in Magic's full rules, and the centroid check passes on it. The tile is not laid out yet |
| R8 | Bandwidth at slow fell under 20 MHz, and wiring resistance was not budgeted | The sizing study sets the units a path against the bandwidth at slow, with the extracted unit's plate capacitance and a route allowance a unit. The model and the second simulation carry the 0.7 ohm wiring budget in every switch path. Reading it from the filter's extraction is not built yet |
| R9 | CI could not fit 60 minutes | not built yet |

## Second review

These cases came from reading the plan and the specification. Both hold for the plan as written, and both concern parts that are not built yet. Their rules stand in the reasons of the pending rows named below. The first sizing study's driver deck loaded each phase with the extracted phase wire, 48.0 fF for 271 um of metal2 between neighbours, which drew 0.29 mW at fast and 200 MHz (docs/sizing.md as commit 3ab0ec9 holds it). The revised clock path removes that wire. The pulses are formed beside the switches, and the long wires carry the taps from vdd.

| case | fault | rule | pending rows |
|---|---|---|---|
| 1 | The clock bench loads the clock generator with the extracted switches only, so the phase wiring inside the filter is in no clock row. About 150 um of wire a phase adds about 30 fF, or 0.18 mW at fast and 200 MHz, when the plan leaves 0.1 mW of margin. Unequal wire delays also move the gap at the real gates | The clock, lock and jitter benches run on clock_generator driving the extracted switch_row and measure at the switch gates. The sizing study loads each gate with the wire along its switch and each tap with a wire of half the row | clock_power, no_overlap, no_overlap_mc, duty, lock_from_reset |
| 2 | The last driver stages cannot sit beside the switches, because the switches lie inside the filter's closed ring and the filter has no vdd_drv port | npath_filter holds a phase driver beside each switch and has a vdd_drv port. The sizing study's area wall counts a switch_driver beside every switch in the row, and its current counts in clock_power | npath_filter, switch_row |

## Review of the clock path

These faults came from the review of the clock path after the first sizing study found the window empty.

| id | fault | covered by |
|---|---|---|
| R10 | The gap is the difference of two unlike delays, so it moves with corner and mismatch | The sizing study matches each switch driver's rise and fall delays at slow and at fast, on the regulated rail of each corner, by its last stage's pfet finger, on a 0.25 um grid with the first stage's pfet fixed, and a wall allows them 5 % apart. The dead time comes from the pulse gate, the inverter on tap k and the NOR, whose cells the study chooses on a matched reference driver, and it is carried as a range, its least over the corners and both LOs under 40 mismatch samples and its largest at slow or slow_lowrc, where W is sized (`make sizing`, docs/sizing.md, Dead time). tests/driver_test.tcl covers the range, the matching share and the walls. The 320 gaps of the Monte Carlo on the extracted filter are not built yet |
| R11 | The trial driver's power was quoted at a width that its own edges cannot use | The scan takes each driver's own gap and edge loss at every corner into the model, with the 0.7 ohm wiring budget, so each candidate meets the attenuation only at the width that its edges allow, and its power is quoted there (docs/sizing.md, the map). The regulated swing, the attempt that the review named next, is built as swing_regulator, and the study runs every phase driver on its rail at every corner and records it as the third attempt on clock_power (`make sizing`, docs/sizing.md, Clock power and Swing regulator) |
| R12 | Ideal bench taps hide the tap wires' unequal loads | The sizing study feeds every tap through the tap buffer cell from vdd into a wire of one length, half the switch row and the entry from the pins, and params/clock_budget.tcl gives the tap edges at the pins under that load at every corner. The folded order and the drawn tap wires are not built yet (switch_row) |
| R13 | The dead-time floor was set for 200 MHz alone | The floor covers both LOs. It adds the loop's static phase error on the wrap spacing, the delay line's cell error, which doubles at 100 MHz, and the tap buffers' spacing excess over the mismatch samples, and the second simulation puts the excess on the spacing from tap 7 to tap 0 at slow and slow_lowrc (docs/sizing.md, Dead time). The delay line's dummy cells, the repeated detector load and the matched pump are not built yet |
| R14 | Clock path benches on the whole extracted front end break the CI budget | not built yet. The sizing study's phase deck already runs two phases of the switch row alone, in 3.9 s of one core at slow_lowrc, timed once with `tclsh sizing/sizing.tcl deck` |
