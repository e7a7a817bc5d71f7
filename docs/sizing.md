# Sizing of the filter

This file is written by sizing/sizing.tcl. Run `make sizing` to repeat the study that made every number in it.

## Design

The filter's switch width W, the MiM units of each path and the resistor units of r_in must clear five walls at once. They are the attenuation at slow_lowrc, the bandwidth at slow, the insertion loss at slow, the clock-driver power at fast and the tile area. The study measures the kit's devices at every corner of the specification, simulates the pulse gate and driver chain on one switch, scans the design space with the N-path relations, and checks a point with a transistor-level schematic filter.

## Result

No point clears every wall, so the window is empty. The clock-driver power closes every point. The lightest chain measured draws 2.18 mW from vdd_drv at fast, above the 2.0 mW of clock_power. The map gives, for each switch width and unit count, the walls missed at the resistor count and last stage that miss the fewest. dead_time means that the attenuation leaves less than the 10.0 ps that the tap-spacing error needs.

| W (um) by units a path | 8 | 10 | 12 | 14 | 16 |
|---|---|---|---|---|---|
| 100 | attenuation, clock_power, dead_time | attenuation, clock_power, dead_time | attenuation, clock_power, dead_time | attenuation, bandwidth_low, clock_power, dead_time | attenuation, bandwidth_low, clock_power, dead_time |
| 120 | attenuation, clock_power, dead_time | attenuation, clock_power, dead_time | attenuation, clock_power, dead_time | attenuation, bandwidth_low, clock_power, dead_time | attenuation, bandwidth_low, clock_power, dead_time |
| 140 | attenuation, clock_power, dead_time | attenuation, clock_power, dead_time | clock_power, dead_time | bandwidth_low, clock_power, dead_time | bandwidth_low, clock_power |
| 160 | attenuation, clock_power, dead_time | clock_power, dead_time | clock_power | bandwidth_low, clock_power | bandwidth_low, clock_power |
| 180 | attenuation, clock_power, dead_time | clock_power | clock_power | bandwidth_low, clock_power | bandwidth_low, clock_power |
| 200 | clock_power, dead_time | clock_power | clock_power | bandwidth_low, clock_power | bandwidth_low, clock_power |
| 220 | clock_power | clock_power | clock_power | bandwidth_low, clock_power | bandwidth_low, clock_power |

## What closes the window

At slow_lowrc the attenuation needs W of at least 145 um, with 12 units a path and 6 resistor units, even with the sharpest edges measured (an edge loss of -3.4 ps) and the least dead time of 10.0 ps. Fewer units widen the bandwidth and let more of the tone at f_LO + 100 MHz through. More units miss the bandwidth at slow. At fast, the switch gates of that width draw 1.16 mW and the phase wires of 261 um (46.1 fF each) draw 0.28 mW. That leaves 0.56 mW for the pulse gates and the drivers. The lightest chain measured, one clkinv_16 in the last stage at W = 160 um, spends 1.11 mW in its own cells.

## Changes that would open it

| change | effect |
|---|---|
| Form the pulses in the filter beside the switches and send the DLL's taps down the long wires, so that vdd charges the wires | 0.28 mW less on vdd_drv. The wires' power moves to the stretch row clock_total_power |
| Make r_in of a resistor whose value holds at slow_lowrc, so that the low-resistance corner does not cut the attenuation | The least width falls from 145 to 137 um, 0.06 mW less gate power |
| Share charge between the falling gate k and the rising gate k+1 before the drivers finish each edge | Up to half the gate power, 0.55 mW at 137 um, for an ideal share |
| Draw a last stage of the project's own, with less self-load than clkinv_16 and no matched rise and fall | Not quantified by this study. The chain's own cells now take 1.11 mW |

With the first three together, the switch gates at 137 um would leave 1.45 mW for the pulse gates and drivers at fast, against the 1.11 mW that the lightest kit-cell chain spends. That opens the window only if the charge share comes near its ideal, so the design must be decided before the filter is laid out.

## Nearest point, checked by simulation

The nearest point misses the fewest walls at the least power: W = 180 um, 12 units a path, 6 resistor units and 1 clkinv_16 in the last stage, drawing 2.83 mW at fast. sizing/decks/filter.sp simulates the schematic filter there, with bench pulses of the chain's slow edges and a dead time of 20.2 ps. The limits are 1 dB on IL, 3 dB on S11, 2 dB on attenuation and a ratio of 0.75 to 1.33 on bandwidth, which each catch a factor of 2. Every figure agrees within these limits, so the model that closes the window is confirmed at this point.

| corner | LO (MHz) | figure | model | simulation |
|---|---|---|---|---|
| slow_lowrc | 200 | il_db | 2.34 | 2.46 |
| slow_lowrc | 200 | s11_db | -13.91 | -14.20 |
| slow_lowrc | 200 | bw_mhz | 26.64 | 28.78 |
| slow_lowrc | 200 | atten_db | 12.00 | 11.70 |
| slow | 200 | il_db | 2.95 | 3.04 |
| slow | 200 | s11_db | -11.96 | -12.10 |
| slow | 200 | bw_mhz | 20.50 | 21.71 |
| slow | 200 | atten_db | 12.63 | 12.23 |
| slow | 100 | il_db | 2.83 | 3.04 |
| slow | 100 | s11_db | -11.75 | -12.10 |
| slow | 100 | bw_mhz | 20.57 | 22.89 |
| slow | 100 | atten_db | 0.99 | 1.06 |
| tt | 200 | il_db | 2.61 | 2.84 |
| tt | 200 | s11_db | -13.05 | -13.53 |
| tt | 200 | bw_mhz | 24.18 | 27.13 |
| tt | 200 | atten_db | 13.91 | 14.52 |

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

