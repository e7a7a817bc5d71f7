# Sizing of the filter

This file is written by sizing/sizing.tcl. Run `make sizing` to repeat the study that made every number in it, unless a table names another command.

## Design

The filter's switch width W, the MiM units of each path, the input resistor r_in and the phase driver must clear the walls of the specification at once. They are the attenuation at slow_lowrc, the bandwidth and the insertion loss at every corner, the input match, the clock-driver power at fast, the tile area, and the dead time between the phases. The study measures the kit's devices at every corner, simulates the phase driver beside its switch for every candidate, scans the design space with the N-path relations, and checks the chosen point with a transistor-level schematic filter driven by its own phase drivers.

Each phase driver is a pulse gate of sky130_fd_sc_hd cells followed by switch_driver, two inverters drawn by the project. Pulse k is high while tap k is high and tap k+1 is still low. The rise of tap k+1 ends pulse k through the NOR's input A and starts pulse k+1 through an inverter and the NOR's input B, so the dead time comes from that inverter, whose size the study chooses. The switch driver's rise and fall delays match at slow and at fast, so it carries the gap to the switch gate. Each tap reaches its two phase drivers through the tap buffer cell from vdd and a tap wire of the same length for every tap.

## Result

No point clears every wall but the clock power, so the window is empty and no point is chosen. params/npath_filter.tcl and params/clock_budget.tcl are not written, and the filter must not be laid out until the design changes.

The dead time closes it. The floor of 15.4 ps, the largest tap-spacing excess, admits as pulse gate clkbuf_16 with inv_12, whose gap on the reference driver is 23.1 ps at fast and 45.6 ps at slow_lowrc. On the drivers whose rise and fall delays match within 5 %, the largest gap is 51 to 93 ps, at 200 MHz, where a large switch's gate barely settles within its pulse, and the attenuation at slow_lowrc reaches at most 12.65 dB in the model. The points that keep the attenuation all have drivers whose delays differ by 6 to 20 %, which shortens the gap.

The map gives, for each switch width and driver, the walls that close the point that misses the fewest. "gate does not settle" marks a driver whose gate never crossed a measured level at some corner with any pfet of the grid.

| W (um) by driver fingers | 1/6 | 1/8 | 1/10 | 1/12 | 1/14 | 2/6 | 2/8 | 2/10 | 2/12 | 2/14 | 3/6 | 3/8 | 3/10 | 3/12 | 3/14 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 180 | attenuation, clock_power, dead_time, driver_match | attenuation, clock_power, dead_time, driver_match | attenuation, clock_power, dead_time, driver_match | attenuation, clock_power, dead_time, driver_match | attenuation, clock_power, dead_time, driver_match | attenuation, clock_power | attenuation, clock_power | attenuation, clock_power, driver_match | attenuation, clock_power, duty, driver_match | attenuation, clock_power, duty, driver_match | attenuation, clock_power, duty | attenuation, clock_power, duty | attenuation, clock_power, duty | attenuation, clock_power, duty, driver_match | attenuation, clock_power, duty, driver_match |
| 200 | attenuation, clock_power, dead_time, driver_match | clock_power, dead_time, driver_match | clock_power, dead_time, driver_match | clock_power, dead_time, driver_match | clock_power, dead_time, driver_match | attenuation, clock_power, duty | attenuation, clock_power | attenuation, clock_power, driver_match | attenuation, clock_power, driver_match | attenuation, clock_power, dead_time, driver_match | attenuation, clock_power, duty | attenuation, clock_power, duty | attenuation, clock_power, duty | attenuation, clock_power, duty | attenuation, clock_power, duty, driver_match |
| 220 | gate does not settle | clock_power, dead_time, driver_match | clock_power, dead_time, driver_match | clock_power, dead_time, driver_match | clock_power, dead_time, driver_match | attenuation, clock_power, duty, driver_match | attenuation, clock_power | attenuation, clock_power, driver_match | attenuation, clock_power, driver_match | attenuation, clock_power, dead_time, driver_match | attenuation, clock_power, duty, driver_match | attenuation, clock_power, duty | attenuation, clock_power, duty | attenuation, clock_power, duty | attenuation, clock_power, duty |
| 240 | gate does not settle | clock_power, dead_time, driver_match | clock_power, dead_time, driver_match | clock_power, dead_time, driver_match | clock_power, dead_time, driver_match | attenuation, clock_power, duty, driver_match | attenuation, clock_power, duty | attenuation, clock_power | attenuation, clock_power, driver_match | attenuation, clock_power, dead_time, driver_match | attenuation, clock_power, duty, driver_match | attenuation, clock_power, duty | attenuation, clock_power, duty | attenuation, clock_power, duty | attenuation, clock_power, duty |
| 260 | gate does not settle | clock_power, dead_time, driver_match | clock_power, dead_time, driver_match | clock_power, dead_time, driver_match | clock_power, dead_time, driver_match | attenuation, clock_power, duty, driver_match | attenuation, clock_power, duty | attenuation, clock_power | clock_power, driver_match | clock_power, dead_time, driver_match | attenuation, clock_power, duty, driver_match | attenuation, clock_power, duty | attenuation, clock_power, duty | attenuation, clock_power, duty | attenuation, clock_power, duty |
| 280 | gate does not settle | gate does not settle | clock_power, dead_time, driver_match | clock_power, dead_time, driver_match | clock_power, dead_time, driver_match | gate does not settle | attenuation, clock_power, duty, driver_match | clock_power, duty | clock_power, driver_match | clock_power, dead_time, driver_match | attenuation, clock_power, duty, driver_match | attenuation, clock_power, duty | attenuation, clock_power, duty | attenuation, clock_power, duty | attenuation, clock_power, duty |
| 300 | gate does not settle | gate does not settle | clock_power, dead_time, driver_match | clock_power, dead_time, driver_match | clock_power, dead_time, driver_match | gate does not settle | clock_power, duty, driver_match | clock_power, duty | clock_power, driver_match | clock_power, dead_time, driver_match | gate does not settle | attenuation, clock_power, duty, driver_match | attenuation, clock_power, duty | attenuation, clock_power, duty | clock_power, duty |
| 320 | gate does not settle | gate does not settle | clock_power, dead_time, driver_match | clock_power, dead_time, driver_match | clock_power, dead_time, driver_match | gate does not settle | clock_power, duty, driver_match | clock_power, duty, driver_match | clock_power, driver_match | clock_power, dead_time, driver_match | gate does not settle | attenuation, clock_power, duty, driver_match | attenuation, clock_power, duty | attenuation, clock_power, duty | clock_power, duty |

