# Sizing of the filter

This file is written by sizing/sizing.tcl. Run `make sizing` to repeat the study that made every number in it, unless a table names another command.

## Design

The filter's switch width W, the MiM units of each path, the input resistor r_in and the phase driver must clear the walls of the specification at once. They are the attenuation at slow_lowrc, the bandwidth and the insertion loss at every corner, the input match, the clock-driver power at fast, the tile area, and the dead time between the phases. The study measures the kit's devices at every corner, simulates the phase driver beside its switch for every candidate, scans the design space with the N-path relations, and checks the chosen point with a transistor-level schematic filter driven by its own phase drivers.

Each phase driver is a pulse gate of sky130_fd_sc_hd cells followed by switch_driver, two inverters drawn by the project. Pulse k is high while tap k is high and tap k+1 is still low. The rise of tap k+1 ends pulse k through the NOR's input A and starts pulse k+1 through an inverter and the NOR's input B, so the dead time comes from that inverter and the NOR's slower rise, whose cells the study chooses. The switch driver's rise and fall delays match at slow and at fast, so it carries the gap to the switch gate. Each tap reaches its two phase drivers through the tap buffer cell from vdd and a tap wire of the same length for every tap.

## Result

The chosen point is W = 300 um, 13 MiM units a path and r_in of two rows of 16 resistor units, with a switch driver of 2 and 14 fingers. It clears every wall but the clock power at the least clock power, or every wall where such a point exists. No point clears the power wall. The drawn driver misses clock_power at the chosen point by 1.21 mW at fast.

The model put the attenuation at slow_lowrc higher and the insertion loss lower than the second simulation at the first points chosen. The scan of round 3 took 0.79 dB off the attenuation and added 0.24 dB to the insertion loss, the errors at the point before, and the simulation met the walls at its choice.

The map gives, for each switch width and driver, the least clock power at fast of the points that clear every other wall, or else the walls that close the point that misses the fewest. The power wall keeps 0.3 mW of the clock_power limit in reserve, so "over" marks a point that clears every other wall. "gate does not settle" marks a driver whose gate never crossed a measured level at some corner with any pfet of the grid.

| W (um) by driver fingers | 1/6 | 1/8 | 1/10 | 1/12 | 1/14 | 2/6 | 2/8 | 2/10 | 2/12 | 2/14 | 3/6 | 3/8 | 3/10 | 3/12 | 3/14 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 200 | attenuation, clock_power, duty, driver_match | attenuation, clock_power, dead_time | attenuation, clock_power, duty | attenuation, clock_power, dead_time, duty | attenuation, clock_power, dead_time, driver_match | attenuation, clock_power, driver_match | attenuation, clock_power | attenuation, clock_power | attenuation, clock_power | attenuation, clock_power | attenuation, clock_power, duty, driver_match | attenuation, clock_power, driver_match | attenuation, clock_power, duty | attenuation, clock_power, duty | attenuation, clock_power, duty |
| 220 | attenuation, clock_power, duty, driver_match | attenuation, clock_power | attenuation, clock_power, duty | attenuation, clock_power, dead_time, duty | attenuation, clock_power, dead_time, duty | attenuation, clock_power, driver_match | attenuation, clock_power | attenuation, clock_power | attenuation, clock_power | attenuation, clock_power | attenuation, clock_power, duty, driver_match | attenuation, clock_power, driver_match | attenuation, clock_power | attenuation, clock_power | attenuation, clock_power, duty |
| 240 | gate does not settle | attenuation, clock_power | attenuation, clock_power, duty | attenuation, clock_power, duty | attenuation, clock_power, dead_time, duty | attenuation, clock_power, driver_match | attenuation, clock_power, driver_match | attenuation, clock_power | attenuation, clock_power | attenuation, clock_power | attenuation, clock_power, duty, driver_match | attenuation, clock_power, driver_match | attenuation, clock_power | attenuation, clock_power | attenuation, clock_power |
| 260 | gate does not settle | attenuation, clock_power, duty | attenuation, clock_power, dead_time | attenuation, clock_power, duty | attenuation, clock_power, dead_time, duty | attenuation, clock_power, duty, driver_match | attenuation, clock_power, driver_match | attenuation, clock_power, driver_match | attenuation, clock_power | attenuation, clock_power | attenuation, clock_power, duty, driver_match | attenuation, clock_power, duty, driver_match | attenuation, clock_power | attenuation, clock_power | attenuation, clock_power |
| 280 | gate does not settle | attenuation, clock_power, duty | attenuation, clock_power, dead_time | attenuation, clock_power, duty | attenuation, clock_power, dead_time, duty | attenuation, clock_power, duty, driver_match | attenuation, clock_power, driver_match | clock_power, driver_match | attenuation, clock_power, duty | attenuation, clock_power | attenuation, clock_power, duty, driver_match | attenuation, clock_power, duty, driver_match | attenuation, clock_power | attenuation, clock_power | attenuation, clock_power |
| 300 | gate does not settle | attenuation, clock_power, duty | attenuation, clock_power, dead_time, duty | attenuation, clock_power, duty | attenuation, clock_power, dead_time, duty | gate does not settle | clock_power, driver_match | clock_power, driver_match | attenuation, clock_power, duty | 3.21 mW, over | gate does not settle | attenuation, clock_power, duty, driver_match | attenuation, clock_power | 3.22 mW, over | 3.29 mW, over |
| 320 | gate does not settle | gate does not settle | attenuation, clock_power, dead_time, duty | attenuation, clock_power, duty | attenuation, clock_power, dead_time, duty | gate does not settle | clock_power, driver_match | clock_power, driver_match | clock_power, duty | 3.38 mW, over | gate does not settle | attenuation, clock_power, duty, driver_match | 3.31 mW, over | 3.38 mW, over | 3.46 mW, over |
| 340 | gate does not settle | gate does not settle | attenuation, clock_power, dead_time, duty | attenuation, clock_power, duty | attenuation, clock_power, dead_time, duty | gate does not settle | clock_power, duty, driver_match | clock_power, driver_match | clock_power, duty | clock_power, duty | gate does not settle | attenuation, clock_power, duty, driver_match | clock_power, duty, driver_match | 3.55 mW, over | 3.62 mW, over |

