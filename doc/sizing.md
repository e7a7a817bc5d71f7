# Sizing of the filter

This file is written by sizing/sizing.tcl. Run `make sizing` to repeat the study that made every number in it, unless a table names another command.

## Design

The filter's switch width W, the MiM units of each path, the input resistor r_in and the phase driver must clear the walls of the specification at once. They are the attenuation at slow_lowrc, the bandwidth and the insertion loss at every corner, the input match, the clock-driver power at fast, the tile area, and the dead time between the phases. The study measures the kit's devices at every corner, simulates the phase driver beside its switch for every candidate, scans the design space with the N-path relations, and checks the chosen point with a transistor-level schematic filter driven by its own phase drivers.

Each phase driver is a pulse gate of sky130_fd_sc_hd cells followed by switch_driver, two inverters drawn by the project. Pulse k is high while tap k is high and tap k+1 is still low. The rise of tap k+1 ends pulse k through the NOR's input A and starts pulse k+1 through an inverter and the NOR's input B, so the dead time comes from that inverter and the NOR's slower rise, whose cells the study chooses. The switch driver's rise and fall delays match at slow and at fast, so it carries the gap to the switch gate. Each tap reaches its two phase drivers through the tap buffer cell from vdd and a tap wire of the same length for every tap.

The phase drivers run from the rail of swing_regulator, a linear regulator from vdd_drv drawn by the project, netlist/swing_regulator.spice. It holds the on-resistance of a replica of the switch's fingers against a resistor, so at fast, where the switches are far stronger than the walls need, it lowers the gates' high level and every edge draws less charge from vdd_drv. At slow and slow_lowrc it runs in dropout at full swing. Every figure of the phase driver below is taken on the regulated rail of its corner, and the gate's levels are shares of that rail.

## Result

No point clears every wall but the clock power, so the window is empty and this study chooses no point. It leaves params/npath_filter.tcl and params/clock_budget.tcl as they were. params/npath_filter.tcl holds the point of the study that ran the phase drivers at full swing, before the swing regulator, because the file holds no regulated rail: W = 300 um in 15 units, 13 MiM units a path, r_in of 2 rows of 16 units, inv_12 and nor2_8 as pulse gate and a switch driver of 2 and 14 fingers. The filter tile is built at that point until a study chooses another.

The dead time closes it. The floor of 35.6 ps, the largest tap-spacing excess, admits as pulse gate clkbuf_4 with inv_16, whose gap on the reference driver is 37.3 ps at fast and 24.0 ps at slow_lowrc. On the drivers whose rise and fall delays match within 5 %, the largest gap is 35 to 77 ps, at 200 MHz, where a large switch's gate barely settles within its pulse, and the attenuation at slow_lowrc reaches at most 15.27 dB in the model. The points that keep the attenuation all have drivers whose delays differ by 5 to 15 %, which shortens the gap.

The map gives, for each switch width and driver, the walls that close the point that misses the fewest. "gate does not settle" marks a driver whose gate never crossed a measured level at some corner with any pfet of the grid.

| W (um) by driver fingers | 1/6 | 1/8 | 1/10 | 1/12 | 1/14 | 2/6 | 2/8 | 2/10 | 2/12 | 2/14 | 3/6 | 3/8 | 3/10 | 3/12 | 3/14 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 200 | attenuation, dead_time, duty | attenuation, dead_time, duty | attenuation, clock_power, dead_time | attenuation, clock_power, duty, driver_match | attenuation, clock_power, dead_time, duty, driver_match | attenuation, dead_time, duty, driver_match | clock_power, dead_time, driver_match | attenuation, clock_power, dead_time, duty | attenuation, clock_power, dead_time | attenuation, clock_power, dead_time, duty | clock_power, dead_time, duty, driver_match | attenuation, clock_power, dead_time, duty, driver_match | attenuation, clock_power, dead_time, duty | clock_power, dead_time, duty | clock_power, dead_time |
| 220 | attenuation, dead_time, duty, driver_match | clock_power, dead_time | attenuation, clock_power, dead_time, duty | attenuation, clock_power, duty, driver_match | attenuation, clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty, driver_match | clock_power, dead_time, driver_match | clock_power, dead_time, duty | clock_power, dead_time | attenuation, clock_power, dead_time, duty | attenuation, clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty | clock_power, dead_time |
| 240 | attenuation, clock_power, dead_time, duty, driver_match | clock_power, dead_time | attenuation, clock_power, dead_time, duty | clock_power, dead_time, driver_match | attenuation, clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty, driver_match | clock_power, dead_time | clock_power, dead_time | clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty | clock_power, dead_time |
| 260 | gate does not settle | clock_power, dead_time | attenuation, clock_power, dead_time, duty | clock_power, dead_time, duty, driver_match | attenuation, clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty, driver_match | clock_power, dead_time | clock_power, dead_time | clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty | clock_power, dead_time |
| 280 | gate does not settle | clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty | clock_power, dead_time, duty, driver_match | attenuation, clock_power, duty, driver_match | clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty, driver_match | clock_power, dead_time | clock_power, dead_time | clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty, driver_match | clock_power, dead_time |
| 300 | gate does not settle | clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty | clock_power, dead_time, duty | attenuation, clock_power, duty, driver_match | gate does not settle | clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty | clock_power, dead_time | gate does not settle | clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty, driver_match |
| 320 | gate does not settle | gate does not settle | gate does not settle | clock_power, dead_time, duty | attenuation, clock_power, duty, driver_match | gate does not settle | clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty | clock_power, dead_time | gate does not settle | clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty, driver_match |
| 340 | gate does not settle | gate does not settle | gate does not settle | clock_power, dead_time, duty | gate does not settle | gate does not settle | clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty | clock_power, dead_time | gate does not settle | clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty, driver_match | clock_power, dead_time, duty, driver_match |

## Nearest point

The point nearest the window misses the fewest walls, then has the best attenuation margin. It misses clock_power, dead_time.

| parameter | value |
|---|---|
| switch width | 340 um, 17 units of 20 um |
| MiM units a path | 13 |
| r_in | 2 rows in series, each of 13 res_high_po units |
| pulse gate | inv_16 on tap k and nor2_8, taps through clkbuf_4 |
| switch driver | 2 and 14 fingers, nfet fingers of 1.0 um, pfet fingers of 2.25 um in the first stage and 1.75 um in the last, rise and fall delays 3.0 % apart |
| attenuation at slow_lowrc, model | 14.85 dB |
| vdd_drv power at fast | 2.718 mW |
| dead time | 9.0 ps at tt and 100 MHz over 40 mismatch samples (seed 36), to 44.5 ps at fast |

sizing/decks/filter.sp simulates the schematic filter at this point with its eight phase drivers and a driver schematic written from its sizes, at the walls' corners. The second simulation at this point misses duty 10.98 to 12.43 % at slow_lowrc, 200 MHz; duty 10.98 to 12.43 % at slow, 200 MHz; duty 11.84 to 12.55 % at slow, 100 MHz. Each cell gives the model's figure, then the simulation's.

| corner | LO (MHz) | IL (dB) | S11 (dB) | BW (MHz) | attenuation (dB) | gap (ps) | duty (%) | vdd_drv power (mW) |
|---|---|---|---|---|---|---|---|---|
| slow_lowrc | 200 | 2.24 / 2.43 | -14.63 / -15.10 | 27.41 / 28.74 | 14.85 / 13.17 | 35.8 / 37.0 | 10.98 to 12.43 | 2.306 / 2.314 |
| slow | 200 | 2.82 / 2.99 | -12.62 / -12.89 | 21.14 / 21.72 | 15.94 / 13.83 | 35.8 / 36.8 | 10.98 to 12.43 | 2.287 / 2.295 |
| slow | 100 | 2.66 / 2.92 | -12.30 / -12.80 | 20.98 / 23.01 | 1.13 / 1.24 | 27.6 / 30.5 | 11.84 to 12.55 | 1.2 |