## Nearest point

The point nearest the window misses the fewest walls, then has the best attenuation margin. It misses clock_power, driver_match.

| parameter | value |
|---|---|
| switch width | 320 um, 16 units of 20 um |
| MiM units a path | 13 |
| r_in | 2 rows in series, each of 15 res_high_po units |
| pulse gate | inv_12 on tap k and nor2_4, taps through clkbuf_16 |
| switch driver | 2 and 12 fingers, each an nfet of 1.0 um and a pfet of 2.25 um, rise and fall delays 6.9 % apart |
| attenuation at slow_lowrc, model | 13.23 dB |
| vdd_drv power at fast | 3.293 mW |
| dead time | 16.8 ps at fast and 100 MHz over 40 mismatch samples (seed 6), to 49.0 ps at slow |

sizing/decks/filter.sp simulates the schematic filter at this point with its eight phase drivers and a driver schematic written from its sizes, at the walls' corners. The second simulation at this point meets the walls at their corners. Each cell gives the model's figure, then the simulation's.

| corner | LO (MHz) | IL (dB) | S11 (dB) | BW (MHz) | attenuation (dB) | gap (ps) | duty (%) | vdd_drv power (mW) |
|---|---|---|---|---|---|---|---|---|
| slow_lowrc | 200 | 1.97 / 2.16 | -15.67 / -16.27 | 26.00 / 27.81 | 13.23 / 12.48 | 49.0 / 49.8 | 11.22 to 11.68 | 2.098 / 2.106 |
| slow | 200 | 2.49 / 2.66 | -13.60 / -13.96 | 20.07 / 21.10 | 13.93 / 13.06 | 49.0 / 49.7 | 11.22 to 11.68 | 2.098 / 2.106 |
| slow | 100 | 2.36 / 2.57 | -13.29 / -13.78 | 20.28 / 22.20 | 1.04 / 1.23 | 42.9 / 44.6 | 11.88 to 12.17 | 1.071 |