## Chosen point

| parameter | value |
|---|---|
| switch width | 300 um, 15 units of 20 um |
| MiM units a path | 13 |
| r_in | 2 rows in series, each of 16 res_high_po units of 5.73 by 2.0 um in parallel |
| pulse gate | inv_12 on tap k and nor2_8 |
| switch driver | 2 and 14 fingers, nfet fingers of 1.0 um, pfet fingers of 2.25 um in the first stage and 1.75 um in the last, a core 8.88 um wide in a slot of 9.5 um |
| tap buffer | clkbuf_8 from vdd |
| wiring budget of the switch path | 0.7 ohm, in the model and in the second simulation |
| tile | 838 by 168 um, 141061 um2 |
| vdd_drv power at fast | 3.213 mW |
| tap power from vdd at fast | 0.674 mW, for clock_total_power |

## Dead time

The dead time is the gap at half supply from phase k falling to phase k+1 rising, at the switch gates. Its least value is 22.9 ps, over 40 mismatch samples of the chosen phase driver at its width (seed 28), at fast and 100 MHz, where its nominal gap is least. Its largest is 55.3 ps, at slow, and the attenuation is sized against it. The least must exceed the largest tap-spacing excess, so that no pulse exceeds 12.5 % duty. The excess adds the loop's static phase error, which lands on the wrap spacing from tap 7 to tap 0, the delay line's cell error and the largest spacing excess that the tap buffers gave over the mismatch samples of the point. The first two are allocations that the clock generator must meet. The cell error is 0.5 % of an eighth of the period. The present delay cell spreads by 1.52 % of its delay at the bottom of its control range at tt (20 mismatch samples of sizing/decks/delay.sp), so its starving devices must grow before the delay line meets its allocation.

| LO (MHz) | loop static phase error (ps) | delay cell error (ps) | tap buffers (ps) | largest excess (ps) |
|---|---|---|---|---|
| 100 | 4.00 | 6.25 | 7.40 | 17.65 |
| 200 | 4.00 | 3.12 | 7.40 | 14.53 |

The phase driver at each corner and LO with the chosen point's wires. A gate that barely settles within its pulse at 200 MHz shows a larger gap there than at 100 MHz:

| corner | LO (MHz) | gate rise (ps) | gate fall (ps) | driver rise delay (ps) | driver fall delay (ps) | gap at half supply (ps) | gap at 0.4 V (ps) | width at half supply (ps) | edge loss (ps) | tap rise (ps) | tap fall (ps) | vdd_drv power (mW) | vdd tap power (mW) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 200 | 223 | 125 | 187 | 189 | 31.7 | -60.0 | 593.1 | -36.9 | 185 | 126 | 2.687 | 0.571 |
| slow | 200 | 283 | 182 | 265 | 260 | 55.3 | -56.1 | 569.3 | -15.0 | 256 | 206 | 2.055 | 0.447 |
| slow_lowrc | 200 | 283 | 182 | 265 | 260 | 55.3 | -56.1 | 569.3 | -15.0 | 256 | 206 | 2.055 | 0.447 |
| fast | 200 | 194 | 96 | 150 | 149 | 26.4 | -54.5 | 598.3 | -75.5 | 162 | 91 | 3.213 | 0.674 |
| tt | 100 | 223 | 125 | 187 | 189 | 31.3 | -60.3 | 1218.5 | -46.8 | 185 | 126 | 1.346 | 0.286 |
| slow_lowrc | 100 | 283 | 180 | 265 | 265 | 50.2 | -61.1 | 1199.4 | -14.9 | 256 | 206 | 1.043 | 0.224 |
| slow | 100 | 283 | 180 | 265 | 265 | 50.2 | -61.1 | 1199.4 | -14.9 | 256 | 206 | 1.043 | 0.224 |
| fast | 100 | 194 | 96 | 150 | 149 | 26.4 | -54.5 | 1223.4 | -145.2 | 162 | 91 | 1.607 | 0.337 |

## Margins

The model and the second simulation against each row at each corner. Each corner takes the gap and edge loss that its phase driver gave there. A positive margin meets the row.