| row | corner | LO (MHz) | limit | model | model margin | simulation | simulation margin |
|---|---|---|---|---|---|---|---|
| il | tt | 100 | max 3.0 | 2.26 | 0.74 | not run |  |
| il | tt | 200 | max 3.0 | 2.51 | 0.49 | not run |  |
| il | slow | 100 | max 3.0 | 2.66 | 0.34 | 2.92 | 0.08 |
| il | slow | 200 | max 3.0 | 2.82 | 0.18 | 2.99 | 0.01 |
| il | slow_lowrc | 100 | max 3.0 | 1.97 | 1.03 | not run |  |
| il | slow_lowrc | 200 | max 3.0 | 2.24 | 0.76 | 2.43 | 0.57 |
| il | fast | 100 | max 3.0 | 1.84 | 1.16 | not run |  |
| il | fast | 200 | max 3.0 | 2.14 | 0.86 | not run |  |
| s11 | tt | 100 | max -10.0 | -13.15 | 3.15 | not run |  |
| s11 | tt | 200 | max -10.0 | -13.77 | 3.77 | not run |  |
| s11 | slow | 100 | max -10.0 | -12.30 | 2.30 | -12.80 | 2.80 |
| s11 | slow | 200 | max -10.0 | -12.62 | 2.62 | -12.89 | 2.89 |
| s11 | slow_lowrc | 100 | max -10.0 | -13.79 | 3.79 | not run |  |
| s11 | slow_lowrc | 200 | max -10.0 | -14.63 | 4.63 | -15.10 | 5.10 |
| s11 | fast | 100 | max -10.0 | -13.93 | 3.93 | not run |  |
| s11 | fast | 200 | max -10.0 | -14.90 | 4.90 | not run |  |
| bandwidth | tt | 200 | min 20.0 | 24.88 | 4.88 | not run |  |
| bandwidth | slow | 200 | min 20.0 | 21.14 | 1.14 | 21.72 | 1.72 |
| bandwidth | slow_lowrc | 200 | min 20.0 | 27.41 | 7.41 | 28.74 | 8.74 |
| bandwidth | fast | 200 | min 20.0 | 27.92 | 7.92 | not run |  |
| bandwidth | tt | 200 | max 60.0 | 24.88 | 35.12 | not run |  |
| bandwidth | slow | 200 | max 60.0 | 21.14 | 38.86 | 21.72 | 38.28 |
| bandwidth | slow_lowrc | 200 | max 60.0 | 27.41 | 32.59 | 28.74 | 31.26 |
| bandwidth | fast | 200 | max 60.0 | 27.92 | 32.08 | not run |  |
| attenuation | tt | 200 | min 12.0 | 17.20 | 5.20 | not run |  |
| attenuation | slow | 200 | min 12.0 | 15.94 | 3.94 | 13.83 | 1.83 |
| attenuation | slow_lowrc | 200 | min 12.0 | 14.85 | 2.85 | 13.17 | 1.17 |
| attenuation | fast | 200 | min 12.0 | 15.51 | 3.51 | not run |  |
| attenuation_lo100 | tt | 100 | min 12.0 | 1.14 | -10.86 | not run |  |
| attenuation_lo100 | slow | 100 | min 12.0 | 1.13 | -10.87 | 1.24 | -10.76 |
| attenuation_lo100 | slow_lowrc | 100 | min 12.0 | 1.08 | -10.92 | not run |  |
| attenuation_lo100 | fast | 100 | min 12.0 | 1.07 | -10.93 | not run |  |

## Dead time

The floor is the largest tap-spacing excess. The excess adds the loop's static phase error, which lands on the wrap spacing from tap 7 to tap 0, the delay line's cell error and the largest spacing excess that the tap buffers gave over the mismatch samples of the point. The first two are allocations that the clock generator must meet. The cell error is 0.5 % of an eighth of the period. The present delay cell spreads by 1.52 % of its delay at the bottom of its control range at tt (20 mismatch samples of sizing/decks/delay.sp), so its starving devices must grow before the delay line meets its allocation.

| LO (MHz) | loop static phase error (ps) | delay cell error (ps) | tap buffers (ps) | largest excess (ps) |
|---|---|---|---|---|
| 100 | 4.00 | 6.25 | 25.35 | 35.60 |
| 200 | 4.00 | 3.12 | 25.35 | 32.48 |

The nearest point's phase driver at each corner and LO. A gate that barely settles within its pulse at 200 MHz shows a larger gap there than at 100 MHz:

| corner | LO (MHz) | gate rise (ps) | gate fall (ps) | driver rise delay (ps) | driver fall delay (ps) | gap at half the rail (ps) | gap at 0.4 V (ps) | width at half the rail (ps) | edge loss (ps) | tap rise (ps) | tap fall (ps) | vdd_drv power (mW) | vdd tap power (mW) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 200 | 251 | 138 | 199 | 204 | 18.3 | -83.4 | 606.2 | -46.9 | 399 | 261 | 3.003 | 0.581 |
| slow | 200 | 317 | 202 | 279 | 279 | 35.8 | -87.8 | 586.0 | -27.4 | 545 | 432 | 2.287 | 0.452 |
| slow_lowrc | 200 | 317 | 202 | 279 | 279 | 35.8 | -87.8 | 586.1 | -27.5 | 545 | 432 | 2.306 | 0.452 |
| fast | 200 | 300 | 134 | 223 | 223 | 44.5 | -50.8 | 580.1 | -14.4 | 340 | 172 | 2.718 | 0.661 |
| tt | 100 | 251 | 138 | 199 | 205 | 17.6 | -84.3 | 1232.0 | -47.3 | 399 | 261 | 1.532 | 0.290 |
| slow_lowrc | 100 | 317 | 200 | 279 | 287 | 27.6 | -95.8 | 1221.8 | -26.9 | 545 | 432 | 1.210 | 0.227 |
| slow | 100 | 317 | 200 | 279 | 287 | 27.6 | -95.8 | 1221.8 | -26.9 | 545 | 432 | 1.191 | 0.227 |
| fast | 100 | 300 | 133 | 223 | 226 | 41.6 | -53.6 | 1208.0 | -16.9 | 340 | 172 | 1.404 | 0.331 |

## Clock power

clock_power counts the pulse gates, the switch drivers, the switch gates and the short gate wires, all from vdd_drv, over eight phases. The three attempts at the nearest point follow. The third runs the phase drivers on the swing regulator.

| attempt | design | power at fast (mW) | run |
|---|---|---|---|
| 1 | sky130_fd_sc_hd chain, one clkinv_16 in the last stage, beside the switch, at full swing | 3.870 | sizing/decks/driver.sp at W = 340 um |
| 2 | the drawn switch_driver with its kit-cell pulse gate at full swing | 3.578 | sizing/decks/phase.sp at W = 340 um on a 1.95 V rail |
| 3 | the same phase drivers on the swing regulator | 2.740 | sizing/decks/row.sp at W = 340 um |

## Swing regulator

swing_regulator feeds the rail of the eight phase drivers from vdd_drv through a pass pfet of 200 fingers of 5 um. A beta multiplier gives the bias. While its current is off, a start-up nfet pulls the gate of its pfet mirror toward vss, and a copy of the bias current turns that nfet off once the bias runs. The clamp puts the bias current through the reference resistor, res_high_po of 0.35 by 9.0 um, under a diode nfet, and a cascode copies that level onto the drain of the replica, 64 fingers of the switch in series with their gates on the rail. The replica's current, mirrored, is compared with the bias current at the pass pfet's gate. Where the replica is weaker than the reference, as at slow, that gate falls to vss and the pass pfet runs in dropout. A MiM capacitor from the rail to that gate sets the loop's dominant pole, and 20 nfet capacitors of 10 by 10 um on the rail carry each edge's charge.