One phase is a pulse gate of clkinv_2 on tap k, clkbuf_8 on tap k+1 and nor2_4, a pre-driver of inv_2, inv_8 and half as many clkinv_16 as the last stage, and a last stage of one to five clkinv_16 in parallel, all sky130_fd_sc_hd cells from the kit. The last stage sits beside its switch. A phase wire of 261 um, the width of the tile, carries the pre-driver's output at the extracted 46.1 fF. The taps are bench sources with 100 ps edges. The edge loss is the half-supply width less the switch's effective on-time, in which each moment counts by how far the switch pulls rf_out from its open voltage towards its on-state floor against the Thevenin resistance. The model adds the edge loss to the dead time and takes no credit where the sum falls below zero.

| switch W (um) | last-stage cells | rise, slow (ps) | fall, slow (ps) | gate gap, slow (ps) | edge loss, slow (ps) | power, fast (mW) |
|---|---|---|---|---|---|---|
| 100 | 1 | 138.8 | 139.1 | -20.9 | 18.8 | 2.182 |
| 100 | 2 | 94.5 | 85.3 | -2.4 | 10.0 | 2.489 |
| 100 | 3 | 69.3 | 61.0 | 32.6 | 5.7 | 3.097 |
| 100 | 4 | 64.4 | 53.6 | 36.7 | 4.6 | 3.396 |
| 100 | 5 | 57.4 | 45.8 | 73.5 | 3.1 | 3.996 |
| 120 | 1 | 160.5 | 162.8 | -27.4 | 17.8 | 2.344 |
| 120 | 2 | 105.3 | 96.8 | -5.3 | 8.7 | 2.654 |
| 120 | 3 | 76.3 | 68.7 | 30.6 | 5.0 | 3.264 |
| 120 | 4 | 70.0 | 59.4 | 35.3 | 3.7 | 3.563 |
| 120 | 5 | 61.8 | 50.5 | 72.4 | 2.3 | 4.164 |
| 140 | 1 | 182.2 | 186.7 | -33.9 | 16.1 | 2.505 |
| 140 | 2 | 116.0 | 108.4 | -8.3 | 7.4 | 2.818 |
| 140 | 3 | 83.5 | 76.2 | 28.6 | 3.7 | 3.430 |
| 140 | 4 | 75.3 | 65.2 | 33.8 | 2.3 | 3.730 |
| 140 | 5 | 66.1 | 55.2 | 71.3 | 1.4 | 4.332 |
| 160 | 1 | 204.1 | 210.7 | -40.4 | 13.9 | 2.666 |
| 160 | 2 | 126.7 | 119.9 | -11.3 | 5.8 | 2.982 |
| 160 | 3 | 90.7 | 84.2 | 26.5 | 2.6 | 3.595 |
| 160 | 4 | 80.9 | 70.8 | 32.4 | 1.0 | 3.897 |
| 160 | 5 | 70.4 | 59.8 | 70.1 | 0.1 | 4.499 |
| 180 | 1 | 226.1 | 234.8 | -46.9 | 11.3 | 2.826 |
| 180 | 2 | 137.4 | 131.5 | -14.3 | 4.2 | 3.145 |
| 180 | 3 | 97.8 | 91.9 | 24.4 | 1.2 | 3.760 |
| 180 | 4 | 86.4 | 76.7 | 30.9 | 0.0 | 4.062 |
| 180 | 5 | 74.7 | 64.3 | 69.0 | -1.4 | 4.665 |
| 200 | 1 | 248.2 | 258.9 | -53.1 | 8.3 | 2.986 |
| 200 | 2 | 148.1 | 143.2 | -17.4 | 2.4 | 3.307 |
| 200 | 3 | 104.9 | 99.7 | 22.3 | -0.3 | 3.924 |
| 200 | 4 | 91.7 | 82.4 | 29.5 | -1.4 | 4.228 |
| 200 | 5 | 79.1 | 68.9 | 67.8 | -2.2 | 4.831 |
| 220 | 1 | 270.3 | 283.2 | -58.9 | 5.0 | 3.146 |
| 220 | 2 | 158.9 | 155.0 | -20.5 | 0.5 | 3.469 |
| 220 | 3 | 112.1 | 107.4 | 20.2 | -1.7 | 4.087 |
| 220 | 4 | 97.1 | 88.2 | 28.0 | -2.8 | 4.393 |
| 220 | 5 | 83.4 | 73.6 | 66.6 | -3.4 | 4.997 |

## Recombiner weights

The harmonic-rejection recombiner weighs the eight paths by 1 and 1 + sqrt 2 (A Low-power Wideband Receiver Front-end Employing Active and Passive N-path Filters, section 4-3). The smallest integer pair within 0.15 % of that ratio is 12 and 29, with an error of 0.102 %.