| row | corner | LO (MHz) | limit | model | model margin | simulation | simulation margin |
|---|---|---|---|---|---|---|---|
| il | tt | 100 | max 3.0 | 1.90 | 1.10 | 2.23 | 0.77 |
| il | tt | 200 | max 3.0 | 2.14 | 0.86 | 2.27 | 0.73 |
| il | slow | 100 | max 3.0 | 2.24 | 0.76 | 2.44 | 0.56 |
| il | slow | 200 | max 3.0 | 2.36 | 0.64 | 2.46 | 0.54 |
| il | slow_lowrc | 100 | max 3.0 | 1.64 | 1.36 | 1.98 | 1.02 |
| il | slow_lowrc | 200 | max 3.0 | 1.86 | 1.14 | 1.99 | 1.01 |
| il | fast | 100 | max 3.0 | 1.52 | 1.48 | 2.02 | 0.98 |
| il | fast | 200 | max 3.0 | 1.86 | 1.14 | 2.09 | 0.91 |
| s11 | tt | 100 | max -10.0 | -14.60 | 4.60 | -15.75 | 5.75 |
| s11 | tt | 200 | max -10.0 | -15.43 | 5.43 | -15.81 | 5.81 |
| s11 | slow | 100 | max -10.0 | -13.74 | 3.74 | -14.29 | 4.29 |
| s11 | slow | 200 | max -10.0 | -14.08 | 4.08 | -14.28 | 4.28 |
| s11 | slow_lowrc | 100 | max -10.0 | -15.24 | 5.24 | -16.62 | 6.62 |
| s11 | slow_lowrc | 200 | max -10.0 | -16.18 | 6.18 | -16.57 | 6.57 |
| s11 | fast | 100 | max -10.0 | -15.21 | 5.21 | -17.48 | 7.48 |
| s11 | fast | 200 | max -10.0 | -16.72 | 6.72 | -17.70 | 7.70 |
| bandwidth | tt | 200 | min 20.0 | 24.54 | 4.54 | 25.81 | 5.81 |
| bandwidth | slow | 200 | min 20.0 | 20.09 | 0.09 | 20.81 | 0.81 |
| bandwidth | slow_lowrc | 200 | min 20.0 | 26.00 | 6.00 | 27.41 | 7.41 |
| bandwidth | fast | 200 | min 20.0 | 28.83 | 8.83 | 31.53 | 11.53 |
| bandwidth | tt | 200 | max 60.0 | 24.54 | 35.46 | 25.81 | 34.19 |
| bandwidth | slow | 200 | max 60.0 | 20.09 | 39.91 | 20.81 | 39.19 |
| bandwidth | slow_lowrc | 200 | max 60.0 | 26.00 | 34.00 | 27.41 | 32.59 |
| bandwidth | fast | 200 | max 60.0 | 28.83 | 31.17 | 31.53 | 28.47 |
| attenuation | tt | 200 | min 12.0 | 16.75 | 4.75 | 15.70 | 3.70 |
| attenuation | slow | 200 | min 12.0 | 13.53 | 1.53 | 12.66 | 0.66 |
| attenuation | slow_lowrc | 200 | min 12.0 | 12.87 | 0.87 | 12.16 | 0.16 |
| attenuation | fast | 200 | min 12.0 | 17.30 | 5.30 | 16.95 | 4.95 |
| attenuation_lo100 | tt | 100 | min 12.0 | 1.13 | -10.87 | 1.23 | -10.77 |
| attenuation_lo100 | slow | 100 | min 12.0 | 1.02 | -10.98 | 1.10 | -10.90 |
| attenuation_lo100 | slow_lowrc | 100 | min 12.0 | 0.99 | -11.01 | 1.08 | -10.92 |
| attenuation_lo100 | fast | 100 | min 12.0 | 1.13 | -10.87 | 1.35 | -10.65 |

The attenuation at LO = 100 MHz is measured at the second harmonic, where a single-ended passive N-path filter passes, so attenuation_lo100 stays open at every point.

## Clock power

clock_power counts the pulse gates, the switch drivers, the switch gates and the short gate wires, all from vdd_drv, over eight phases. The tap buffers and tap wires run from vdd and count in clock_total_power.

| attempt | design | power at fast (mW) | run |
|---|---|---|---|
| 1 | sky130_fd_sc_hd chain, one clkinv_16 in the last stage, beside the switch | 3.549 | sizing/decks/driver.sp at W = 300 um |
| 2 | the drawn switch_driver with its kit-cell pulse gate | 3.213 | sizing/decks/phase.sp at W = 300 um |
| 3 | the same, its last stage on a rail lowered at fast, drawn from 1.95 V | 2.732 | sizing/decks/phase.sp and ron.sp at fast |

The third attempt is a study figure only. It lowers the last stage's rail at fast, where the switches are far stronger than the attenuation needs, and counts that stage's current at 1.95 V, as a linear regulator from vdd_drv would draw it. The gap is measured at half the lowered swing. The least rail that keeps the attenuation and the insertion loss at fast in the model is 1.3 V, where the phase driver draws 2.732 mW from the 1.95 V supply.

| last-stage rail (V) | Ron W (ohm um) | last-stage pfet finger (um) | rise against fall delay (%) | gate rise (ps) | gate fall (ps) | gap at half swing (ps) | attenuation, model (dB) | IL, model (dB) | power from 1.95 V (mW) |
|---|---|---|---|---|---|---|---|---|---|
| 1.0 | 1259 | the gate does not settle with any pfet of the scan |  |  |  |  |  |  |  |
| 1.1 | 928 | 7.00 | 33.6 | 239 | 87 | 105.8 | 8.29 | 1.66 | 2.353 |
| 1.2 | 753 | 7.00 | 13.6 | 162 | 91 | 57.0 | 12.04 | 1.75 | 2.553 |
| 1.3 | 646 | 7.00 | 0.6 | 129 | 94 | 24.9 | 14.44 | 1.81 | 2.732 |
| 1.4 | 574 | 4.38 | 0.9 | 143 | 87 | 27.8 | 15.39 | 1.82 | 2.628 |
| 1.5 | 523 | 3.50 | 1.0 | 149 | 87 | 24.4 | 16.89 | 1.86 | 2.697 |

## Tap budget

params/clock_budget.tcl holds the budget at the filter's pins. Every tap wire is 263 um long, half the switch row and the entry from the pins, at 46.6 fF. The clock generator places clkbuf_8 on every tap, so its edges at the pins are those of the corner table above, and it must hold the spacing excess of the table under Dead time.

## Second simulation