sizing/decks/regulator.sp loads the regulator with 1400 ohm, about the eight phase drivers' mean current at fast and 200 MHz. It breaks the loop at the replica's gates for the AC run and ramps vdd_drv from 0 in 100 ns for the power-up, whose settling is the time after which the rail stays within 1 % of its level. The lock time of the clock generator may be up to 1000 ns, its stretch row. A loop in dropout has its gain under 0 dB at every frequency and no phase margin. `tclsh sizing/sizing.tcl regulator` repeats this table and the spread under it alone.

| corner | rail (V) | state | loop gain at 1 kHz (dB) | unity (MHz) | phase margin (degrees) | quiescent current (uA) | settling after power-up (ns) |
|---|---|---|---|---|---|---|---|
| tt | 1.790 | dropout | -19.2 | no crossing | none | 29.0 | 190 |
| slow | 1.594 | dropout | -61.0 | no crossing | none | 27.3 | 259 |
| slow_lowrc | 1.595 | dropout | -66.0 | no crossing | none | 38.9 | 232 |
| fast | 1.545 | regulating | 31.6 | 0.64 | 76.8 | 29.9 | 1249 |

Over 40 mismatch samples of the regulator alone, under the same load, the rail lies between 1.401 V (seed 20) and 1.725 V (seed 6) at fast, and between 1.594 V (seed 4) and 1.595 V (seed 6) at slow. The phase drivers' figures below take the nominal rail.

At fast the hand calculation from the operating point puts the first pole, at the pass pfet's gate with the Miller capacitor and the pass pfet's gate-drain capacitance multiplied by the output stage's gain, at 17 kHz, the second, at the rail split by that capacitance, at 83.0 MHz and the zero in the right half plane at 7.3 GHz. With the AC run's low-frequency gain it gives unity at 0.63 MHz and a phase margin of 91.1 degrees, against 0.64 MHz and 76.8 degrees from the AC run. The hand calculation leaves out the pole of the replica's chain of 64 fingers, which the AC run shows at the replica's drain and which takes about 15 degrees at unity. The limits are a ratio of 0.8 to 1.25 on unity and 20 degrees on the margin, which catch a factor of 2 or a swapped sense.

sizing/decks/row.sp runs the chosen point's eight phase drivers on the regulator, each driving its switch's gate, and again on an ideal rail at the regulated mean, so that the difference of the gaps is the ripple's share. The ripple is the rail's fall from where a gate starts to rise to its least value before the next gate starts, the largest of the eight. The gap and the duty are taken at half the rail. The power is the mean from vdd_drv over two periods, the regulator's current included.

| corner | LO (MHz) | rail (V) | ripple (mV) | worst phase | gap (ps) | gap, ideal rail (ps) | ripple's share (ps) | duty (%) | vdd_drv power (mW) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 200 | 1.788 | 9.53 | 6 | 19.5 | 19.8 | -0.3 | 12.11 to 12.11 | 3.023 |
| tt | 100 | 1.794 | 10.84 | 7 | 18.4 | 18.6 | -0.2 | 12.32 to 12.32 | 1.548 |
| slow | 200 | 1.593 | 4.83 | 6 | 35.5 | 35.6 | -0.1 | 11.01 to 12.45 | 2.298 |
| slow | 100 | 1.596 | 5.35 | 0 | 28.9 | 29.1 | -0.2 | 11.85 to 12.57 | 1.201 |
| slow_lowrc | 200 | 1.593 | 4.73 | 6 | 35.5 | 35.6 | -0.1 | 11.01 to 12.45 | 2.317 |
| slow_lowrc | 100 | 1.597 | 5.22 | 0 | 28.9 | 29.1 | -0.2 | 11.85 to 12.57 | 1.219 |
| fast | 200 | 1.546 | 10.43 | 7 | 47.1 | 47.2 | -0.1 | 11.56 to 11.56 | 2.740 |
| fast | 100 | 1.551 | 20.76 | 7 | 41.5 | 43.6 | -2.1 | 12.08 to 12.09 | 1.431 |

The schematic filter's own rail was not compared with the switch row at this point.

## Phase driver

The pulse gate and the tap buffer were chosen first, on a driver of 2 and 10 fingers at W = 200 um, matched as below. A larger inverter or NOR shortens the gap, and a weaker tap buffer shortens it further through its slower edges, but spreads it more under mismatch. The study takes the gate with the least gap at slow_lowrc whose least gap at fast over 20 mismatch samples clears its floor.

| tap buffer | inverter | NOR | gap, fast (ps) | least gap, fast, mismatch (ps) | floor (ps) | gap, slow_lowrc (ps) | vdd_drv power, fast (mW) | tap power, fast (mW) |  |
|---|---|---|---|---|---|---|---|---|---|
| clkbuf_4 | inv_4 | nor2_4 | 76.5 | 64.7 | 25.6 | 75.4 | 1.702 | 0.371 |  |
| clkbuf_4 | inv_8 | nor2_4 | 66.0 | 54.8 | 26.0 | 53.1 | 1.715 | 0.418 |  |
| clkbuf_4 | inv_12 | nor2_4 | 59.4 | 49.4 | 26.0 | 40.3 | 1.727 | 0.465 |  |
| clkbuf_4 | inv_16 | nor2_4 | 54.4 | 42.8 | 25.3 | 30.3 | 1.739 | 0.512 |  |
| clkbuf_8 | inv_4 | nor2_4 | 81.4 | 69.8 | 18.0 | 82.4 | 1.705 | 0.436 |  |
| clkbuf_8 | inv_8 | nor2_4 | 73.6 | 61.2 | 17.7 | 67.2 | 1.719 | 0.483 |  |
| clkbuf_8 | inv_12 | nor2_4 | 68.8 | 59.7 | 18.3 | 58.9 | 1.731 | 0.531 |  |
| clkbuf_8 | inv_16 | nor2_4 | 67.3 | 57.2 | 17.6 | 52.7 | 1.744 | 0.578 |  |
| clkbuf_16 | inv_4 | nor2_4 | 83.0 | 70.5 | 15.3 | 86.6 | 1.707 | 0.561 |  |
| clkbuf_16 | inv_8 | nor2_4 | 79.0 | 64.6 | 15.3 | 75.6 | 1.722 | 0.609 |  |
| clkbuf_16 | inv_12 | nor2_4 | 78.3 | 69.7 | 15.4 | 69.4 | 1.737 | 0.657 |  |
| clkbuf_16 | inv_16 | nor2_4 | 75.1 | 58.2 | 15.4 | 66.1 | 1.748 | 0.705 |  |
| clkbuf_4 | inv_4 | nor2_8 | 65.2 | 55.2 | 25.3 | 83.2 | 1.768 | 0.417 |  |
| clkbuf_4 | inv_8 | nor2_8 | 50.2 | 38.0 | 24.8 | 51.3 | 1.781 | 0.464 |  |
| clkbuf_4 | inv_12 | nor2_8 | 42.5 | 34.5 | 26.2 | 35.4 | 1.794 | 0.511 |  |
| clkbuf_4 | inv_16 | nor2_8 | 37.3 | 30.2 | 25.2 | 24.0 | 1.805 | 0.558 | chosen |
| clkbuf_8 | inv_4 | nor2_8 | 62.0 | 51.6 | 17.9 | 78.4 | 1.772 | 0.482 |  |
| clkbuf_8 | inv_8 | nor2_8 | 51.6 | 43.8 | 17.8 | 55.2 | 1.786 | 0.530 |  |
| clkbuf_8 | inv_12 | nor2_8 | 47.0 | 41.0 | 17.8 | 44.4 | 1.800 | 0.577 |  |
| clkbuf_8 | inv_16 | nor2_8 | 44.1 | 33.2 | 17.8 | 37.0 | 1.813 | 0.624 |  |
| clkbuf_16 | inv_4 | nor2_8 | 60.9 | 52.7 | 15.4 | 76.4 | 1.775 | 0.608 |  |
| clkbuf_16 | inv_8 | nor2_8 | 52.9 | 44.5 | 15.4 | 57.8 | 1.790 | 0.656 |  |
| clkbuf_16 | inv_12 | nor2_8 | 48.5 | 42.2 | 15.4 | 50.0 | 1.805 | 0.704 |  |
| clkbuf_16 | inv_16 | nor2_8 | 48.2 | 40.8 | 15.4 | 45.1 | 1.819 | 0.752 |  |

