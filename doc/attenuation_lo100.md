# Attenuation at LO = 100 MHz

The attenuation_lo100 row asks for 12 dB between f_LO and f_LO + 100 MHz with the LO at 100 MHz. There the second tone sits at 200 MHz, the second harmonic of the LO. This page gives the analysis of why the filter passes it and three attempts at the row, each with the design changed and simulated.

## Analysis

Each path of the filter is a switch that connects rf_out to its bank for one pulse a period. Seen from rf_out, the eight paths mix a tone at k times f_LO down to the banks with the k-th Fourier coefficient of the pulse, and mix the banks' voltages back up with the same coefficient. A pulse that is high for a share D of the period has a k-th coefficient in proportion to sin(k pi D) / k. So every harmonic k that is not a multiple of the eight paths is a passband of its own, and its depth against the fundamental goes as the square of the ratio of coefficients, (sin(2 pi D) / (2 sin(pi D)))^2 = cos(pi D)^2 for the second harmonic.

At the design's D = 1/8 that ratio is 0.85, so the filter presents nearly the same shunt impedance at 200 MHz as at 100 MHz, and the second tone passes with about 1 dB less gain. A single-ended passive filter has no way to cancel an even harmonic, which a balanced filter with a balun in front cancels by symmetry. Widening the pulse lowers cos(pi D), but a wider pulse connects two or more banks to rf_out at once, which averages them and raises the insertion loss at f_LO. The row is therefore out of reach for this topology, and the three attempts below measure the trade.

## Attempts

Each attempt moves the late input of every pulse gate in the schematic switch row from tap k + 1 to tap k + span, so that pulse k is high from tap k rising to tap k + span rising, a share of span / 8 of the period. `bash benches/lo100_attempts.sh tt slow_lowrc` writes each attempt's schematics and runs the filter bench's long form on the schematic filter at tt and slow_lowrc, at both LOs. The table gives the figures that it printed at commit d52d9cf with the long form's band tones kept out of the 100 MHz runs, as the next commit has them. The design is span 1.

| span | duty | tt atten_db at 100 MHz | slow_lowrc atten_db at 100 MHz | tt il_db at 100 MHz | slow_lowrc il_db at 100 MHz |
|---|---|---|---|---|---|
| 1, the design | 12.5 % | 1.24 | 1.02 | 2.24 | 1.98 |
| 2, attempt 1 | 25 % | 8.05 | 7.02 | 6.82 | 5.99 |
| 3, attempt 2 | 37.5 % | 6.60 | 6.31 | 11.82 | 10.54 |
| 4, attempt 3 | 50 % | 3.59 | 3.72 | 15.22 | 13.77 |

The best figure is attempt 1, 7.02 dB at slow_lowrc, which still misses the row by 5 dB and breaks the insertion loss row by 3 dB. Attempt 3 should null the second harmonic in the ideal, but with four banks on at once the fundamental's path loses as much as the second harmonic's, so the attenuation falls again. At 200 MHz every attempt costs the main row more than it gains: attempt 1 adds 6.1 dB of insertion loss at slow_lowrc and keeps 8.8 dB of attenuation, against 12.3 dB for the design, and its band grows wider than the bench's farthest tones at 40 MHz.

## What is left

attenuation_lo100 stays pending with the design's figure from the filter bench and this page as its reason. A balanced filter, or a harmonic-rejection recombiner of the kind the plan lists for later, is the way to the row, and neither is in this project's scope yet.
