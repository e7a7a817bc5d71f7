# Review table

This table follows the faults found in the plan's reviews. Each row names the test or the run that covers the fault once it is built. A row that says "not built yet" has nothing that covers it so far.

## First review

| id | fault | covered by |
|---|---|---|
| R1 | The pulse gate waited for the previous pulse, so each pulse lost one gate delay | not built yet |
| R2 | The overlap was measured at 0.4 V | not built yet |
| R3 | Sizing and stand-in pulses were ideal | not built yet |
| R4 | No window between clock power and attenuation | not built yet |
| R5 | switch_fifth could never flip the attenuation row | not built yet |
| R6 | The DLL could stick at its shortest delay or lock at two periods | not built yet |
| R7 | The array with a ring of whole dummy units did not fit 0.15 mm2 | not built yet |
| R8 | Bandwidth at slow fell under 20 MHz, and wiring resistance was not budgeted | not built yet |
| R9 | CI could not fit 60 minutes | not built yet |

## Second review

These cases came from reading the plan and the specification. Both hold for the plan as written, and both concern parts that are not built yet. Their rules stand in the reasons of the pending rows named below.

| case | fault | rule | pending rows |
|---|---|---|---|
| 1 | The clock bench loads the clock generator with the extracted switches only, so the phase wiring inside the filter is in no clock row. About 150 um of wire a phase adds about 30 fF, or 0.18 mW at fast and 200 MHz, when the plan leaves 0.1 mW of margin. Unequal wire delays also move the gap at the real gates | The clock, lock and jitter benches run on the extracted npath_frontend with resistance and measure at the switch gates inside it | clock_power, no_overlap, no_overlap_mc, duty, lock_from_reset |
| 2 | The last driver stages cannot sit beside the switches, because the switches lie inside the filter's closed ring and the filter has no vdd_drv port | npath_filter holds the last driver stages beside its switches and has a vdd_drv port, and their area and supply routing are reserved before the filter is laid out. Their current counts in clock_power | npath_filter, clock_generator |