For each pair of stage sizes at each switch width, the last stage's pfet finger was then chosen on a 0.25 um grid to match the driver's rise and fall delays at slow and at fast behind the chosen pulse gate, at 100 MHz, where every gate settles. The first stage keeps pfet fingers of 2.25 um, so the last stage's pfet alone sets the match. The walls allow a mismatch of 5 % of their mean. A size whose gate never reached a level at some corner is listed with the measure that found no crossing.

| W (um) | stage 1 fingers | stage 2 fingers | pfet fingers, stage 1/2 (um) | rise, slow_lowrc (ps) | fall, slow_lowrc (ps) | driver rise/fall delay, slow_lowrc (ps) | driver rise/fall delay, fast (ps) | gap, fast (ps) | gap, slow_lowrc (ps) | edge loss, slow_lowrc (ps) | vdd_drv power, fast (mW) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 200 | 1 | 6 | 2.25/1.75 | 414 | 264 | 294/282 | 244/223 | 60.3 | 47.3 | 6.3 | 1.584 |
| 220 | 1 | 6 | 2.25/1.75 | 450 | 293 | 309/287 | 258/227 | 69.8 | 56.1 | 2.2 | 1.666 |
| 240 | 1 | 6 | 2.25/1.75 | 495 | 335 | 323/291 | 272/230 | 81.0 | 66.8 | -2.4 | 1.737 |
| 260 | 1 | 6 | 2.25/1.75 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 280 | 1 | 6 | 2.25/1.75 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 300 | 1 | 6 | 2.25/1.75 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 320 | 1 | 6 | 2.25/1.75 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 340 | 1 | 6 | 2.25/2.0 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 200 | 1 | 8 | 2.25/1.5 | 374 | 213 | 299/275 | 242/224 | 57.2 | 59.1 | 1.1 | 1.644 |
| 220 | 1 | 8 | 2.25/1.75 | 356 | 231 | 301/301 | 240/245 | 34.5 | 34.9 | -3.5 | 1.790 |
| 240 | 1 | 8 | 2.25/1.75 | 384 | 250 | 312/307 | 251/250 | 40.2 | 39.6 | -6.6 | 1.890 |
| 260 | 1 | 8 | 2.25/1.75 | 411 | 271 | 322/311 | 261/254 | 46.4 | 45.5 | -10.7 | 1.981 |
| 280 | 1 | 8 | 2.25/1.75 | 438 | 294 | 333/315 | 271/257 | 53.6 | 52.5 | -14.3 | 2.064 |
| 300 | 1 | 8 | 2.25/1.75 | 472 | 326 | 344/317 | 282/259 | 61.7 | 60.6 | -18.5 | 2.139 |
| 320 | 1 | 8 | 2.25/1.75 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 340 | 1 | 8 | 2.25/1.75 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 200 | 1 | 10 | 2.25/1.5 | 316 | 186 | 302/290 | 236/241 | 34.1 | 47.7 | -3.9 | 1.717 |
| 220 | 1 | 10 | 2.25/1.5 | 342 | 201 | 312/296 | 246/246 | 38.6 | 51.8 | -6.0 | 1.827 |
| 240 | 1 | 10 | 2.25/1.5 | 368 | 217 | 323/300 | 256/251 | 44.3 | 56.8 | -9.9 | 1.930 |
| 260 | 1 | 10 | 2.25/1.5 | 394 | 234 | 333/304 | 266/254 | 50.3 | 62.7 | -12.6 | 2.026 |
| 280 | 1 | 10 | 2.25/1.5 | 419 | 253 | 343/308 | 275/257 | 57.1 | 69.5 | -16.7 | 2.114 |
| 300 | 1 | 10 | 2.25/1.5 | 447 | 276 | 353/310 | 285/259 | 64.8 | 77.2 | -20.2 | 2.194 |
| 320 | 1 | 10 | 2.25/1.5 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 340 | 1 | 10 | 2.25/1.5 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 200 | 1 | 12 | 2.25/1.25 | 322 | 170 | 317/283 | 247/241 | 45.2 | 69.0 | -5.6 | 1.736 |
| 220 | 1 | 12 | 2.25/1.25 | 348 | 184 | 327/288 | 257/245 | 50.6 | 74.3 | -7.8 | 1.844 |
| 240 | 1 | 12 | 2.25/1.5 | 324 | 196 | 330/316 | 255/269 | 24.7 | 48.2 | -12.4 | 2.002 |
| 260 | 1 | 12 | 2.25/1.5 | 346 | 210 | 338/321 | 263/273 | 28.6 | 52.2 | -15.7 | 2.110 |
| 280 | 1 | 12 | 2.25/1.5 | 367 | 223 | 347/325 | 271/277 | 33.1 | 56.8 | -18.8 | 2.213 |
| 300 | 1 | 12 | 2.25/1.5 | 388 | 239 | 356/328 | 279/280 | 38.3 | 62.0 | -22.2 | 2.309 |
| 320 | 1 | 12 | 2.25/1.5 | 409 | 256 | 364/330 | 287/283 | 43.8 | 67.8 | -25.3 | 2.399 |
| 340 | 1 | 12 | 2.25/1.5 | 434 | 276 | 372/333 | 296/285 | 49.9 | 74.2 | -28.4 | 2.482 |
| 200 | 1 | 14 | 2.25/1.25 | 294 | 162 | 327/298 | 250/258 | 30.6 | 63.8 | -7.9 | 1.786 |
| 220 | 1 | 14 | 2.25/1.25 | 316 | 173 | 336/303 | 258/263 | 34.6 | 67.9 | -10.8 | 1.901 |
| 240 | 1 | 14 | 2.25/1.25 | 338 | 184 | 345/307 | 267/267 | 39.4 | 72.7 | -14.0 | 2.012 |
| 260 | 1 | 14 | 2.25/1.25 | 360 | 197 | 354/311 | 275/270 | 44.3 | 78.0 | -16.5 | 2.116 |
| 280 | 1 | 14 | 2.25/1.25 | 381 | 210 | 363/314 | 284/273 | 49.9 | 83.9 | -20.0 | 2.215 |
| 300 | 1 | 14 | 2.25/1.25 | 403 | 226 | 372/316 | 292/275 | 56.2 | 90.3 | -22.9 | 2.306 |
| 320 | 1 | 14 | 2.25/1.25 | 429 | 246 | 381/318 | 301/277 | 62.7 | 97.2 | -26.4 | 2.390 |
| 340 | 1 | 14 | 2.25/1.25 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 200 | 2 | 6 | 2.25/2.0 | 357 | 249 | 238/248 | 202/183 | 64.4 | 27.6 | 5.6 | 1.663 |
| 220 | 2 | 6 | 2.25/2.0 | 391 | 273 | 250/257 | 214/190 | 69.3 | 30.5 | 2.0 | 1.761 |
| 240 | 2 | 6 | 2.25/2.0 | 424 | 297 | 263/265 | 226/195 | 76.2 | 35.0 | -2.0 | 1.850 |
| 260 | 2 | 6 | 2.25/2.0 | 457 | 322 | 275/271 | 238/200 | 83.7 | 41.2 | -6.3 | 1.931 |
| 280 | 2 | 6 | 2.25/2.0 | 487 | 351 | 287/275 | 251/203 | 92.3 | 48.9 | -11.2 | 2.002 |
| 300 | 2 | 6 | 2.25/2.0 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 320 | 2 | 6 | 2.25/2.0 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 340 | 2 | 6 | 2.25/2.0 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 200 | 2 | 8 | 2.25/2.0 | 278 | 195 | 225/239 | 184/181 | 47.9 | 24.3 | -1.0 | 1.746 |
| 220 | 2 | 8 | 2.25/2.0 | 303 | 212 | 234/248 | 193/188 | 49.7 | 23.8 | -3.5 | 1.861 |
| 240 | 2 | 8 | 2.25/2.0 | 327 | 229 | 244/257 | 202/194 | 52.7 | 24.0 | -6.6 | 1.973 |
| 260 | 2 | 8 | 2.25/2.0 | 352 | 247 | 253/265 | 211/200 | 55.8 | 25.1 | -9.7 | 2.079 |
| 280 | 2 | 8 | 2.25/2.0 | 377 | 265 | 262/272 | 220/205 | 59.5 | 27.1 | -13.0 | 2.179 |
| 300 | 2 | 8 | 2.25/2.0 | 402 | 283 | 272/278 | 229/210 | 64.3 | 30.1 | -17.0 | 2.273 |
| 320 | 2 | 8 | 2.25/2.0 | 427 | 302 | 281/283 | 238/214 | 69.1 | 33.9 | -20.8 | 2.360 |
| 340 | 2 | 8 | 2.25/2.0 | 451 | 322 | 290/287 | 247/217 | 75.0 | 38.7 | -24.9 | 2.439 |
| 200 | 2 | 10 | 2.25/1.75 | 260 | 164 | 229/228 | 184/177 | 52.3 | 38.6 | -4.2 | 1.783 |
| 220 | 2 | 10 | 2.25/1.75 | 283 | 177 | 237/236 | 193/183 | 54.3 | 38.9 | -7.0 | 1.901 |
| 240 | 2 | 10 | 2.25/1.75 | 305 | 191 | 246/243 | 201/189 | 57.4 | 39.6 | -9.3 | 2.017 |
| 260 | 2 | 10 | 2.25/1.75 | 328 | 205 | 254/250 | 209/194 | 60.4 | 41.0 | -12.3 | 2.128 |
| 280 | 2 | 10 | 2.25/1.75 | 351 | 219 | 263/257 | 218/198 | 63.9 | 43.0 | -15.2 | 2.234 |
| 300 | 2 | 10 | 2.25/1.75 | 374 | 234 | 271/262 | 226/202 | 68.5 | 45.7 | -18.8 | 2.334 |
| 320 | 2 | 10 | 2.25/1.75 | 397 | 249 | 280/267 | 234/206 | 72.7 | 49.1 | -21.9 | 2.429 |
| 340 | 2 | 10 | 2.25/1.75 | 419 | 265 | 288/271 | 243/209 | 77.9 | 53.2 | -25.7 | 2.516 |
| 200 | 2 | 12 | 2.25/1.75 | 227 | 146 | 230/231 | 181/184 | 42.4 | 36.7 | -7.6 | 1.836 |
| 220 | 2 | 12 | 2.25/1.75 | 246 | 157 | 237/239 | 188/189 | 43.5 | 36.3 | -10.5 | 1.957 |
| 240 | 2 | 12 | 2.25/1.75 | 264 | 168 | 245/246 | 195/194 | 45.7 | 36.2 | -12.1 | 2.078 |
| 260 | 2 | 12 | 2.25/1.75 | 283 | 180 | 252/253 | 202/199 | 47.5 | 36.4 | -15.1 | 2.196 |
| 280 | 2 | 12 | 2.25/1.75 | 302 | 191 | 259/259 | 209/204 | 49.5 | 37.1 | -17.5 | 2.311 |
| 300 | 2 | 12 | 2.25/1.75 | 321 | 203 | 266/265 | 216/208 | 52.4 | 38.1 | -20.4 | 2.424 |
| 320 | 2 | 12 | 2.25/1.75 | 339 | 215 | 273/270 | 223/212 | 54.9 | 39.7 | -23.1 | 2.532 |
| 340 | 2 | 12 | 2.25/1.75 | 358 | 227 | 280/275 | 230/216 | 58.2 | 41.7 | -26.4 | 2.636 |
| 200 | 2 | 14 | 2.25/1.5 | 230 | 133 | 238/226 | 187/182 | 50.1 | 50.3 | -9.9 | 1.858 |
| 220 | 2 | 14 | 2.25/1.5 | 249 | 142 | 245/232 | 194/187 | 51.8 | 50.8 | -12.2 | 1.979 |
| 240 | 2 | 14 | 2.25/1.75 | 237 | 154 | 248/251 | 193/202 | 36.6 | 34.1 | -15.3 | 2.131 |
| 260 | 2 | 14 | 2.25/1.75 | 252 | 163 | 254/257 | 199/207 | 37.6 | 33.8 | -17.2 | 2.252 |
| 280 | 2 | 14 | 2.25/1.75 | 269 | 173 | 260/263 | 205/211 | 38.8 | 33.9 | -19.5 | 2.372 |
| 300 | 2 | 14 | 2.25/1.75 | 285 | 183 | 266/269 | 211/215 | 40.8 | 34.2 | -22.2 | 2.490 |
| 320 | 2 | 14 | 2.25/1.75 | 301 | 193 | 273/274 | 217/219 | 42.3 | 34.8 | -24.4 | 2.605 |
| 340 | 2 | 14 | 2.25/1.75 | 317 | 202 | 279/279 | 223/223 | 44.5 | 35.8 | -27.5 | 2.718 |
| 200 | 3 | 6 | 2.25/2.25 | 317 | 246 | 214/239 | 183/171 | 63.1 | 15.9 | 5.1 | 1.720 |
| 220 | 3 | 6 | 2.25/2.0 | 389 | 269 | 237/240 | 207/172 | 85.8 | 37.5 | 2.7 | 1.789 |
| 240 | 3 | 6 | 2.25/2.0 | 422 | 293 | 250/248 | 219/178 | 92.3 | 41.5 | -1.0 | 1.878 |
| 260 | 3 | 6 | 2.25/2.0 | 455 | 318 | 262/255 | 231/182 | 99.9 | 47.1 | -5.6 | 1.958 |
| 280 | 3 | 6 | 2.25/2.0 | 486 | 344 | 274/259 | 243/185 | 108.1 | 54.3 | -10.4 | 2.028 |
| 300 | 3 | 6 | 2.25/2.0 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 320 | 3 | 6 | 2.25/2.0 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 340 | 3 | 6 | 2.25/2.0 | rise_s found no crossing at slow, 200 MHz |  |  |  |  |  |  |  |
| 200 | 3 | 8 | 2.25/2.0 | 273 | 190 | 207/215 | 173/157 | 67.4 | 33.6 | 0.2 | 1.776 |
| 220 | 3 | 8 | 2.25/2.0 | 298 | 207 | 216/224 | 182/164 | 69.3 | 32.7 | -2.6 | 1.891 |
| 240 | 3 | 8 | 2.25/2.0 | 324 | 225 | 226/233 | 191/171 | 72.0 | 32.5 | -5.1 | 2.003 |
| 260 | 3 | 8 | 2.25/2.0 | 349 | 242 | 235/242 | 200/176 | 75.1 | 33.2 | -8.5 | 2.109 |
| 280 | 3 | 8 | 2.25/2.0 | 374 | 260 | 244/249 | 210/182 | 78.5 | 34.6 | -12.2 | 2.209 |
| 300 | 3 | 8 | 2.25/2.0 | 399 | 278 | 253/256 | 219/186 | 83.1 | 37.0 | -15.7 | 2.303 |
| 320 | 3 | 8 | 2.25/2.0 | 424 | 296 | 263/261 | 228/190 | 87.9 | 40.3 | -19.7 | 2.389 |
| 340 | 3 | 8 | 2.25/2.0 | 449 | 315 | 272/266 | 237/194 | 93.3 | 44.5 | -23.8 | 2.469 |
| 200 | 3 | 10 | 2.25/2.0 | 226 | 158 | 201/207 | 163/156 | 59.3 | 34.9 | -5.0 | 1.837 |
| 220 | 3 | 10 | 2.25/2.0 | 246 | 172 | 208/216 | 171/162 | 60.2 | 33.3 | -6.7 | 1.958 |
| 240 | 3 | 10 | 2.25/2.0 | 266 | 185 | 216/224 | 178/168 | 61.7 | 32.0 | -9.2 | 2.077 |
| 260 | 3 | 10 | 2.25/2.0 | 286 | 199 | 223/232 | 185/173 | 63.2 | 31.0 | -11.1 | 2.194 |
| 280 | 3 | 10 | 2.25/2.0 | 306 | 213 | 231/240 | 192/178 | 64.8 | 30.6 | -14.4 | 2.308 |
| 300 | 3 | 10 | 2.25/2.0 | 326 | 227 | 238/247 | 200/183 | 67.1 | 30.5 | -17.5 | 2.419 |
| 320 | 3 | 10 | 2.25/2.0 | 346 | 241 | 246/254 | 207/188 | 69.4 | 31.0 | -20.3 | 2.525 |
| 340 | 3 | 10 | 2.25/2.0 | 366 | 255 | 253/260 | 214/193 | 72.1 | 32.0 | -23.8 | 2.626 |
| 200 | 3 | 12 | 2.25/2.0 | 196 | 138 | 200/206 | 159/158 | 52.9 | 36.0 | -8.3 | 1.892 |
| 220 | 3 | 12 | 2.25/2.0 | 213 | 150 | 207/213 | 165/163 | 53.4 | 34.2 | -10.1 | 2.014 |
| 240 | 3 | 12 | 2.25/2.0 | 229 | 161 | 213/221 | 171/169 | 54.3 | 32.7 | -12.0 | 2.137 |
| 260 | 3 | 12 | 2.25/2.0 | 245 | 172 | 219/228 | 177/173 | 55.2 | 31.2 | -13.7 | 2.258 |
| 280 | 3 | 12 | 2.25/2.0 | 262 | 183 | 225/235 | 184/178 | 55.9 | 30.0 | -16.9 | 2.378 |
| 300 | 3 | 12 | 2.25/2.0 | 278 | 195 | 232/242 | 190/183 | 57.3 | 29.1 | -19.0 | 2.496 |
| 320 | 3 | 12 | 2.25/2.0 | 295 | 206 | 238/249 | 196/188 | 58.5 | 28.5 | -21.7 | 2.611 |
| 340 | 3 | 12 | 2.25/2.0 | 312 | 218 | 244/255 | 202/192 | 60.0 | 28.2 | -24.4 | 2.724 |
| 200 | 3 | 14 | 2.25/2.0 | 176 | 126 | 203/207 | 158/162 | 47.7 | 36.5 | -11.2 | 1.945 |
| 220 | 3 | 14 | 2.25/2.0 | 190 | 135 | 208/214 | 164/167 | 47.7 | 34.8 | -13.6 | 2.068 |
| 240 | 3 | 14 | 2.25/2.0 | 204 | 145 | 214/221 | 169/172 | 48.3 | 33.2 | -13.6 | 2.192 |
| 260 | 3 | 14 | 2.25/2.0 | 218 | 154 | 219/228 | 174/176 | 48.8 | 31.6 | -16.5 | 2.315 |
| 280 | 3 | 14 | 2.25/2.0 | 232 | 164 | 225/234 | 179/181 | 49.2 | 30.2 | -18.4 | 2.437 |
| 300 | 3 | 14 | 2.25/2.0 | 246 | 173 | 230/241 | 185/185 | 50.1 | 29.0 | -20.8 | 2.558 |
| 320 | 3 | 14 | 2.25/2.0 | 260 | 183 | 235/247 | 190/190 | 50.7 | 27.9 | -22.9 | 2.678 |
| 340 | 3 | 14 | 2.25/2.0 | 274 | 193 | 241/253 | 195/194 | 51.4 | 27.1 | -25.4 | 2.796 |