| row | corner | LO (MHz) | limit | model | model margin | simulation | simulation margin |
|---|---|---|---|---|---|---|---|
| il | tt | 100 | max 3.0 | 2.01 | 0.99 | not run |  |
| il | tt | 200 | max 3.0 | 2.25 | 0.75 | not run |  |
| il | slow | 100 | max 3.0 | 2.36 | 0.64 | 2.57 | 0.43 |
| il | slow | 200 | max 3.0 | 2.49 | 0.51 | 2.66 | 0.34 |
| il | slow_lowrc | 100 | max 3.0 | 1.74 | 1.26 | not run |  |
| il | slow_lowrc | 200 | max 3.0 | 1.97 | 1.03 | 2.16 | 0.84 |
| il | fast | 100 | max 3.0 | 1.62 | 1.38 | not run |  |
| il | fast | 200 | max 3.0 | 1.95 | 1.05 | not run |  |
| s11 | tt | 100 | max -10.0 | -14.16 | 4.16 | not run |  |
| s11 | tt | 200 | max -10.0 | -14.91 | 4.91 | not run |  |
| s11 | slow | 100 | max -10.0 | -13.29 | 3.29 | -13.78 | 3.78 |
| s11 | slow | 200 | max -10.0 | -13.60 | 3.60 | -13.96 | 3.96 |
| s11 | slow_lowrc | 100 | max -10.0 | -14.80 | 4.80 | not run |  |
| s11 | slow_lowrc | 200 | max -10.0 | -15.67 | 5.67 | -16.27 | 6.27 |
| s11 | fast | 100 | max -10.0 | -14.82 | 4.82 | not run |  |
| s11 | fast | 200 | max -10.0 | -16.19 | 6.19 | not run |  |
| bandwidth | tt | 200 | min 20.0 | 24.44 | 4.44 | not run |  |
| bandwidth | slow | 200 | min 20.0 | 20.07 | 0.07 | 21.10 | 1.10 |
| bandwidth | slow_lowrc | 200 | min 20.0 | 26.00 | 6.00 | 27.81 | 7.81 |
| bandwidth | fast | 200 | min 20.0 | 28.69 | 8.69 | not run |  |
| bandwidth | tt | 200 | max 60.0 | 24.44 | 35.56 | not run |  |
| bandwidth | slow | 200 | max 60.0 | 20.07 | 39.93 | 21.10 | 38.90 |
| bandwidth | slow_lowrc | 200 | max 60.0 | 26.00 | 34.00 | 27.81 | 32.19 |
| bandwidth | fast | 200 | max 60.0 | 28.69 | 31.31 | not run |  |
| attenuation | tt | 200 | min 12.0 | 17.02 | 5.02 | not run |  |
| attenuation | slow | 200 | min 12.0 | 13.93 | 1.93 | 13.06 | 1.06 |
| attenuation | slow_lowrc | 200 | min 12.0 | 13.23 | 1.23 | 12.48 | 0.48 |
| attenuation | fast | 200 | min 12.0 | 17.48 | 5.48 | not run |  |
| attenuation_lo100 | tt | 100 | min 12.0 | 1.14 | -10.86 | not run |  |
| attenuation_lo100 | slow | 100 | min 12.0 | 1.04 | -10.96 | 1.23 | -10.77 |
| attenuation_lo100 | slow_lowrc | 100 | min 12.0 | 1.00 | -11.00 | not run |  |
| attenuation_lo100 | fast | 100 | min 12.0 | 1.13 | -10.87 | not run |  |

## Dead time

The floor is the largest tap-spacing excess. The excess adds the loop's static phase error, which lands on the wrap spacing from tap 7 to tap 0, the delay line's cell error and the largest spacing excess that the tap buffers gave over the mismatch samples of the point. The first two are allocations that the clock generator must meet. The cell error is 0.5 % of an eighth of the period. The present delay cell spreads by 1.52 % of its delay at the bottom of its control range at tt (20 mismatch samples of sizing/decks/delay.sp), so its starving devices must grow before the delay line meets its allocation.

| LO (MHz) | loop static phase error (ps) | delay cell error (ps) | tap buffers (ps) | largest excess (ps) |
|---|---|---|---|---|
| 100 | 4.00 | 6.25 | 5.18 | 15.43 |
| 200 | 4.00 | 3.12 | 5.18 | 12.30 |

The nearest point's phase driver at each corner and LO. A gate that barely settles within its pulse at 200 MHz shows a larger gap there than at 100 MHz:

| corner | LO (MHz) | gate rise (ps) | gate fall (ps) | driver rise delay (ps) | driver fall delay (ps) | gap at half supply (ps) | gap at 0.4 V (ps) | width at half supply (ps) | edge loss (ps) | tap rise (ps) | tap fall (ps) | vdd_drv power (mW) | vdd tap power (mW) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 200 | 216 | 147 | 192 | 207 | 25.8 | -72.0 | 599.1 | -32.1 | 98 | 72 | 2.750 | 0.652 |
| slow | 200 | 275 | 216 | 274 | 285 | 49.0 | -70.9 | 575.9 | -11.5 | 138 | 114 | 2.098 | 0.513 |
| slow_lowrc | 200 | 275 | 216 | 274 | 285 | 49.0 | -70.9 | 575.9 | -11.5 | 138 | 114 | 2.098 | 0.513 |
| fast | 200 | 187 | 113 | 152 | 162 | 23.2 | -61.8 | 601.8 | -53.7 | 84 | 56 | 3.293 | 0.766 |
| tt | 100 | 216 | 147 | 192 | 207 | 25.4 | -72.4 | 1224.5 | -34.1 | 98 | 72 | 1.377 | 0.326 |
| slow_lowrc | 100 | 275 | 214 | 274 | 291 | 42.9 | -77.0 | 1207.0 | -11.6 | 138 | 114 | 1.066 | 0.256 |
| slow | 100 | 275 | 214 | 274 | 291 | 42.9 | -77.0 | 1207.0 | -11.6 | 138 | 114 | 1.066 | 0.256 |
| fast | 100 | 187 | 113 | 152 | 162 | 23.1 | -61.9 | 1226.8 | -80.7 | 84 | 56 | 1.646 | 0.383 |

