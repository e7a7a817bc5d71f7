# Review table

This table follows the faults found in the plan's reviews. Each row names the test or the run that covers the fault once it is built. A row that says "not built yet" has nothing that covers it so far.

## First review

| id | fault | covered by |
|---|---|---|
| R1 | The pulse gate waited for the previous pulse, so each pulse lost one gate delay | not built yet |
| R2 | The overlap was measured at 0.4 V | The sizing study's driver deck measures the gap and the width at half supply. The clock bench is not built yet |
| R3 | Sizing and stand-in pulses were ideal | The sizing study (`make sizing`, docs/sizing.md) drives its schematic filter with bench pulses that have the driver chain's slow edges and the largest dead time, and its model adds the edge loss measured on a real sky130_fd_sc_hd chain. The filter's stand-in benches are not built yet |
| R4 | No window between clock power and attenuation | The sizing study simulates the pulse gate and driver chains on one switch with the extracted phase wire, at fast for power. It finds the window empty, closed by clock_power at every point (docs/sizing.md) |
| R5 | switch_fifth could never flip the attenuation row | not built yet |
| R6 | The DLL could stick at its shortest delay or lock at two periods | not built yet |
| R7 | The array with a ring of whole dummy units did not fit 0.15 mm2 | The sizing study's area wall takes the rule pitch from the kit's KLayout deck (cap2m.2b and cap2m.3) and narrow dummy strips. tests/sizing_test.tcl covers the rule reading and a case just past the area wall. tests/tilers_test.tcl builds the 96-unit array with its ring of 2 um dummy strips clean in Magic's full rules, and the centroid check passes on it. The tile is not laid out yet |
| R8 | Bandwidth at slow fell under 20 MHz, and wiring resistance was not budgeted | The sizing study sets the units a path against the bandwidth at slow, with the extracted unit's plate capacitance and a route allowance a unit. The 0.7 ohm wiring budget is read from the filter's extraction, which is not built yet |
| R9 | CI could not fit 60 minutes | not built yet |

## Second review

These cases came from reading the plan and the specification. Both hold for the plan as written, and both concern parts that are not built yet. Their rules stand in the reasons of the pending rows named below. The sizing study already follows both. Its driver deck puts the last stage beside the switch and loads the pre-driver with the extracted phase wire, 46.1 fF for 261 um of metal2 between neighbours, which draws 0.28 mW at fast and 200 MHz (docs/sizing.md).

| case | fault | rule | pending rows |
|---|---|---|---|
| 1 | The clock bench loads the clock generator with the extracted switches only, so the phase wiring inside the filter is in no clock row. About 150 um of wire a phase adds about 30 fF, or 0.18 mW at fast and 200 MHz, when the plan leaves 0.1 mW of margin. Unequal wire delays also move the gap at the real gates | The clock, lock and jitter benches run on the extracted npath_frontend with resistance and measure at the switch gates inside it | clock_power, no_overlap, no_overlap_mc, duty, lock_from_reset |
| 2 | The last driver stages cannot sit beside the switches, because the switches lie inside the filter's closed ring and the filter has no vdd_drv port | npath_filter holds the last driver stages beside its switches and has a vdd_drv port, and their area and supply routing are reserved before the filter is laid out. Their current counts in clock_power | npath_filter, clock_generator |