## Devices

The decks in sizing/decks measure each figure at each corner. The MiM unit is the drawn mim_unit, extracted by Magic with its plate capacitance.

| corner | Ron W (ohm um) | gate energy (fJ/um) | res_high_po sheet (ohm/sq) | resistor unit (ohm) | MiM stack (fF/um2) | MiM unit, extracted (pF) |
|---|---|---|---|---|---|---|
| tt | 760 | 4.12 | 324 | 185.9 | 4.040 | 3.663 |
| slow | 1125 | 3.16 | 385 | 216.9 | 4.533 | 4.091 |
| slow_lowrc | 1125 | 3.16 | 288 | 164.3 | 3.573 | 3.257 |
| fast | 504 | 4.97 | 269 | 157.1 | 3.573 | 3.257 |

## Recombiner weights

The harmonic-rejection recombiner weighs the eight paths by 1 and 1 + sqrt 2 (A Low-power Wideband Receiver Front-end Employing Active and Passive N-path Filters, section 4-3). The smallest integer pair within 0.15 % of that ratio is 12 and 29, with an error of 0.102 %.

## Fourth attempt

`tclsh sizing/sizing.tcl attempt` (make attempt) writes this section. It leaves the rest of this file, which make sizing writes, as it was.

### Design

The pulse gate and the switch driver's first stage run from vdd_drv at full swing, and only the driver's last stage runs from the swing regulator's rail (R15). sizing/decks/split.sp simulates two neighbouring phase drivers on that split supply. Every Ron comes from 5 um fingers (R16), and every gap and duty is taken at half supply, half of vdd_drv (R18). The walls are the attenuation at slow_lowrc, the bandwidth, the insertion loss and the input match at every corner from the model with each corner's gap and edges, the duty and the gap at every corner, the tile's area and the clock power at every corner. Each candidate's core sets its slot in the switch row, and so the tap wire and the tile's width. The regulator runs in dropout at tt, slow and slow_lowrc, at 1.790, 1.594 and 1.595 V, so the clock power at tt is taken near full swing. Its level at fast is a variable of the scan, 1.45, 1.55, 1.60, 1.65, 1.75, 1.95 V, against the present regulator's 1.545 V. Over 40 mismatch samples the present regulator's rail at fast lies between 1.401 and 1.725 V.