sizing/decks/filter.sp simulates the schematic filter at the chosen point. Eight phase drivers of netlist/phase_driver.spice with the drawn driver's schematic, netlist/switch_driver.spice, drive switch units of nfet_01v8, the kit's MiM devices and r_in of res_high_po. The rounds of the scan ran it at the walls' corners with a driver and a pulse gate written from the chosen sizes and cells, and the figures below come from the committed schematics. Each tap pin is fed through the tap buffer cell from vdd, with tap 0 late by the largest spacing excess at slow and slow_lowrc. The switch path carries the 0.7 ohm wiring budget. The limits are 1 dB on IL, 3 dB on S11, 2 dB on attenuation and a ratio of 0.75 to 1.33 on bandwidth against the model, and 10 ps on the gap and a ratio of 0.8 to 1.25 on the power against the phase deck, which each catch a factor of 2 or a swapped edge. Every figure agrees within these limits. Each cell gives the model's figure, then the simulation's.

| corner | LO (MHz) | IL (dB) | S11 (dB) | BW (MHz) | attenuation (dB) | gap (ps) | duty (%) | vdd_drv power (mW) |
|---|---|---|---|---|---|---|---|---|
| slow_lowrc | 200 | 1.86 / 1.99 | -16.18 / -16.57 | 26.00 / 27.41 | 12.87 / 12.16 | 55.3 / 56.5 | 11.05 to 11.63 | 2.055 / 2.063 |
| slow | 200 | 2.36 / 2.46 | -14.08 / -14.28 | 20.09 / 20.81 | 13.53 / 12.66 | 55.3 / 56.5 | 11.05 to 11.63 | 2.055 / 2.063 |
| slow | 100 | 2.24 / 2.44 | -13.74 / -14.29 | 20.31 / 22.25 | 1.02 / 1.10 | 50.2 / 52.8 | 11.79 to 12.14 | 1.047 |
| tt | 100 | 1.90 / 2.23 | -14.60 / -15.75 | 24.00 / 27.00 | 1.13 / 1.23 | 31.3 / 36.1 | 12.14 to 12.14 | 1.353 |
| tt | 200 | 2.14 / 2.27 | -15.43 / -15.81 | 24.54 / 25.81 | 16.75 / 15.70 | 31.7 / 36.4 | 11.77 to 11.77 | 2.687 / 2.701 |
| slow_lowrc | 100 | 1.64 / 1.98 | -15.24 / -16.62 | 26.11 / 29.09 | 0.99 / 1.08 | 50.2 / 53.0 | 11.79 to 12.14 | 1.047 |
| fast | 100 | 1.52 / 2.02 | -15.21 / -17.48 | 27.96 / 32.31 | 1.13 / 1.35 | 26.4 / 27.7 | 12.22 to 12.22 | 1.616 |
| fast | 200 | 1.86 / 2.09 | -16.72 / -17.70 | 28.83 / 31.53 | 17.30 / 16.95 | 26.4 / 27.7 | 11.94 to 11.95 | 3.213 / 3.230 |

## Phase driver

The pulse gate and the tap buffer were chosen first, on a driver of 2 and 10 fingers at W = 200 um, matched as below. A larger inverter or NOR shortens the gap, and a weaker tap buffer shortens it further through its slower edges, but spreads it more under mismatch. The study takes the gate with the least gap at slow_lowrc whose least gap at fast over 20 mismatch samples clears its floor.

| tap buffer | inverter | NOR | gap, fast (ps) | least gap, fast, mismatch (ps) | floor (ps) | gap, slow_lowrc (ps) | vdd_drv power, fast (mW) | tap power, fast (mW) |  |
|---|---|---|---|---|---|---|---|---|---|
| clkbuf_4 | inv_4 | nor2_4 | 37.6 | 32.4 | 25.3 | 74.3 | 2.171 | 0.380 |  |
| clkbuf_4 | inv_8 | nor2_4 | 25.9 | 16.9 | 26.1 | 52.0 | 2.191 | 0.431 |  |
| clkbuf_4 | inv_12 | nor2_4 | 19.2 | 14.9 | 25.9 | 39.1 | 2.214 | 0.483 |  |
| clkbuf_4 | inv_16 | nor2_4 | 14.2 | 5.3 | 25.3 | 29.1 | 2.240 | 0.534 |  |
| clkbuf_8 | inv_4 | nor2_4 | 41.5 | 35.5 | 18.0 | 81.3 | 2.173 | 0.445 |  |
| clkbuf_8 | inv_8 | nor2_4 | 33.8 | 27.6 | 17.7 | 66.1 | 2.191 | 0.497 |  |
| clkbuf_8 | inv_12 | nor2_4 | 28.8 | 23.5 | 18.1 | 57.7 | 2.207 | 0.548 |  |
| clkbuf_8 | inv_16 | nor2_4 | 25.7 | 20.5 | 17.7 | 51.5 | 2.227 | 0.600 |  |
| clkbuf_16 | inv_4 | nor2_4 | 44.5 | 38.7 | 15.3 | 85.5 | 2.176 | 0.570 |  |
| clkbuf_16 | inv_8 | nor2_4 | 39.3 | 30.0 | 15.3 | 74.5 | 2.193 | 0.622 |  |
| clkbuf_16 | inv_12 | nor2_4 | 35.0 | 29.9 | 15.3 | 68.2 | 2.208 | 0.675 |  |
| clkbuf_16 | inv_16 | nor2_4 | 32.6 | 27.2 | 15.3 | 65.0 | 2.227 | 0.727 |  |
| clkbuf_4 | inv_4 | nor2_8 | 43.0 | 37.2 | 25.3 | 82.5 | 2.254 | 0.430 |  |
| clkbuf_4 | inv_8 | nor2_8 | 26.2 | 18.1 | 25.1 | 50.6 | 2.274 | 0.482 |  |
| clkbuf_4 | inv_12 | nor2_8 | 17.7 | 11.9 | 26.2 | 34.6 | 2.297 | 0.533 |  |
| clkbuf_4 | inv_16 | nor2_8 | 12.2 | 6.8 | 25.4 | 23.2 | 2.324 | 0.584 |  |
| clkbuf_8 | inv_4 | nor2_8 | 39.5 | 33.8 | 17.9 | 77.7 | 2.257 | 0.495 |  |
| clkbuf_8 | inv_8 | nor2_8 | 27.8 | 22.5 | 17.7 | 54.5 | 2.274 | 0.547 |  |
| clkbuf_8 | inv_12 | nor2_8 | 21.7 | 19.0 | 17.7 | 43.6 | 2.291 | 0.599 | chosen |
| clkbuf_8 | inv_16 | nor2_8 | 18.4 | 11.6 | 17.7 | 36.2 | 2.311 | 0.651 |  |
| clkbuf_16 | inv_4 | nor2_8 | 37.9 | 33.2 | 15.4 | 75.6 | 2.260 | 0.621 |  |
| clkbuf_16 | inv_8 | nor2_8 | 29.9 | 24.7 | 15.4 | 57.1 | 2.281 | 0.674 |  |
| clkbuf_16 | inv_12 | nor2_8 | 26.1 | 20.3 | 15.4 | 49.3 | 2.297 | 0.726 |  |
| clkbuf_16 | inv_16 | nor2_8 | 21.8 | 19.4 | 15.5 | 44.4 | 2.311 | 0.778 |  |