## Clock power

clock_power counts the pulse gates, the switch drivers, the switch gates and the short gate wires, all from vdd_drv, over eight phases. The three attempts at the nearest point follow. The third lowers the last stage's rail at fast and counts that stage's current at 1.95 V, as a linear regulator from vdd_drv would draw it. The least rail that keeps the attenuation and the insertion loss at fast in the model is 1.3 V, where the phase driver draws 2.602 mW from the 1.95 V supply.

| attempt | design | power at fast (mW) | run |
|---|---|---|---|
| 1 | sky130_fd_sc_hd chain, one clkinv_16 in the last stage, beside the switch | 3.710 | sizing/decks/driver.sp at W = 320 um |
| 2 | the drawn switch_driver with its kit-cell pulse gate | 3.293 | sizing/decks/phase.sp at W = 320 um |
| 3 | the same, its last stage on a rail lowered at fast, drawn from 1.95 V | 2.602 | sizing/decks/phase.sp and ron.sp at fast |

| last-stage rail (V) | Ron W (ohm um) | last-stage pfet finger (um) | rise against fall delay (%) | gate rise (ps) | gate fall (ps) | gap at half swing (ps) | attenuation, model (dB) | IL, model (dB) | power from 1.95 V (mW) |
|---|---|---|---|---|---|---|---|---|---|
| 1.0 | 1259 | the gate does not settle with any pfet of the scan |  |  |  |  |  |  |  |
| 1.1 | 928 | 9.00 | 29.8 | 236 | 101 | 109.9 | 8.13 | 1.75 | 2.393 |
| 1.2 | 753 | 9.00 | 10.1 | 161 | 105 | 58.7 | 11.53 | 1.83 | 2.612 |
| 1.3 | 646 | 6.75 | 3.1 | 148 | 100 | 40.7 | 13.69 | 1.88 | 2.602 |
| 1.4 | 574 | 5.62 | 3.4 | 139 | 100 | 27.5 | 14.85 | 1.90 | 2.682 |
| 1.5 | 523 | 4.50 | 6.1 | 142 | 101 | 23.1 | 15.90 | 1.92 | 2.752 |

## Phase driver

The pulse gate and the tap buffer were chosen first, on a driver of 2 and 10 fingers at W = 200 um, matched as below. A larger inverter shortens the gap, and a weaker tap buffer shortens it further through its slower edges, but spreads it more under mismatch. The study takes the pair with the least gap at slow_lowrc whose least gap at fast over 20 mismatch samples clears its floor.

| tap buffer | inverter | gap, fast (ps) | least gap, fast, mismatch (ps) | floor (ps) | gap, slow_lowrc (ps) | vdd_drv power, fast (mW) | tap power, fast (mW) |  |
|---|---|---|---|---|---|---|---|---|
| clkbuf_4 | inv_4 | 26.6 | 20.8 | 25.4 | 53.2 | 2.134 | 0.380 |  |
| clkbuf_4 | inv_8 | 15.1 | 6.2 | 26.1 | 31.0 | 2.154 | 0.431 |  |
| clkbuf_4 | inv_12 | 8.4 | 4.0 | 25.9 | 18.2 | 2.177 | 0.483 |  |
| clkbuf_4 | inv_16 | 3.6 | -5.0 | 25.3 | 8.5 | 2.203 | 0.534 |  |
| clkbuf_8 | inv_4 | 29.8 | 24.1 | 18.0 | 59.2 | 2.136 | 0.445 |  |
| clkbuf_8 | inv_8 | 22.2 | 15.6 | 17.7 | 43.9 | 2.154 | 0.497 |  |
| clkbuf_8 | inv_12 | 17.2 | 11.4 | 18.1 | 35.8 | 2.170 | 0.548 |  |
| clkbuf_8 | inv_16 | 14.3 | 8.5 | 17.7 | 29.6 | 2.190 | 0.600 |  |
| clkbuf_16 | inv_4 | 32.6 | 26.1 | 15.3 | 62.9 | 2.139 | 0.570 |  |
| clkbuf_16 | inv_8 | 27.0 | 17.8 | 15.4 | 51.8 | 2.156 | 0.622 |  |
| clkbuf_16 | inv_12 | 23.1 | 17.3 | 15.3 | 45.6 | 2.171 | 0.675 | chosen |
| clkbuf_16 | inv_16 | 20.5 | 15.2 | 15.3 | 42.5 | 2.190 | 0.727 |  |