### Pulse gate

Each gate drives the reference driver of 4 and 20 fingers at W = 200 um, at every corner and both LOs, at fast on the regulator's level and its two mismatch extremes, and over 20 mismatch samples at tt and at fast. The floor is the loop's and the delay line's allocation plus the largest tap-spacing excess of those samples. The study takes the gate with the least gap at slow_lowrc whose least gap clears the floor.

| inverter | NOR | least gap | where | floor (ps) | gap, slow_lowrc, 200 MHz (ps) | vdd_drv power, fast (mW) |  |
|---|---|---|---|---|---|---|---|
| inv_8 | nor2_4 | 46.4 ps | mismatch, tt, 2 | 21.5 | 96.2 | 2.360 |  |
| inv_12 | nor2_4 | 40.7 ps | mismatch, tt, 10 | 22.0 | 87.3 | 2.377 | chosen |
| inv_12 | nor2_8 | 18.8 ps | mismatch, tt, 4 | 21.5 | 47.7 | 2.466 |  |
| inv_16 | nor2_8 | 9.7 ps | mismatch, tt, 7 | 21.5 | 39.7 | 2.483 |  |

### Scan

The scan takes W = 180, 200, 220, 240, 260, 280, 300 um, 2, 4, 6 fingers in the first stage, 14, 20, 28, 40 in the last, last-stage pfet fingers of 2.5 and 3.0 and 3.5 um, 12 and 13 MiM units a path and r_in of 2 rows of 12 to 16 units, each at every level at fast. Each cell gives the least clock power, the greatest over the corners, of the points that meet every other wall, or else the walls that close the point missing the fewest.

