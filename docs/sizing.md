# Sizing of the filter

This file is written by sizing/sizing.tcl. Run `make sizing` to repeat the study that made every number in it.

## Design

The filter's switch width W, the MiM units of each path and the resistor units of r_in must clear five walls at once. They are the attenuation at slow_lowrc, the bandwidth at slow, the insertion loss at slow, the clock-driver power at fast and the tile area. The study measures the kit's devices at every corner of the specification, simulates the pulse gate and driver chain on one switch, scans the design space with the N-path relations, and checks a point with a transistor-level schematic filter.

## Result

No point clears every wall, so the window is empty. The clock-driver power closes every point. The lightest chain measured draws 2.19 mW from vdd_drv at fast, above the 2.0 mW of clock_power. The map gives, for each switch width and unit count, the walls missed at the resistor count and last stage that miss the fewest. dead_time means that the attenuation leaves less than the 10.0 ps that the tap-spacing error needs.

| W (um) by units a path | 8 | 10 | 12 | 14 | 16 |
|---|---|---|---|---|---|
| 100 | attenuation, clock_power, dead_time | attenuation, clock_power, dead_time | attenuation, clock_power, dead_time | attenuation, bandwidth_low, clock_power, dead_time | attenuation, bandwidth_low, clock_power, dead_time |
| 120 | attenuation, clock_power, dead_time | attenuation, clock_power, dead_time | attenuation, clock_power, dead_time | attenuation, bandwidth_low, clock_power, dead_time | attenuation, bandwidth_low, clock_power, dead_time |
| 140 | attenuation, clock_power, dead_time | attenuation, clock_power, dead_time | clock_power, dead_time | bandwidth_low, clock_power, dead_time | bandwidth_low, clock_power |
| 160 | attenuation, clock_power, dead_time | clock_power, dead_time | clock_power | bandwidth_low, clock_power | bandwidth_low, clock_power |
| 180 | attenuation, clock_power, dead_time | clock_power | clock_power | bandwidth_low, clock_power | bandwidth_low, clock_power |
| 200 | clock_power, dead_time | clock_power | clock_power | bandwidth_low, clock_power | bandwidth_low, clock_power, area |
| 220 | clock_power | clock_power | clock_power | bandwidth_low, clock_power | bandwidth_low, clock_power, area |

## What closes the window

At slow_lowrc the attenuation needs W of at least 145 um, with 12 units a path and 6 resistor units, even with the sharpest edges measured (an edge loss of -3.5 ps) and the least dead time of 10.0 ps. Fewer units widen the bandwidth and let more of the tone at f_LO + 100 MHz through. More units miss the bandwidth at slow. At fast, the switch gates of that width draw 1.16 mW and the phase wires of 271 um (48.0 fF each) draw 0.29 mW. That leaves 0.55 mW for the pulse gates and the drivers. The lightest chain measured, one clkinv_16 in the last stage at W = 160 um, spends 1.11 mW in its own cells.

## Changes that would open it

| change | effect |
|---|---|
| Form the pulses in the filter beside the switches and send the DLL's taps down the long wires, so that vdd charges the wires | 0.29 mW less on vdd_drv. The wires' power moves to the stretch row clock_total_power |
| Make r_in of a resistor whose value holds at slow_lowrc, so that the low-resistance corner does not cut the attenuation | The least width falls from 145 to 137 um, 0.06 mW less gate power |
| Share charge between the falling gate k and the rising gate k+1 before the drivers finish each edge | Up to half the gate power, 0.55 mW at 137 um, for an ideal share |
| Draw a last stage of the project's own, with less self-load than clkinv_16 and no matched rise and fall | Not quantified by this study. The chain's own cells now take 1.11 mW |

With the first three together, the switch gates at 137 um would leave 1.45 mW for the pulse gates and drivers at fast, against the 1.11 mW that the lightest kit-cell chain spends. That opens the window only if the charge share comes near its ideal, so the design must be decided before the filter is laid out.

## Nearest point, checked by simulation

The nearest point misses the fewest walls at the least power: W = 180 um, 12 units a path, 6 resistor units and 1 clkinv_16 in the last stage, drawing 2.84 mW at fast. sizing/decks/filter.sp simulates the schematic filter there, with bench pulses of the chain's slow edges and a dead time of 20.2 ps. The limits are 1 dB on IL, 3 dB on S11, 2 dB on attenuation and a ratio of 0.75 to 1.33 on bandwidth, which each catch a factor of 2. Every figure agrees within these limits, so the model that closes the window is confirmed at this point.