For each pair of stage sizes at each switch width, the last stage's pfet finger was then chosen on a 0.25 um grid to match the driver's rise and fall delays at slow and at fast behind the chosen pulse gate, at 100 MHz, where every gate settles. The first stage keeps pfet fingers of 2.25 um, so the last stage's pfet alone sets the match. The walls allow a mismatch of 5 % of their mean. A size whose gate never reached a level at some corner is listed with the measure that found no crossing.

| W (um) | stage 1 fingers | stage 2 fingers | pfet fingers, stage 1/2 (um) | rise, slow_lowrc (ps) | fall, slow_lowrc (ps) | driver rise/fall delay, slow_lowrc (ps) | driver rise/fall delay, fast (ps) | gap, fast (ps) | gap, slow_lowrc (ps) | edge loss, slow_lowrc (ps) | vdd_drv power, fast (mW) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 200 | 1 | 6 | 2.25/1.75 | 412 | 264 | 293/274 | 176/165 | 33.9 | 64.3 | 10.3 | 2.080 |
| 220 | 1 | 6 | 2.25/1.75 | 447 | 295 | 307/278 | 186/171 | 38.1 | 73.7 | 6.4 | 2.234 |
| 240 | 1 | 6 | 2.25/1.75 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 260 | 1 | 6 | 2.25/1.75 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 280 | 1 | 6 | 2.25/1.75 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 300 | 1 | 6 | 2.25/2.0 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 320 | 1 | 6 | 2.25/2.0 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 340 | 1 | 6 | 2.25/2.0 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 200 | 1 | 8 | 2.25/1.75 | 326 | 212 | 288/286 | 165/168 | 20.0 | 47.7 | 4.9 | 2.156 |
| 220 | 1 | 8 | 2.25/1.75 | 354 | 230 | 299/292 | 172/174 | 22.5 | 51.6 | 2.0 | 2.317 |
| 240 | 1 | 8 | 2.25/1.75 | 382 | 250 | 310/298 | 180/179 | 24.9 | 56.8 | -1.4 | 2.478 |
| 260 | 1 | 8 | 2.25/1.75 | 409 | 271 | 321/302 | 188/185 | 26.5 | 63.2 | -5.1 | 2.634 |
| 280 | 1 | 8 | 2.25/1.75 | 435 | 296 | 331/305 | 196/191 | 28.3 | 70.7 | -8.8 | 2.787 |
| 300 | 1 | 8 | 2.25/1.75 | 484 | 341 | 342/307 | 204/196 | 31.2 | 79.3 | -13.0 | 2.937 |
| 320 | 1 | 8 | 2.25/1.75 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 340 | 1 | 8 | 2.25/1.75 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 200 | 1 | 10 | 2.25/1.5 | 314 | 186 | 301/282 | 170/167 | 26.5 | 63.9 | 3.0 | 2.196 |
| 220 | 1 | 10 | 2.25/1.5 | 340 | 200 | 311/287 | 177/172 | 29.4 | 68.2 | -0.1 | 2.358 |
| 240 | 1 | 10 | 2.25/1.5 | 367 | 217 | 321/292 | 184/176 | 32.2 | 73.7 | -2.9 | 2.519 |
| 260 | 1 | 10 | 2.25/1.75 | 346 | 231 | 323/319 | 183/192 | 14.8 | 49.3 | -7.5 | 2.710 |
| 280 | 1 | 10 | 2.25/1.75 | 368 | 247 | 332/323 | 189/197 | 15.4 | 53.5 | -10.4 | 2.870 |
| 300 | 1 | 10 | 2.25/1.75 | 390 | 264 | 340/327 | 195/202 | 17.2 | 58.7 | -14.1 | 3.028 |
| 320 | 1 | 10 | 2.25/1.75 | 410 | 284 | 349/329 | 201/206 | 19.5 | 64.5 | -17.4 | 3.186 |
| 340 | 1 | 10 | 2.25/1.75 | 437 | 308 | 358/331 | 208/210 | 21.4 | 71.0 | -20.8 | 3.341 |
| 200 | 1 | 12 | 2.25/1.5 | 281 | 171 | 310/297 | 171/176 | 18.8 | 58.2 | -0.0 | 2.257 |
| 220 | 1 | 12 | 2.25/1.5 | 302 | 183 | 319/303 | 178/180 | 20.9 | 61.1 | -2.7 | 2.420 |
| 240 | 1 | 12 | 2.25/1.5 | 323 | 196 | 328/308 | 184/185 | 22.9 | 64.8 | -5.3 | 2.584 |
| 260 | 1 | 12 | 2.25/1.5 | 345 | 209 | 337/312 | 190/190 | 23.8 | 69.2 | -8.9 | 2.745 |
| 280 | 1 | 12 | 2.25/1.5 | 366 | 224 | 345/316 | 196/194 | 24.9 | 74.0 | -11.4 | 2.905 |
| 300 | 1 | 12 | 2.25/1.5 | 386 | 239 | 354/319 | 202/198 | 27.1 | 79.7 | -14.8 | 3.064 |
| 320 | 1 | 12 | 2.25/1.5 | 407 | 257 | 362/321 | 208/202 | 29.8 | 85.9 | -17.9 | 3.221 |
| 340 | 1 | 12 | 2.25/1.5 | 436 | 282 | 371/322 | 214/206 | 32.2 | 92.8 | -21.3 | 3.377 |
| 200 | 1 | 14 | 2.25/1.5 | 260 | 164 | 324/313 | 176/186 | 13.4 | 55.5 | -2.0 | 2.319 |
| 220 | 1 | 14 | 2.25/1.5 | 278 | 174 | 332/319 | 181/190 | 14.9 | 57.7 | -4.8 | 2.482 |
| 240 | 1 | 14 | 2.25/1.5 | 296 | 184 | 340/324 | 187/194 | 16.2 | 60.5 | -7.2 | 2.646 |
| 260 | 1 | 14 | 2.25/1.5 | 314 | 196 | 347/328 | 192/199 | 16.5 | 63.8 | -10.3 | 2.809 |
| 280 | 1 | 14 | 2.25/1.5 | 332 | 208 | 355/332 | 197/204 | 17.0 | 67.5 | -12.8 | 2.970 |
| 300 | 1 | 14 | 2.25/1.5 | 350 | 220 | 363/336 | 203/208 | 18.5 | 71.9 | -16.2 | 3.131 |
| 320 | 1 | 14 | 2.25/1.5 | 367 | 233 | 370/338 | 208/211 | 20.5 | 76.5 | -19.0 | 3.292 |
| 340 | 1 | 14 | 2.25/1.5 | 385 | 248 | 378/340 | 213/215 | 22.1 | 81.7 | -21.6 | 3.452 |
| 200 | 2 | 6 | 2.25/2.0 | 356 | 248 | 237/239 | 143/135 | 34.1 | 48.3 | 8.7 | 2.145 |
| 220 | 2 | 6 | 2.25/2.0 | 389 | 272 | 249/248 | 152/142 | 35.8 | 51.8 | 5.1 | 2.304 |
| 240 | 2 | 6 | 2.25/2.0 | 422 | 296 | 261/254 | 161/150 | 38.0 | 57.0 | 1.1 | 2.460 |
| 260 | 2 | 6 | 2.25/2.0 | 455 | 323 | 274/260 | 170/157 | 40.1 | 64.0 | -3.3 | 2.611 |
| 280 | 2 | 6 | 2.25/2.0 | 484 | 355 | 286/264 | 179/163 | 42.3 | 72.4 | -8.1 | 2.756 |
| 300 | 2 | 6 | 2.25/2.0 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 320 | 2 | 6 | 2.25/2.0 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 340 | 2 | 6 | 2.25/2.0 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 200 | 2 | 8 | 2.25/2.0 | 277 | 194 | 224/230 | 129/128 | 27.0 | 44.1 | 3.9 | 2.221 |
| 220 | 2 | 8 | 2.25/2.0 | 301 | 211 | 233/240 | 136/134 | 28.0 | 44.1 | 0.7 | 2.384 |
| 240 | 2 | 8 | 2.25/2.0 | 326 | 228 | 242/248 | 143/141 | 29.1 | 44.8 | -2.1 | 2.547 |
| 260 | 2 | 8 | 2.25/2.0 | 351 | 246 | 251/255 | 149/146 | 30.1 | 46.5 | -5.5 | 2.707 |
| 280 | 2 | 8 | 2.25/2.0 | 376 | 264 | 261/262 | 156/152 | 30.9 | 49.0 | -8.9 | 2.865 |
| 300 | 2 | 8 | 2.25/2.0 | 401 | 283 | 270/267 | 163/157 | 32.0 | 52.6 | -12.5 | 3.022 |
| 320 | 2 | 8 | 2.25/2.0 | 425 | 302 | 279/272 | 170/162 | 33.5 | 57.1 | -16.5 | 3.177 |
| 340 | 2 | 8 | 2.25/2.0 | 448 | 323 | 289/276 | 176/168 | 35.4 | 62.5 | -20.5 | 3.330 |
| 200 | 2 | 10 | 2.25/2.0 | 232 | 164 | 222/229 | 124/129 | 21.7 | 43.6 | 0.3 | 2.291 |
| 220 | 2 | 10 | 2.25/2.0 | 251 | 178 | 230/238 | 130/134 | 22.3 | 42.6 | -2.5 | 2.455 |
| 240 | 2 | 10 | 2.25/2.0 | 271 | 191 | 237/246 | 135/139 | 23.1 | 42.0 | -5.0 | 2.620 |
| 260 | 2 | 10 | 2.25/2.0 | 290 | 205 | 245/253 | 140/144 | 23.6 | 42.0 | -7.6 | 2.782 |
| 280 | 2 | 10 | 2.25/2.0 | 310 | 219 | 252/260 | 146/148 | 23.9 | 42.3 | -10.6 | 2.944 |
| 300 | 2 | 10 | 2.25/2.0 | 330 | 233 | 260/267 | 151/153 | 24.5 | 43.3 | -13.1 | 3.105 |
| 320 | 2 | 10 | 2.25/2.0 | 350 | 247 | 267/272 | 157/158 | 25.4 | 44.8 | -16.5 | 3.267 |
| 340 | 2 | 10 | 2.25/2.0 | 369 | 262 | 275/277 | 162/162 | 26.5 | 46.9 | -19.8 | 3.427 |
| 200 | 2 | 12 | 2.25/1.75 | 226 | 145 | 229/223 | 127/126 | 27.2 | 56.3 | -2.0 | 2.330 |
| 220 | 2 | 12 | 2.25/1.75 | 244 | 156 | 236/231 | 132/131 | 28.2 | 56.2 | -3.9 | 2.495 |
| 240 | 2 | 12 | 2.25/1.75 | 263 | 167 | 243/237 | 137/135 | 29.4 | 56.4 | -6.4 | 2.659 |
| 260 | 2 | 12 | 2.25/1.75 | 282 | 179 | 250/244 | 143/139 | 30.4 | 57.0 | -9.1 | 2.822 |
| 280 | 2 | 12 | 2.25/1.75 | 300 | 190 | 258/250 | 148/143 | 31.1 | 58.0 | -11.1 | 2.984 |
| 300 | 2 | 12 | 2.25/1.75 | 319 | 202 | 265/255 | 153/147 | 32.1 | 59.5 | -14.0 | 3.146 |
| 320 | 2 | 12 | 2.25/1.75 | 338 | 214 | 272/260 | 158/151 | 33.4 | 61.5 | -17.4 | 3.308 |
| 340 | 2 | 12 | 2.25/1.75 | 357 | 226 | 279/265 | 163/155 | 35.0 | 64.0 | -20.0 | 3.469 |
| 200 | 2 | 14 | 2.25/1.75 | 204 | 135 | 233/229 | 127/130 | 23.2 | 54.8 | -3.7 | 2.395 |
| 220 | 2 | 14 | 2.25/1.75 | 220 | 143 | 240/236 | 132/134 | 23.9 | 54.4 | -5.2 | 2.559 |
| 240 | 2 | 14 | 2.25/1.75 | 236 | 153 | 246/242 | 136/139 | 24.8 | 54.2 | -8.2 | 2.724 |
| 260 | 2 | 14 | 2.25/1.75 | 252 | 162 | 252/249 | 141/142 | 25.4 | 54.3 | -10.4 | 2.887 |
| 280 | 2 | 14 | 2.25/1.75 | 267 | 172 | 259/255 | 145/146 | 25.7 | 54.6 | -12.4 | 3.050 |
| 300 | 2 | 14 | 2.25/1.75 | 283 | 182 | 265/260 | 150/149 | 26.4 | 55.3 | -15.0 | 3.213 |
| 320 | 2 | 14 | 2.25/1.75 | 299 | 192 | 271/265 | 154/153 | 27.4 | 56.3 | -18.2 | 3.376 |
| 340 | 2 | 14 | 2.25/1.75 | 315 | 202 | 277/270 | 158/157 | 28.5 | 57.6 | -20.4 | 3.540 |
| 200 | 3 | 6 | 2.25/2.0 | 354 | 245 | 224/221 | 136/123 | 42.1 | 59.1 | 9.0 | 2.182 |
| 220 | 3 | 6 | 2.25/2.0 | 387 | 268 | 236/230 | 145/131 | 44.0 | 62.3 | 5.3 | 2.342 |
| 240 | 3 | 6 | 2.25/2.0 | 420 | 292 | 248/237 | 154/138 | 46.3 | 67.1 | 1.3 | 2.498 |
| 260 | 3 | 6 | 2.25/2.0 | 453 | 317 | 260/243 | 163/145 | 48.2 | 73.6 | -3.1 | 2.648 |
| 280 | 3 | 6 | 2.25/2.0 | 481 | 347 | 273/247 | 172/151 | 50.0 | 81.7 | -7.9 | 2.793 |
| 300 | 3 | 6 | 2.25/2.0 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 320 | 3 | 6 | 2.25/2.0 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 340 | 3 | 6 | 2.25/2.0 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 200 | 3 | 8 | 2.25/2.0 | 272 | 189 | 206/206 | 120/113 | 36.6 | 56.7 | 3.8 | 2.260 |
| 220 | 3 | 8 | 2.25/2.0 | 297 | 206 | 215/215 | 126/119 | 38.0 | 56.3 | 1.4 | 2.423 |
| 240 | 3 | 8 | 2.25/2.0 | 322 | 224 | 224/224 | 133/124 | 39.3 | 56.7 | -1.9 | 2.586 |
| 260 | 3 | 8 | 2.25/2.0 | 347 | 241 | 234/232 | 140/130 | 40.0 | 58.0 | -5.2 | 2.746 |
| 280 | 3 | 8 | 2.25/2.0 | 372 | 259 | 243/239 | 147/136 | 40.5 | 60.2 | -8.4 | 2.904 |
| 300 | 3 | 8 | 2.25/2.0 | 397 | 277 | 252/245 | 153/141 | 41.8 | 63.2 | -12.3 | 3.061 |
| 320 | 3 | 8 | 2.25/2.0 | 422 | 295 | 261/249 | 160/147 | 43.6 | 67.3 | -16.0 | 3.216 |
| 340 | 3 | 8 | 2.25/2.0 | 446 | 315 | 271/254 | 167/152 | 45.2 | 72.3 | -20.1 | 3.369 |
| 200 | 3 | 10 | 2.25/2.0 | 225 | 157 | 200/199 | 112/110 | 32.7 | 57.7 | 0.3 | 2.331 |
| 220 | 3 | 10 | 2.25/2.0 | 245 | 171 | 207/207 | 118/115 | 33.6 | 56.4 | -2.2 | 2.496 |
| 240 | 3 | 10 | 2.25/2.0 | 265 | 185 | 215/216 | 123/119 | 34.7 | 55.6 | -4.3 | 2.660 |
| 260 | 3 | 10 | 2.25/2.0 | 285 | 198 | 222/223 | 129/124 | 35.2 | 55.2 | -7.1 | 2.823 |
| 280 | 3 | 10 | 2.25/2.0 | 304 | 212 | 229/230 | 134/128 | 35.2 | 55.2 | -10.2 | 2.984 |
| 300 | 3 | 10 | 2.25/2.0 | 324 | 226 | 237/237 | 139/133 | 35.8 | 55.7 | -12.9 | 3.145 |
| 320 | 3 | 10 | 2.25/2.0 | 344 | 240 | 244/243 | 145/138 | 37.0 | 56.8 | -16.0 | 3.307 |
| 340 | 3 | 10 | 2.25/2.0 | 364 | 254 | 252/249 | 150/142 | 38.1 | 58.4 | -19.1 | 3.468 |
| 200 | 3 | 12 | 2.25/2.0 | 196 | 138 | 199/197 | 109/110 | 29.5 | 58.7 | -2.5 | 2.402 |
| 220 | 3 | 12 | 2.25/2.0 | 212 | 149 | 205/205 | 114/114 | 30.2 | 57.3 | -4.6 | 2.567 |
| 240 | 3 | 12 | 2.25/2.0 | 228 | 160 | 212/212 | 118/118 | 31.1 | 56.1 | -6.2 | 2.731 |
| 260 | 3 | 12 | 2.25/2.0 | 244 | 171 | 218/219 | 123/122 | 31.3 | 55.1 | -8.7 | 2.894 |
| 280 | 3 | 12 | 2.25/2.0 | 261 | 183 | 224/226 | 127/126 | 31.1 | 54.3 | -11.4 | 3.057 |
| 300 | 3 | 12 | 2.25/2.0 | 277 | 194 | 230/233 | 132/130 | 31.6 | 53.8 | -14.1 | 3.220 |
| 320 | 3 | 12 | 2.25/2.0 | 294 | 205 | 237/239 | 136/134 | 32.4 | 53.7 | -16.3 | 3.383 |
| 340 | 3 | 12 | 2.25/2.0 | 310 | 217 | 243/245 | 141/138 | 33.2 | 53.9 | -19.2 | 3.546 |
| 200 | 3 | 14 | 2.25/2.0 | 176 | 125 | 202/199 | 109/112 | 27.0 | 59.3 | -4.2 | 2.471 |
| 220 | 3 | 14 | 2.25/2.0 | 189 | 135 | 207/206 | 113/116 | 27.5 | 57.8 | -6.6 | 2.636 |
| 240 | 3 | 14 | 2.25/2.0 | 203 | 144 | 213/213 | 117/119 | 28.2 | 56.5 | -8.3 | 2.801 |
| 260 | 3 | 14 | 2.25/2.0 | 217 | 154 | 218/219 | 120/122 | 28.1 | 55.4 | -9.5 | 2.965 |
| 280 | 3 | 14 | 2.25/2.0 | 231 | 163 | 223/225 | 124/126 | 27.8 | 54.3 | -12.7 | 3.127 |
| 300 | 3 | 14 | 2.25/2.0 | 245 | 173 | 229/232 | 128/130 | 28.0 | 53.5 | -15.0 | 3.291 |
| 320 | 3 | 14 | 2.25/2.0 | 259 | 182 | 234/237 | 132/133 | 28.8 | 52.8 | -16.7 | 3.455 |
| 340 | 3 | 14 | 2.25/2.0 | 273 | 192 | 240/243 | 136/137 | 29.4 | 52.3 | -19.3 | 3.619 |

## Devices

The decks in sizing/decks measure each figure at each corner. The MiM unit is the drawn mim_unit, extracted by Magic with its plate capacitance.

| corner | Ron W (ohm um) | gate energy (fJ/um) | res_high_po sheet (ohm/sq) | resistor unit (ohm) | MiM stack (fF/um2) | MiM unit, extracted (pF) |
|---|---|---|---|---|---|---|
| tt | 757 | 4.12 | 324 | 185.9 | 4.040 | 3.787 |
| slow | 1121 | 3.16 | 385 | 216.9 | 4.533 | 4.231 |
| slow_lowrc | 1121 | 3.16 | 288 | 164.3 | 3.573 | 3.367 |
| fast | 417 | 4.97 | 269 | 157.1 | 3.573 | 3.367 |

## Recombiner weights

The harmonic-rejection recombiner weighs the eight paths by 1 and 1 + sqrt 2 (A Low-power Wideband Receiver Front-end Employing Active and Passive N-path Filters, section 4-3). The smallest integer pair within 0.15 % of that ratio is 12 and 29, with an error of 0.102 %.