| W (um) by driver fingers | 2/14 | 2/20 | 2/28 | 2/40 | 4/14 | 4/20 | 4/28 | 4/40 | 6/14 | 6/20 | 6/28 | 6/40 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 180 | attenuation, dead_time | attenuation, dead_time, clock_power | attenuation, dead_time, clock_power | attenuation, duty_low, duty_high, dead_time, clock_power | attenuation, duty_low, clock_power | attenuation, duty_low, clock_power | attenuation, duty_low, clock_power | attenuation, clock_power | attenuation, bandwidth_low, duty_low, clock_power | attenuation, bandwidth_low, duty_low, clock_power | attenuation, bandwidth_low, duty_low, clock_power | attenuation, bandwidth_low, duty_low, clock_power |
| 200 | dead_time, clock_power | attenuation, dead_time, clock_power | attenuation, dead_time, clock_power | attenuation, duty_low, duty_high, dead_time, clock_power | attenuation, duty_low, clock_power | attenuation, duty_low, clock_power | attenuation, clock_power | attenuation, clock_power | attenuation, duty_low, clock_power | attenuation, duty_low, clock_power | attenuation, duty_low, clock_power | attenuation, duty_low, clock_power |
| 220 | dead_time, clock_power | dead_time, clock_power | duty_high, dead_time, clock_power | attenuation, duty_low, duty_high, dead_time, clock_power | attenuation, clock_power | attenuation, clock_power | attenuation, clock_power | attenuation, duty_low, clock_power | attenuation, duty_low, clock_power | attenuation, duty_low, clock_power | attenuation, duty_low, clock_power | attenuation, duty_low, clock_power |
| 240 | dead_time, clock_power | dead_time, clock_power | duty_high, dead_time, clock_power | attenuation, duty_low, duty_high, dead_time, clock_power | attenuation, clock_power | attenuation, clock_power | attenuation, clock_power | attenuation, duty_low, clock_power | attenuation, duty_low, clock_power | attenuation, duty_low, clock_power | attenuation, duty_low, clock_power | attenuation, duty_low, clock_power |
| 260 | dead_time, clock_power | dead_time, clock_power | duty_high, dead_time, clock_power | attenuation, duty_low, duty_high, dead_time, clock_power | attenuation, clock_power | attenuation, clock_power | attenuation, clock_power | attenuation, duty_low, clock_power | attenuation, duty_low, clock_power | attenuation, duty_low, clock_power | attenuation, duty_low, clock_power | attenuation, duty_low, clock_power |
| 280 | dead_time, clock_power | dead_time, clock_power | duty_high, dead_time, clock_power | attenuation, duty_low, duty_high, dead_time, clock_power | 2.872 mW | 3.050 mW | 3.381 mW | attenuation, clock_power | attenuation, duty_low, clock_power | attenuation, duty_low, clock_power | attenuation, duty_low, clock_power | attenuation, duty_low, clock_power |
| 300 | dead_time, clock_power | dead_time, clock_power | duty_high, dead_time, clock_power | attenuation, duty_low, duty_high, dead_time, clock_power | 3.006 mW | 3.184 mW | 3.513 mW | 3.853 mW | attenuation, duty_low, clock_power | attenuation, duty_low, clock_power | attenuation, duty_low, clock_power | attenuation, duty_low, clock_power |

### Nearest point

No point meets every wall. Of the points that meet the filter's walls, the attenuation, the bandwidth, the insertion loss and the input match, this one misses the fewest others and draws the least clock power among them. It misses clock_power by 0.87, in dB, ps, % or mW as the wall is counted. The attempt leaves params/npath_filter.tcl and params/clock_budget.tcl as they were.

| parameter | value |
|---|---|
| switch width | 280 um, 14 units of 20 um |
| MiM units a path | 12 |
| r_in | 2 rows in series, each of 12 res_high_po units |
| pulse gate | inv_12 on tap k and nor2_4, taps through clkbuf_8 |
| switch driver | 4 and 14 fingers, pfet fingers of 2.25 and 3.5 um |
| last stage's rail at fast | 1.65 V |
| attenuation at slow_lowrc, model | 12.20 dB |
| clock power, greatest | 2.872 mW at fast |

The same size at fast at every level of the scan, at 200 MHz:

| rail at fast (V) | gap at half supply (ps) | duty at half supply (%) | gate peak (V) | vdd_drv power (mW) |
|---|---|---|---|---|
| 1.45 | 116.2 | 10.17 | 1.49 | 2.557 |
| 1.55 | 88.2 | 10.73 | 1.59 | 2.715 |
| 1.60 | 76.9 | 10.96 | 1.64 | 2.793 |
| 1.65 | 66.8 | 11.16 | 1.69 | 2.872 |
| 1.75 | 49.5 | 11.51 | 1.79 | 3.029 |
| 1.95 | 21.6 | 12.07 | 1.99 | 3.351 |

The point at every corner and both LOs. At fast the rail is the chosen level and the regulator's two mismatch extremes moved to it:

| corner | LO (MHz) | last stage rail | gate rise, 10 to 90 % (ps) | gate fall (ps) | gap at half supply (ps) | duty at half supply (%) | gate peak (V) | vdd_drv power (mW) | of which full swing (mW) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 100 | regulator | 117 | 113 | 32.7 | 12.17 | 1.83 | 1.427 | 0.323 |
| slow | 100 | regulator | 152 | 165 | 58.7 | 11.91 | 1.63 | 1.114 | 0.254 |
| slow_lowrc | 100 | regulator | 152 | 165 | 58.7 | 11.91 | 1.63 | 1.133 | 0.254 |
| fast | 100 | 1.650 V | 114 | 75 | 66.8 | 11.83 | 1.69 | 1.465 | 0.364 |
| fast | 100 | 1.505 V, least over mismatch | 133 | 70 | 99.8 | 11.50 | 1.55 | 1.351 | 0.356 |
| fast | 100 | 1.829 V, greatest over mismatch | 102 | 82 | 37.6 | 12.12 | 1.87 | 1.606 | 0.374 |
| tt | 200 | regulator | 117 | 113 | 32.7 | 11.84 | 1.83 | 2.802 | 0.645 |
| slow | 200 | regulator | 152 | 165 | 59.2 | 11.31 | 1.63 | 2.183 | 0.507 |
| slow_lowrc | 200 | regulator | 152 | 165 | 59.2 | 11.31 | 1.63 | 2.202 | 0.507 |
| fast | 200 | 1.650 V | 114 | 75 | 66.8 | 11.16 | 1.69 | 2.872 | 0.728 |
| fast | 200 | 1.505 V, least over mismatch | 133 | 70 | 99.8 | 10.50 | 1.55 | 2.644 | 0.711 |
| fast | 200 | 1.829 V, greatest over mismatch | 102 | 82 | 37.6 | 11.75 | 1.87 | 3.155 | 0.749 |

At tt the least gap over 40 samples is 23.4 ps (seed 15), the duty lies between 11.53 and 12.18 %, and the power reaches 2.806 mW. At fast the least gap over 40 samples is 60.2 ps (seed 38), the duty lies between 10.95 and 11.36 %, and the power reaches 2.875 mW.

sizing/decks/filter.sp simulates the schematic filter at this point with its eight phase drivers on the split supply and the swing regulator, at the corners of the attenuation and the bandwidth. Each cell gives the model's figure, then the simulation's.