| corner | LO (MHz) | figure | model | simulation |
|---|---|---|---|---|
| slow_lowrc | 200 | il_db | 2.34 | 2.46 |
| slow_lowrc | 200 | s11_db | -13.91 | -14.20 |
| slow_lowrc | 200 | bw_mhz | 26.64 | 28.77 |
| slow_lowrc | 200 | atten_db | 12.00 | 11.70 |
| slow | 200 | il_db | 2.95 | 3.04 |
| slow | 200 | s11_db | -11.96 | -12.10 |
| slow | 200 | bw_mhz | 20.50 | 21.71 |
| slow | 200 | atten_db | 12.63 | 12.22 |
| slow | 100 | il_db | 2.83 | 3.04 |
| slow | 100 | s11_db | -11.75 | -12.10 |
| slow | 100 | bw_mhz | 20.57 | 22.89 |
| slow | 100 | atten_db | 0.99 | 1.06 |
| tt | 200 | il_db | 2.61 | 2.84 |
| tt | 200 | s11_db | -13.05 | -13.53 |
| tt | 200 | bw_mhz | 24.18 | 27.13 |
| tt | 200 | atten_db | 13.91 | 14.52 |

The model's margins at the nearest point, against each row at each corner, follow. A positive margin meets the row.

| row | corner | LO (MHz) | model | limit | margin |
|---|---|---|---|---|---|
| il | tt | 100 | 2.41 | max 3.0 | 0.59 |
| il | tt | 200 | 2.61 | max 3.0 | 0.39 |
| il | slow | 100 | 2.83 | max 3.0 | 0.17 |
| il | slow | 200 | 2.95 | max 3.0 | 0.05 |
| il | slow_lowrc | 100 | 2.13 | max 3.0 | 0.87 |
| il | slow_lowrc | 200 | 2.34 | max 3.0 | 0.66 |
| il | fast | 100 | 1.95 | max 3.0 | 1.05 |
| il | fast | 200 | 2.27 | max 3.0 | 0.73 |
| s11 | tt | 100 | -12.62 | max -10.0 | 2.62 |
| s11 | tt | 200 | -13.05 | max -10.0 | 3.05 |
| s11 | slow | 100 | -11.75 | max -10.0 | 1.75 |
| s11 | slow | 200 | -11.96 | max -10.0 | 1.96 |
| s11 | slow_lowrc | 100 | -13.33 | max -10.0 | 3.33 |
| s11 | slow_lowrc | 200 | -13.91 | max -10.0 | 3.91 |
| s11 | fast | 100 | -13.36 | max -10.0 | 3.36 |
| s11 | fast | 200 | -14.26 | max -10.0 | 4.26 |
| bandwidth | tt | 200 | 24.18 | min 20.0 | 4.18 |
| bandwidth | slow | 200 | 20.50 | min 20.0 | 0.50 |
| bandwidth | slow_lowrc | 200 | 26.64 | min 20.0 | 6.64 |
| bandwidth | fast | 200 | 28.81 | min 20.0 | 8.81 |
| bandwidth | tt | 200 | 24.18 | max 60.0 | 35.82 |
| bandwidth | slow | 200 | 20.50 | max 60.0 | 39.50 |
| bandwidth | slow_lowrc | 200 | 26.64 | max 60.0 | 33.36 |
| bandwidth | fast | 200 | 28.81 | max 60.0 | 31.19 |
| attenuation | tt | 200 | 13.91 | min 12.0 | 1.91 |
| attenuation | slow | 200 | 12.63 | min 12.0 | 0.63 |
| attenuation | slow_lowrc | 200 | 12.00 | min 12.0 | 0.00 |
| attenuation | fast | 200 | 15.16 | min 12.0 | 3.16 |
| attenuation_lo100 | tt | 100 | 1.02 | min 12.0 | -10.98 |
| attenuation_lo100 | slow | 100 | 0.99 | min 12.0 | -11.01 |
| attenuation_lo100 | slow_lowrc | 100 | 0.95 | min 12.0 | -11.05 |
| attenuation_lo100 | fast | 100 | 1.04 | min 12.0 | -10.96 |

The attenuation at LO = 100 MHz is measured at the second harmonic, where a single-ended passive N-path filter passes. The model and the simulation give about 1 dB there, so attenuation_lo100 stays open at every point.

## Devices

The decks in sizing/decks measure each figure at each corner. The MiM unit is the drawn mim_unit, extracted by Magic with its plate capacitance.

| corner | Ron W (ohm um) | gate energy (fJ/um) | res_high_po sheet (ohm/sq) | resistor unit (ohm) | MiM stack (fF/um2) | MiM unit, extracted (pF) |
|---|---|---|---|---|---|---|
| tt | 757 | 4.12 | 324 | 185.9 | 4.040 | 3.787 |
| slow | 1121 | 3.16 | 385 | 216.9 | 4.533 | 4.231 |
| slow_lowrc | 1121 | 3.16 | 288 | 164.3 | 3.573 | 3.367 |
| fast | 417 | 4.97 | 269 | 157.1 | 3.573 | 3.367 |