For each pair of stage sizes at each switch width, the pfet finger width was then chosen on a 0.25 um grid to match the driver's rise and fall delays at slow and at fast behind the chosen pulse gate, at 100 MHz, where every gate settles. The walls allow a mismatch of 5 % of their mean. A size whose gate never reached a level at some corner is listed with the measure that found no crossing.

| W (um) | stage 1 fingers | stage 2 fingers | pfet finger (um) | rise, slow_lowrc (ps) | fall, slow_lowrc (ps) | driver rise/fall delay, slow_lowrc (ps) | driver rise/fall delay, fast (ps) | gap, fast (ps) | gap, slow_lowrc (ps) | edge loss, slow_lowrc (ps) | vdd_drv power, fast (mW) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 180 | 1 | 6 | 1.5 | 432 | 257 | 295/299 | 180/184 | 17.7 | 38.5 | 21.3 | 1.809 |
| 200 | 1 | 6 | 1.5 | 474 | 293 | 311/303 | 192/190 | 22.6 | 50.3 | 17.4 | 1.959 |
| 220 | 1 | 6 | 1.5 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 240 | 1 | 6 | 1.5 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 260 | 1 | 6 | 1.5 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 280 | 1 | 6 | 1.5 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 300 | 1 | 6 | 1.5 | rise_s found no crossing at tt, 200 MHz |  |  |  |  |  |  |  |
| 320 | 1 | 6 | 1.75 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 180 | 1 | 8 | 2.25 | 249 | 198 | 280/306 | 153/176 | 0.8 | 21.1 | 9.9 | 1.952 |
| 200 | 1 | 8 | 2.25 | 270 | 215 | 289/315 | 159/182 | -0.1 | 19.6 | 7.1 | 2.115 |
| 220 | 1 | 8 | 2.25 | 291 | 232 | 297/324 | 165/188 | -0.4 | 19.4 | 4.5 | 2.278 |
| 240 | 1 | 8 | 2.25 | 312 | 249 | 306/332 | 171/195 | -0.3 | 20.4 | 1.5 | 2.442 |
| 260 | 1 | 8 | 2.25 | 334 | 267 | 315/339 | 177/201 | -0.2 | 21.8 | -1.6 | 2.605 |
| 280 | 1 | 8 | 1.5 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 300 | 1 | 8 | 1.5 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 320 | 1 | 8 | 1.5 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 180 | 1 | 10 | 2.25 | 223 | 179 | 296/323 | 159/188 | -5.2 | 19.8 | 7.4 | 2.027 |
| 200 | 1 | 10 | 2.25 | 240 | 192 | 304/332 | 164/193 | -6.4 | 18.1 | 4.7 | 2.190 |
| 220 | 1 | 10 | 2.25 | 256 | 206 | 311/340 | 169/199 | -6.9 | 17.4 | 2.4 | 2.354 |
| 240 | 1 | 10 | 2.25 | 273 | 219 | 319/348 | 174/204 | -7.3 | 17.6 | -0.6 | 2.518 |
| 260 | 1 | 10 | 2.25 | 290 | 233 | 326/354 | 178/210 | -7.6 | 17.9 | -3.3 | 2.682 |
| 280 | 1 | 10 | 2.25 | 307 | 247 | 333/361 | 183/216 | -7.8 | 18.2 | -6.2 | 2.846 |
| 300 | 1 | 10 | 2.25 | 324 | 262 | 340/366 | 188/221 | -7.6 | 19.1 | -9.2 | 3.009 |
| 320 | 1 | 10 | 2.25 | 341 | 277 | 347/371 | 193/226 | -7.6 | 21.3 | -12.2 | 3.171 |
| 180 | 1 | 12 | 2.25 | 212 | 171 | 315/343 | 167/202 | -10.3 | 18.8 | 6.2 | 2.104 |
| 200 | 1 | 12 | 2.25 | 225 | 181 | 322/351 | 172/207 | -11.7 | 17.4 | 3.4 | 2.267 |
| 220 | 1 | 12 | 2.25 | 239 | 192 | 329/358 | 176/212 | -12.5 | 16.9 | 0.4 | 2.430 |
| 240 | 1 | 12 | 2.25 | 253 | 204 | 336/365 | 180/217 | -13.0 | 17.0 | -1.9 | 2.595 |
| 260 | 1 | 12 | 2.25 | 266 | 215 | 342/372 | 185/222 | -13.6 | 17.0 | -4.5 | 2.759 |
| 280 | 1 | 12 | 2.25 | 280 | 226 | 349/378 | 189/227 | -14.0 | 16.8 | -7.1 | 2.923 |
| 300 | 1 | 12 | 2.25 | 294 | 238 | 355/383 | 193/232 | -14.1 | 17.2 | -10.0 | 3.087 |
| 320 | 1 | 12 | 2.25 | 308 | 251 | 362/388 | 197/237 | -14.4 | 18.6 | -12.6 | 3.250 |
| 180 | 1 | 14 | 2.25 | 207 | 167 | 335/362 | 177/216 | -14.9 | 19.7 | 4.9 | 2.184 |
| 200 | 1 | 14 | 2.25 | 218 | 176 | 342/369 | 181/221 | -16.5 | 18.6 | 2.5 | 2.346 |
| 220 | 1 | 14 | 2.25 | 230 | 186 | 348/376 | 185/226 | -17.4 | 18.3 | -0.0 | 2.510 |
| 240 | 1 | 14 | 2.25 | 242 | 196 | 355/383 | 189/231 | -18.1 | 18.6 | -2.9 | 2.674 |
| 260 | 1 | 14 | 2.25 | 254 | 206 | 361/389 | 193/236 | -18.9 | 18.7 | -5.2 | 2.838 |
| 280 | 1 | 14 | 2.25 | 265 | 215 | 367/394 | 197/241 | -19.4 | 18.4 | -8.0 | 3.002 |
| 300 | 1 | 14 | 2.25 | 277 | 225 | 373/399 | 200/245 | -19.7 | 18.6 | -10.7 | 3.165 |
| 320 | 1 | 14 | 2.25 | 289 | 236 | 379/405 | 204/250 | -20.1 | 19.6 | -13.2 | 3.328 |
| 180 | 2 | 6 | 2.0 | 323 | 226 | 234/235 | 138/132 | 38.3 | 58.0 | 15.5 | 1.895 |
| 200 | 2 | 6 | 2.0 | 356 | 250 | 246/245 | 147/139 | 38.8 | 59.7 | 12.4 | 2.056 |
| 220 | 2 | 6 | 2.0 | 389 | 274 | 259/253 | 156/147 | 39.9 | 64.0 | 8.7 | 2.214 |
| 240 | 2 | 6 | 2.0 | 423 | 300 | 271/259 | 165/154 | 41.6 | 70.4 | 4.7 | 2.370 |
| 260 | 2 | 6 | 2.0 | 452 | 328 | 283/263 | 174/161 | 44.0 | 78.1 | 0.3 | 2.522 |
| 280 | 2 | 6 | 2.0 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 300 | 2 | 6 | 2.0 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 320 | 2 | 6 | 2.0 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 180 | 2 | 8 | 2.25 | 229 | 178 | 223/228 | 123/126 | 30.9 | 57.0 | 9.2 | 1.995 |
| 200 | 2 | 8 | 1.75 | 312 | 198 | 240/242 | 140/138 | 32.7 | 54.1 | 9.5 | 2.104 |
| 220 | 2 | 8 | 1.75 | 341 | 216 | 251/249 | 148/144 | 34.1 | 56.9 | 6.5 | 2.266 |
| 240 | 2 | 8 | 1.75 | 369 | 234 | 261/256 | 156/150 | 36.0 | 61.3 | 3.2 | 2.427 |
| 260 | 2 | 8 | 1.75 | 398 | 253 | 272/261 | 164/155 | 38.2 | 66.2 | -0.2 | 2.585 |
| 280 | 2 | 8 | 1.75 | 426 | 274 | 283/266 | 171/160 | 41.2 | 71.7 | -3.8 | 2.740 |
| 300 | 2 | 8 | 2.0 | 401 | 286 | 280/275 | 167/162 | 36.5 | 63.0 | -8.0 | 2.935 |
| 320 | 2 | 8 | 2.0 | 425 | 307 | 290/278 | 174/168 | 38.5 | 68.2 | -11.9 | 3.089 |
| 180 | 2 | 10 | 2.25 | 195 | 153 | 226/229 | 122/128 | 27.6 | 59.2 | 6.0 | 2.070 |
| 200 | 2 | 10 | 1.75 | 259 | 170 | 236/246 | 133/140 | 23.1 | 45.6 | 6.4 | 2.171 |
| 220 | 2 | 10 | 1.5 | 324 | 188 | 251/258 | 148/150 | 25.4 | 46.2 | 5.6 | 2.302 |
| 240 | 2 | 10 | 1.5 | 350 | 202 | 261/264 | 155/156 | 27.5 | 50.6 | 2.6 | 2.464 |
| 260 | 2 | 10 | 1.5 | 377 | 218 | 271/269 | 162/160 | 30.1 | 55.3 | -0.6 | 2.624 |
| 280 | 2 | 10 | 1.5 | 404 | 234 | 281/273 | 170/165 | 33.4 | 60.2 | -3.8 | 2.782 |
| 300 | 2 | 10 | 1.5 | 430 | 251 | 291/277 | 177/169 | 37.2 | 66.1 | -7.3 | 2.936 |
| 320 | 2 | 10 | 1.5 | 453 | 271 | 301/279 | 184/172 | 40.9 | 73.7 | -11.0 | 3.087 |
| 180 | 2 | 12 | 2.25 | 176 | 138 | 233/235 | 123/133 | 24.7 | 59.9 | 4.6 | 2.144 |
| 200 | 2 | 12 | 2.25 | 190 | 149 | 239/243 | 128/138 | 23.4 | 57.3 | 2.5 | 2.307 |
| 220 | 2 | 12 | 2.25 | 203 | 160 | 245/251 | 132/142 | 22.5 | 55.4 | 0.0 | 2.472 |
| 240 | 2 | 12 | 2.25 | 218 | 171 | 251/258 | 136/146 | 22.1 | 54.1 | -1.9 | 2.637 |
| 260 | 2 | 12 | 2.25 | 232 | 182 | 257/265 | 140/151 | 21.9 | 52.7 | -4.3 | 2.801 |
| 280 | 2 | 12 | 2.25 | 246 | 193 | 262/272 | 144/154 | 22.3 | 50.9 | -6.3 | 2.966 |
| 300 | 2 | 12 | 2.25 | 260 | 205 | 268/279 | 148/158 | 22.8 | 49.6 | -8.8 | 3.129 |
| 320 | 2 | 12 | 2.25 | 275 | 216 | 274/285 | 152/162 | 23.2 | 49.0 | -11.5 | 3.293 |
| 180 | 2 | 14 | 2.25 | 164 | 130 | 242/244 | 127/139 | 22.2 | 59.7 | 3.3 | 2.217 |
| 200 | 2 | 14 | 2.25 | 176 | 139 | 247/252 | 131/143 | 20.8 | 57.3 | 1.0 | 2.381 |
| 220 | 2 | 14 | 2.25 | 187 | 148 | 253/258 | 134/148 | 19.8 | 55.5 | -0.6 | 2.546 |
| 240 | 2 | 14 | 2.25 | 200 | 157 | 258/265 | 138/151 | 19.2 | 54.3 | -2.6 | 2.711 |
| 260 | 2 | 14 | 2.25 | 212 | 167 | 263/272 | 141/155 | 18.9 | 52.9 | -5.2 | 2.876 |
| 280 | 2 | 14 | 2.25 | 223 | 176 | 268/278 | 145/159 | 19.1 | 51.0 | -7.0 | 3.040 |
| 300 | 2 | 14 | 2.25 | 236 | 186 | 273/284 | 148/162 | 19.5 | 49.5 | -9.3 | 3.204 |
| 320 | 2 | 14 | 2.25 | 248 | 195 | 278/290 | 151/166 | 19.7 | 48.7 | -11.8 | 3.368 |
| 180 | 3 | 6 | 2.5 | 261 | 222 | 214/218 | 119/117 | 48.8 | 77.9 | 12.7 | 1.979 |
| 200 | 3 | 6 | 2.25 | 316 | 245 | 229/228 | 132/126 | 50.1 | 78.0 | 10.8 | 2.117 |
| 220 | 3 | 6 | 2.25 | 346 | 269 | 240/237 | 140/133 | 50.2 | 79.1 | 7.6 | 2.277 |
| 240 | 3 | 6 | 2.25 | 376 | 292 | 251/245 | 148/140 | 50.6 | 82.3 | 3.9 | 2.436 |
| 260 | 3 | 6 | 2.25 | 405 | 317 | 262/251 | 156/147 | 51.2 | 86.9 | -0.2 | 2.592 |
| 280 | 3 | 6 | 2.25 | 432 | 343 | 273/256 | 164/154 | 52.3 | 92.3 | -4.6 | 2.744 |
| 300 | 3 | 6 | 2.25 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 320 | 3 | 6 | 2.25 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 180 | 3 | 8 | 2.75 | 190 | 173 | 207/201 | 110/108 | 51.3 | 92.8 | 7.2 | 2.090 |
| 200 | 3 | 8 | 2.75 | 207 | 189 | 214/212 | 114/114 | 49.5 | 88.1 | 5.2 | 2.253 |
| 220 | 3 | 8 | 2.75 | 225 | 207 | 221/223 | 119/119 | 48.0 | 84.1 | 2.6 | 2.417 |
| 240 | 3 | 8 | 2.5 | 264 | 224 | 229/232 | 127/126 | 46.4 | 78.9 | 0.8 | 2.552 |
| 260 | 3 | 8 | 2.25 | 312 | 242 | 241/239 | 138/133 | 47.6 | 78.9 | -1.7 | 2.686 |
| 280 | 3 | 8 | 2.25 | 334 | 259 | 249/246 | 144/138 | 48.0 | 79.1 | -4.9 | 2.847 |
| 300 | 3 | 8 | 2.25 | 356 | 277 | 257/253 | 150/144 | 48.8 | 80.3 | -8.1 | 3.007 |
| 320 | 3 | 8 | 2.25 | 378 | 296 | 266/258 | 156/150 | 49.7 | 82.9 | -11.8 | 3.165 |
| 180 | 3 | 10 | 2.25 | 188 | 145 | 207/197 | 110/108 | 46.5 | 87.8 | 6.2 | 2.110 |
| 200 | 3 | 10 | 2.25 | 205 | 159 | 214/206 | 115/113 | 45.8 | 84.9 | 3.9 | 2.273 |
| 220 | 3 | 10 | 2.25 | 223 | 172 | 220/215 | 120/117 | 45.4 | 82.7 | 1.9 | 2.437 |
| 240 | 3 | 10 | 2.75 | 204 | 185 | 227/221 | 121/120 | 48.5 | 91.5 | -1.6 | 2.668 |
| 260 | 3 | 10 | 2.75 | 218 | 198 | 232/230 | 125/125 | 47.5 | 88.5 | -4.0 | 2.832 |
| 280 | 3 | 10 | 2.75 | 232 | 212 | 238/238 | 128/129 | 46.7 | 85.2 | -6.1 | 2.997 |
| 300 | 3 | 10 | 2.25 | 292 | 227 | 247/245 | 139/136 | 45.8 | 77.7 | -8.3 | 3.091 |
| 320 | 3 | 10 | 2.25 | 310 | 241 | 253/251 | 144/141 | 46.4 | 77.8 | -11.2 | 3.254 |
| 180 | 3 | 12 | 2.25 | 166 | 128 | 210/198 | 110/109 | 44.9 | 90.4 | 3.7 | 2.185 |
| 200 | 3 | 12 | 2.25 | 180 | 139 | 216/205 | 114/113 | 44.0 | 87.6 | 2.5 | 2.348 |
| 220 | 3 | 12 | 2.25 | 194 | 150 | 221/213 | 118/117 | 43.4 | 85.5 | 0.1 | 2.513 |
| 240 | 3 | 12 | 2.25 | 208 | 162 | 227/220 | 122/121 | 43.1 | 84.0 | -1.7 | 2.677 |
| 260 | 3 | 12 | 2.25 | 223 | 173 | 233/227 | 126/125 | 42.8 | 82.4 | -4.1 | 2.841 |
| 280 | 3 | 12 | 2.25 | 237 | 184 | 238/234 | 130/130 | 43.0 | 80.5 | -6.4 | 3.006 |
| 300 | 3 | 12 | 2.25 | 252 | 195 | 244/241 | 134/134 | 43.3 | 78.8 | -8.5 | 3.169 |
| 320 | 3 | 12 | 2.25 | 266 | 207 | 249/247 | 138/138 | 43.8 | 78.0 | -11.2 | 3.333 |
| 180 | 3 | 14 | 2.25 | 152 | 118 | 215/201 | 111/112 | 43.4 | 91.8 | 2.6 | 2.259 |
| 200 | 3 | 14 | 2.25 | 164 | 127 | 220/208 | 115/116 | 42.4 | 89.1 | 1.6 | 2.423 |
| 220 | 3 | 14 | 2.25 | 176 | 136 | 225/215 | 118/119 | 41.7 | 87.2 | -1.0 | 2.587 |
| 240 | 3 | 14 | 2.25 | 188 | 146 | 230/221 | 122/123 | 41.3 | 85.8 | -2.7 | 2.752 |
| 260 | 3 | 14 | 2.25 | 200 | 155 | 235/228 | 125/127 | 40.9 | 84.2 | -4.8 | 2.916 |
| 280 | 3 | 14 | 2.25 | 212 | 165 | 240/234 | 129/130 | 40.9 | 82.2 | -7.2 | 3.081 |
| 300 | 3 | 14 | 1.75 | 275 | 178 | 248/246 | 139/140 | 37.4 | 68.8 | -8.3 | 3.156 |
| 320 | 3 | 14 | 1.75 | 291 | 188 | 254/251 | 144/144 | 38.7 | 69.6 | -11.0 | 3.319 |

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