| corner | LO (MHz) | IL (dB) | S11 (dB) | BW (MHz) | attenuation (dB) | gap (ps) | duty (%) | vdd_drv power (mW) |
|---|---|---|---|---|---|---|---|---|
| slow_lowrc | 200 | 2.32 / 2.44 | -13.85 / -14.13 | 27.68 / 29.59 | 12.20 / 12.17 | 61.6 | 10.88 to 11.64 | 2.214 |
| slow | 200 | 2.93 / 3.03 | -11.92 / -12.07 | 21.30 / 22.36 | 12.86 / 12.73 | 61.5 | 10.89 to 11.64 | 2.196 |

The schematic filter misses duty 10.88 to 11.64 % at slow_lowrc, 200 MHz; il 3.03 dB at slow, 200 MHz; duty 10.89 to 11.64 % at slow, 200 MHz. The point therefore does not meet every wall but clock_power in the second simulation, and the attempt moves no point.

sizing/decks/row.sp runs the eight phase drivers of this point on the swing regulator at every corner and LO. The ripple is the rail's fall under one edge's charge, the largest of the eight. The gap and the duty are taken at half supply.

| corner | LO (MHz) | rail (V) | ripple (mV) | worst phase | gap (ps) | gap, ideal rail (ps) | duty (%) | vdd_drv power (mW) |
|---|---|---|---|---|---|---|---|---|
| tt | 200 | 1.791 | 17.69 | 7 | 32.9 | 33.7 | 11.84 to 11.84 | 2.827 |
| tt | 100 | 1.795 | 18.14 | 7 | 32.6 | 33.0 | 12.17 to 12.17 | 1.441 |
| slow | 200 | 1.595 | 10.05 | 6 | 59.7 | 60.2 | 10.92 to 11.68 | 2.199 |
| slow | 100 | 1.597 | 10.12 | 7 | 58.9 | 59.1 | 11.69 to 12.13 | 1.123 |
| slow_lowrc | 200 | 1.595 | 9.87 | 6 | 59.6 | 60.1 | 10.92 to 11.68 | 2.217 |
| slow_lowrc | 100 | 1.598 | 9.94 | 7 | 58.9 | 59.1 | 11.69 to 12.13 | 1.142 |
| fast | 200 | 1.557 | 20.37 | 7 | 85.9 | 87.0 | 10.78 to 10.78 | 2.754 |
| fast | 100 | 1.563 | 24.90 | 7 | 83.9 | 85.6 | 11.66 to 11.66 | 1.415 |

### The floor

The clock power splits into the charge of the eight switch gates, the full-swing part of the pulse gates and the first stages, and the rest, which is the last stages' own charge, their crowbar current and the regulator's current. The gates' share is a hand calculation from gate.sp's gate energy at full swing, scaled by the rail's share of the supply. At 200 MHz at this point:

| corner | last stage's rail (V) | vdd_drv power (mW) | switch gates (mW) | pulse gates and first stages (mW) | the rest (mW) |
|---|---|---|---|---|---|
| tt | 1.790 | 2.802 | 1.838 | 0.645 | 0.319 |
| fast | 1.650 | 2.872 | 1.885 | 0.728 | 0.259 |


## The floor of clock power

This section is written by hand from the figures of the Fourth attempt above. clock_power counts every corner at 200 MHz, and with the swing regulator in dropout at tt, tt and fast draw about the same.

The point of least clock power that meets every other wall in the model is W = 280 um with a 4/14 driver, 12 MiM units a path and the last stage's rail at 1.65 V at fast. It draws 2.872 mW at fast and 2.802 mW at tt. Of that, the eight gates take 1.885 mW at fast, the pulse gates and the first stages 0.728 mW at full swing, and the last stages and the regulator 0.259 mW. The gates alone are 94 % of the 2.0 mW budget. In the schematic filter this point also misses the duty at slow and slow_lowrc, 10.88 %, and the insertion loss at slow, 3.03 dB.

Three walls set that width. The attenuation at slow_lowrc falls with the gap there, and the dead time must clear its floor of 22.0 ps at tt over mismatch. The chosen pulse gate's gap grows from tt to slow_lowrc, by 26 ps at this point, 32.7 ps against 59.2 ps, because the full-swing pfets of the kit cells lose more strength at slow than the nfets. A gap that clears the floor at tt therefore costs about 1.5 dB at slow_lowrc, which the switch buys back with width. The duty at half supply at fast sets the rail. At 1.55 V, the present regulator's level, this point's duty at fast is 10.73 %, and at 1.65 V it is 11.16 %. On the regulator's least rail over mismatch, 145 mV under its nominal, the duty falls to 10.50 %.

Without the dead-time floor, the least power is 2.125 mW at tt and 2.070 mW at fast, at W = 200 um with a 2/14 driver. There the gap at tt is 3.9 ps before mismatch, against the floor of 22.0 ps, so the pulses of neighbouring phases overlap once mismatch and the clock generator's spacing errors come on top. That is the floor of this architecture at 200 MHz: the gates of the narrowest switch that the attenuation allows with a real gap, charged at 1.65 V or more, cost about as much as the whole budget, and the kit cells of the pulse gate at full swing add about 0.7 mW.

The level at fast cannot move this floor far. A narrower spread of the regulator would let the nominal level sit lower, but the gates' share falls only with the rail's share of the supply, about 6 % from 1.65 to 1.55 V. A regulator that held tt near 1.55 V as well would take about 0.25 mW off tt, not off fast. The present regulator holds a replica's on-resistance against a res_high_po resistor, so its target moves with the resistor's sheet, 324.2 ohm/sq at tt against 269.3 at fast. A 1.55 V gate at tt gives 875 ohm um, and the same target at fast is 727 ohm um, which a 1.40 V gate gives there (sizing/decks/ron.sp on 5 um fingers, run by hand with `tclsh sizing/sizing.tcl deck`). For these reasons the devices that set the regulator's spread were not resized.

The tile is not rebuilt at the fourth attempt's point, because that point misses the duty and the insertion loss in the schematic filter, and because it needs a 12-unit array and the regulator's reference redrawn for 1.65 V at fast. The switch row is built with the fourth attempt's split supply at the held point, W = 300 um with the 2/14 driver, and its row's supplies run on metal4 straps. On that extracted switch row the clock bench gives 2.88 mW at tt, 2.03 mW at slow, 2.05 mW at slow_lowrc and 1.32 mW at fast, at 200 MHz. At fast the bench ends while the swing regulator's rail is still recovering from the clocks' start, so its 1.32 mW describes that start, not steady operation. These figures come from `signoff sim signoff/festoon.toml clock -D form=long` on the netlists that `signoff run --only drawn` extracted at commit 732596b.

| attempt | design | power at fast (mW) | greatest over the corners (mW) | run |
|---|---|---|---|---|
| 1 | sky130_fd_sc_hd chain at full swing, W = 340 um | 3.870 | not taken | make sizing, Clock power |
| 2 | the drawn switch_driver at full swing, W = 340 um | 3.578 | not taken | make sizing, Clock power |
| 3 | the same phase drivers on the swing regulator, W = 340 um | 2.740 | 3.023 at tt | make sizing, Swing regulator |
| 4 | pulse gate and first stage on vdd_drv, last stage on a 1.65 V rail, W = 280 um | 2.872 | 2.872 at fast | make attempt, Fourth attempt |

The first three attempts took the gap and the duty at half the rail and Ron from a single wide device, which R16 and R18 retired, so the third's 2.740 mW is not comparable with the fourth's figure. The best figure of the four under the specification's own measures is the fourth's, 2.872 mW at fast. The least figure of the fourth attempt at any point that meets the filter's walls is 2.070 mW at fast and 2.125 mW at tt, at a point that misses the dead time. clock_power stays pending with this reason.