## Driver chain

One phase is a pulse gate of clkinv_2 on tap k, clkbuf_8 on tap k+1 and nor2_4, a pre-driver of inv_2, inv_8 and half as many clkinv_16 as the last stage, and a last stage of one to five clkinv_16 in parallel, all sky130_fd_sc_hd cells from the kit. The last stage sits beside its switch. A phase wire of 271 um, the width of the tile, carries the pre-driver's output at the extracted 48.0 fF. The taps are bench sources with 100 ps edges. The edge loss is the half-supply width less the switch's effective on-time, in which each moment counts by how far the switch pulls rf_out from its open voltage towards its on-state floor against the Thevenin resistance. The model adds the edge loss to the dead time and takes no credit where the sum falls below zero.

| switch W (um) | last-stage cells | rise, slow (ps) | fall, slow (ps) | gate gap, slow (ps) | edge loss, slow (ps) | power, fast (mW) |
|---|---|---|---|---|---|---|
| 100 | 1 | 139.1 | 139.2 | -20.5 | 18.8 | 2.194 |
| 100 | 2 | 95.0 | 85.5 | -2.1 | 10.1 | 2.501 |
| 100 | 3 | 69.4 | 61.1 | 32.9 | 5.8 | 3.109 |
| 100 | 4 | 64.7 | 53.7 | 36.9 | 4.6 | 3.407 |
| 100 | 5 | 57.4 | 45.9 | 73.6 | 3.2 | 4.008 |
| 120 | 1 | 160.8 | 163.0 | -27.0 | 17.8 | 2.356 |
| 120 | 2 | 105.6 | 97.1 | -5.0 | 8.8 | 2.666 |
| 120 | 3 | 76.6 | 68.7 | 30.8 | 4.9 | 3.276 |
| 120 | 4 | 70.1 | 59.6 | 35.5 | 3.7 | 3.575 |
| 120 | 5 | 61.9 | 50.6 | 72.6 | 2.5 | 4.176 |
| 140 | 1 | 182.6 | 186.9 | -33.5 | 16.1 | 2.517 |
| 140 | 2 | 116.4 | 108.6 | -8.0 | 7.5 | 2.830 |
| 140 | 3 | 83.7 | 76.4 | 28.8 | 3.7 | 3.442 |
| 140 | 4 | 75.6 | 65.2 | 34.0 | 2.3 | 3.742 |
| 140 | 5 | 66.2 | 55.3 | 71.4 | 1.5 | 4.343 |
| 160 | 1 | 204.5 | 210.9 | -40.0 | 14.0 | 2.678 |
| 160 | 2 | 127.1 | 120.2 | -11.0 | 5.9 | 2.993 |
| 160 | 3 | 90.9 | 84.3 | 26.7 | 2.6 | 3.607 |
| 160 | 4 | 81.2 | 71.0 | 32.6 | 1.1 | 3.908 |
| 160 | 5 | 70.6 | 59.9 | 70.3 | 0.1 | 4.510 |
| 180 | 1 | 226.4 | 234.9 | -46.4 | 11.3 | 2.838 |
| 180 | 2 | 137.8 | 131.8 | -14.0 | 4.2 | 3.156 |
| 180 | 3 | 98.0 | 92.0 | 24.7 | 1.2 | 3.772 |
| 180 | 4 | 86.5 | 76.8 | 31.1 | 0.1 | 4.074 |
| 180 | 5 | 74.9 | 64.3 | 69.1 | -1.3 | 4.677 |
| 200 | 1 | 248.5 | 259.1 | -52.6 | 8.3 | 2.998 |
| 200 | 2 | 148.5 | 143.5 | -17.1 | 2.4 | 3.319 |
| 200 | 3 | 105.0 | 99.8 | 22.6 | -0.3 | 3.936 |
| 200 | 4 | 91.9 | 82.6 | 29.7 | -1.3 | 4.239 |
| 200 | 5 | 79.2 | 69.0 | 68.0 | -2.2 | 4.843 |
| 220 | 1 | 270.6 | 283.3 | -58.4 | 4.9 | 3.158 |
| 220 | 2 | 159.3 | 155.2 | -20.1 | 0.4 | 3.481 |
| 220 | 3 | 112.3 | 107.6 | 20.5 | -1.8 | 4.099 |
| 220 | 4 | 97.3 | 88.3 | 28.2 | -2.7 | 4.404 |
| 220 | 5 | 83.6 | 73.8 | 66.8 | -3.5 | 5.008 |

## Recombiner weights

The harmonic-rejection recombiner weighs the eight paths by 1 and 1 + sqrt 2 (A Low-power Wideband Receiver Front-end Employing Active and Passive N-path Filters, section 4-3). The smallest integer pair within 0.15 % of that ratio is 12 and 29, with an error of 0.102 %.
