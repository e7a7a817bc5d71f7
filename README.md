# festoon-path

festoon-path is a SKY130 library of layout primitives drawn in Magic, and the two blocks built from them: an 8-path passive bandpass filter and the 8-phase DLL clock generator that drives it. The filter is a tunable channel filter for an RF front end, on chip in place of a SAW part. Its centre frequency follows the clock from 100 MHz to 200 MHz.

The plan is the architecture document in the shared folder that stands beside this repository. doc/design_review.rst lists every finding of the plan's reviews with its failing case, its severity, its fix and the test or run that covers it.

## Cells

| cell | kind | ports | state |
|---|---|---|---|
| tap_strip | leaf | vss | drawn, building block of every guard ring |
| nfet_switch | leaf | d, g, s, vss | drawn, four 5 um fingers of nfet_01v8 at L = 0.15 um inside a ring |
| res_unit | leaf | a, b, vss | drawn, one res_high_po of 5.73 by 2 um inside a ring |
| delay_cell | leaf | in, out, vctrl, vdd, vss | drawn, two inverters starved on the pull-down by vctrl, each loaded by a 2.2 um MiM, inside a ring |
| switch_driver | leaf | in, out, vdd_drv, rail, vss | drawn at the sizes of params/npath_filter.tcl, two inverters in series of 2 and 14 fingers that drive a switch gate, inside a ring. The first stage runs from vdd_drv and the last stage from rail, each in its own n-well. Every nfet finger is 1 um, the first stage's pfet fingers 2.25 um and the last stage's 1.75 um, all at L = 0.15 um |
| mim_unit | leaf | top, vss | drawn, a cap_mim_m3_1 of 30 by 28.3 um under a cap_mim_m3_2 of 30 by 29.6 um inside a ring |
| swing_regulator | leaf | vdd_drv, rail, sense, vss | drawn at the sizes of params/npath_filter.tcl, the linear regulator that feeds the phase drivers' rail, inside a ring |
| switch_row | tile | tap[0..7], gate[0..7], d[0..7], s[0..7], vdd_drv, vss | built by layout/tile/switch_row.tcl, the eight switches with their phase drivers, the tap wires and the swing regulator, inside a ring |
| npath_filter | block | rf_in, rf_out, tap[0..7], bb[0..7], vdd_drv, vss | built by layout/tile/npath_filter.tcl, the MiM array, switch_row's core, r_in and the rf_out trunk, inside one ring |

A leaf is drawn as a core in layout/leaf/. The ring generator in layout/tile/ring.tcl places the core inside a closed ring of tap strips, and the ringed cell is the one that is signed off. The tap strip is signed off alone. The schematics in netlist/ are written apart from the layout.

The top plate of each MiM device comes first in its schematic line. In mim_unit the baseband node top is the metal4 plate, so the lower capacitor lists top first and the upper one lists vss first.

## Delay cell

The delay line is eight delay cells, and the DLL locks its total delay to one period of clk_in, so each cell must reach 625 ps at 200 MHz and 1250 ps at 100 MHz at every corner. Each inverter of the cell has its pull-down starved by an nfet of L = 1.1 um on vctrl, so each edge of out passes one starved fall and one full-strength rise and the cell keeps the duty cycle. params/clock_generator.tcl holds the sizes, which netlist/delay_cell.spice and the drawn core use. sizing/decks/delay.sp measures one cell in a chain at vctrl = vdd and at vctrl = 0.8 V, the bottom of the range:

    tclsh sizing/sizing.tcl deck slow sizing/decks/delay.sp vctrl_low=0.8 -- delay_min_ps delay_max_ps duty_ps

| corner | delay at vctrl = vdd (ps) | delay at 0.8 V (ps) | duty distortion (ps) |
|---|---|---|---|
| tt | 215 | 1865 | 0.0 |
| slow | 373 | 2036 | 0.0 |
| slow_lowrc | 304 | 1642 | 0.0 |
| fast | 134 | 1667 | -0.1 |

These are the schematic's figures from that command. A load of 3 fF on a cell's output adds about 50 ps of duty distortion a cell at slow, so the clock generator must buffer its taps.

## Swing regulator

swing_regulator is a linear regulator from vdd_drv that feeds the rail of the filter's eight phase drivers. It holds the on-resistance of a replica of 64 switch fingers in series, gates on the rail, against a res_high_po reference, so at fast it lowers the switch gates' high level to about 1.55 V and every edge draws less charge from vdd_drv. At tt, slow and slow_lowrc it runs in dropout, within 10 mV of full swing. A beta multiplier biases it, a MiM capacitor from the rail to the pass pfet's gate compensates its loop, and 20 nfet capacitors of 10 by 10 um on the rail carry each edge's charge. Its port sense is the rail at the phase drivers, which the switch row joins to rail. netlist/swing_regulator.spice is its schematic, and params/npath_filter.tcl carries its reference length, pass fingers and rail capacitor units. doc/sizing.md gives its figures at every corner, which the sizing study takes with sizing/decks/regulator.sp and sizing/decks/row.sp. You can run the regulator alone at one corner:

    tclsh sizing/sizing.tcl deck fast sizing/decks/regulator.sp load_ohm=1400 ramp=100e-9 stop=3e-6 -- rail_v quiescent_ma

The beta multiplier has a second state with no current, and a start-up takes it out of that state. While the bias is off, the node st stands high and the nfet XS3 pulls pb, the gate of the bias's pfet mirror, toward vss. XS2 carries a copy of the bias current and pulls st low once the bias runs, so XS3 is off in operation. benches/startup.sp powers the regulator up from a ramp of vdd_drv, with no operating point, beside a second copy that rose to 1.95 V and fell back to the same supply, whose rail gives the running level. signoff's row regulator_startup takes it at each corner's transistors and passives at 1.6, 1.8 and 1.95 V and -40, 25 and 100 C, and fails where the rail ends more than 1 % from its running level. checks/regulator_startup.tcl adds ff with high passives, ramps of 20 ns and 200 us and an open rail. Its short form runs on the schematic in the project's tests, and `make startup` runs its long form of 270 crossings on the extracted regulator.

| run | crossings | worst distance from the running level |
|---|---|---|
| signoff run signoff/festoon.toml, layout and bench of commit a5cd53c | 36 | 0.019 %, slow at 1.8 V and 25 C |
| make startup, layout of commit a5cd53c, bench of commit 738af11 | 270 | 0.024 %, ss with high passives at 1.8 V and 25 C, 20 ns ramp into 1.5 kohm |

The regulator feeds only the last stage of each switch driver, through the driver's port rail, so the rail sets the switch gates' high level. The pulse gate's kit cells and the driver's first stage run from vdd_drv at full swing, because the kit cells' high-threshold pfets form no pulse on a low rail at fast (R15).

## Layout

The MiM core is one tile of the array pitch, 31.48 um square. Its metal3 and metal5 plates reach the tile's edges, so that abutting cores share their vss plates, and its metal4 plate stops 0.6 um inside, so that the plates of two cores sit 1.2 um apart. The two vss plates meet only through mim_tie, a via stack that the standalone leaf places beside the core and the array places in its dummy ring. The node top leaves the core downward along its lower edge, through a metal3 island in a hole of the vss plate that joins the metal4 plate by via3 and a metal2 pad by via2. The island runs along the lower edge, with about a dozen via3 cuts in its left half and as many via2 cuts in its right half, so that the exit adds well under an ohm to its unit. The filter lands via1 on the pad, which spans x 6.2 to 11.94 um and y 0.62 to 1.22 um of the tile. Magic allows no via3 under cap2m, so both capacitors give up their lower edge to the exit, and the schematic gives each one's W along x and L along y, as Magic extracts them. The switch core's outer strips reach its side edges, so that two cores abut, mirrored or not, on a shared source strip. The switch driver core is 6.6 um tall, the height of the switch core, so that it sits against its switch in the row, with its vss rail along the lower edge. Each stage stands in an n-well of its own, tied by a tap along the upper edge under the stage's supply rail: the first stage at the left on vdd_drv, the last stage at the right on rail. The wells stand 1.27 um apart (nwell.2a), and the stages share no column. The core's width follows the fingers.

| fingers, first and last stage | core width (um) |
|---|---|
| 2 and 14 | 10.87 |
| 4 and 28 | 19.03 |
| 6 and 40 | 26.17 |

layout/leaf/switch_driver_draw.tcl draws the core and writes netlist/switch_driver.spice from the sizes in params/npath_filter.tcl, so run `make switch_driver` after `make sizing` changes them.

The swing regulator is a strip for the end of the switch row, 236.41 by 19.93 um inside its ring, under the row's height of 22.89 um. The rail capacitor's 20 units lie in one row along the lower edge, over the vss rail. The band above them holds, from the left, the pass pfet in one row of 200 fingers with the MiM Miller capacitor over it, the mirror pfets, the bias nfets, and the clamp with the cascode, and the 64 replica fingers fill the corner right of the capacitor row. The two resistors lie along the strip in a lane over the band. The ports rail and vdd_drv are labelled on metal2 straps over the pass pfet, sense on metal1 at the right edge and vss on the metal1 rail along the lower edge. layout/leaf/swing_regulator_draw.tcl draws the core from the reference resistor's length, the pass pfet's fingers and the rail capacitor's units in params/npath_filter.tcl and the other sizes in netlist/swing_regulator.spice, so run `make swing_regulator` when they change. The sizing study checks that the ringed cell fits its slot of 240 um at the end of the switch row and the row's height.

| tiler | in layout/tile/tilers.tcl | does |
|---|---|---|
| festoon::mirror | cell x y axis | places a cell flipped about x or y |
| festoon::pair | cell x y | places two cells side by side, the second mirrored |
| festoon::read_order | path | reads an order table, and the gap and channel of its directives |
| festoon::array | cell rows x y split_row gap channel_column channel orientations | places a core in rows and columns from an order table, with a gap for the switch row, a channel, and each row as drawn (N), flipped about x (FS) or y (FN), or turned by 180 degrees (S) |
| festoon::dummy_ring | box strip spacing inset enclosure | draws narrow MiM strips with both plates on vss around an array |
| festoon::ring | core cell clearance | draws a closed ring of tap strips around a cell |

layout/tile/npath_order.txt is the filter's common-centroid order for eight paths of 13 units in 4 rows of 26, written by `tclsh layout/tile/centroid_order.tcl 4 26 8 2 1 1/1 13 1/3`. The switch row takes a gap of one pitch above row 2, counting from 0 at the top, and a channel of a third of a pitch opens before column 13. With 13 units a path no order is point-symmetric, so the generator gives every path the same sums of x and y with the real gap and channel, and the same number of open sides. It writes the lines `gap ROW FRACTION` and `channel COLUMN FRACTION` under the table's title, and checks/centroid_check.tcl and festoon::read_order place the units by them. In 4 rows of 26 with the gap above row 2, a path of 13 units can have its centroid exactly at the centre only with a gap of 1/3 or 1 pitch, among gaps up to two pitches, so the row takes a whole pitch. Without a gap fraction the generator keeps every path as many units above the split as under it, as the earlier 8 by 12 order did.

## Switch row

switch_row is the filter's row of switches, drawn as a core that the filter places in its array's gap and signed off alone inside a ring. From the left it holds eight phase blocks and the swing regulator. Each block is a switch_driver core in a slot against 15 nfet_switch cores, with the pulse gate above the driver: the kit's nor2_8 and inv_12, placed upside down between the kit's tap cells. The slot is 9.5 um wide, or the driver core and 0.62 um where that is wider, 11.49 um at 2 and 14 fingers. The kit cells' n-well, on vdd_drv, stands 1.31 um over the driver, clear of the 1.27 um that the last stage's n-well on rail needs. Tap strips under each driver and more tap cells along each switch tie the substrate within 15 um of every finger. The switches stand in the order 0, 7, 1, 6, 2, 5, 3, 4, so that the two inputs of every tap are at most two blocks apart. The taps rise on metal2 between the fourth and the fifth block and run on their own metal4 tracks to their inputs. Each track runs on past its farthest input until every tap has the same drawn length, 275.1 um with its riser and drops. Each switch's source is a metal3 plate that reaches metal2 landings along the row's lower and upper edges, and its drain columns rise to a metal4 plate, d[k], where the filter lands its trunk.

The supplies run along the row on metal4 straps, vss under the drain plates and rail and vdd_drv between the drain plates and the tap tracks. Over each driver, where no source plate covers metal3, via stacks join vss to the driver's ground rail, rail to the last stage's rail, and vdd_drv to the first stage's rail and the kit cells' power rail, and a metal3 riser between the driver's wells joins vss to the kit cells' ground rail. The rail strap ends at a riser to the regulator's rail strap, where the regulator's sense joins it from the regulator's right end along the row's lower edge. The vdd_drv strap reaches the regulator's supply, and vdd_drv leaves on metal4 at the row's right end.

| supply | strap on metal4, y from the row's lower edge (um) |
|---|---|
| vss | 0.35 to 4.8 |
| rail | 7.9 to 10.8 |
| vdd_drv | 11.2 to 12.9 |

`make supplies` reads the switch row that `signoff run signoff/festoon.toml --only drawn` extracts with resistance. For each driver and supply it gives the resistance between the supply's source and the driver's terminals on it, tied together. The source of rail is the regulator's pass pfet and those of vdd_drv and vss are the row's ports, and the terminals are the last stage's on rail and vss and the first stage's on vdd_drv. These are the figures of the run at commit 52b0ecc.

| driver | rail (ohm) | vdd_drv (ohm) | vss (ohm) |
|---|---|---|---|
| 0 | 41.21 | 150.48 | 24.18 |
| 1 | 39.19 | 147.28 | 24.98 |
| 2 | 37.07 | 143.95 | 26.02 |
| 3 | 35.04 | 140.78 | 27.11 |
| 4 | 34.03 | 139.34 | 27.67 |
| 5 | 36.05 | 142.35 | 26.56 |
| 6 | 38.18 | 145.69 | 25.46 |
| 7 | 40.20 | 148.87 | 24.55 |

From driver 4, next to the regulator, to driver 0 at the far end, the straps add 7.2 ohm on rail and 11.1 ohm on vdd_drv, as their sheet resistance gives (tests/supply_wiring_netlist_test.tcl). Most of the rest lies inside the driver core, in the contacts and the li of its source columns, where the kit's licon has 185 ohm a cut, and no strap takes it away. The sizing study's driver decks carry none of these resistances.

| port | layer | where |
|---|---|---|
| tap[k] | metal2 | risers at the lower edge between the fourth and the fifth block |
| gate[k] | metal1 | the wire from the driver to the switch's gate strip |
| d[k] | metal4 | plate over the switch |
| s[k] | metal2 | landings along the lower and upper edges of the switch |
| vdd_drv | metal4 | right end, above the regulator |
| vss | metal1 | left end, stacked down to the vss strap |

The core is 753.77 by 18.89 um, and the ringed cell 17,283 um2 in the figures of `signoff run signoff/festoon.toml --only drawn` at commit 52b0ecc.

## Filter tile

npath_filter places the MiM array of layout/tile/npath_order.txt, four rows of 26 units, with the switch row's core in the gap of one pitch between rows 1 and 2 and a channel of 10.495 um before column 13. The upper rows stand as drawn and mirrored, the lower rows turned and flipped, so that every unit's node exit faces the gap. Under each half of the array, eight metal2 tracks, one a path, run the array's length. A metal1 jog joins each unit's exit to its path's track, and metal1 feeders join each track to its switch's source landings in the row. r_in stands left of the row: two legs of two rows of eight res_unit cores, joined by metal2 buses and metal3 straps. The rf_out trunk is metal5 over the whole gap, with metal4 beside the row, from r_in's output to the last switch, and via4 lands it on every drain plate. It rises up the channel to the top edge on metal4 and metal5. A frame of 2 um dummy MiM strips, both plates on vss, surrounds the array, with vss plates on metal3 and metal5 that join the array's and a plate tie at each corner, and one ring of tap strips surrounds the whole.

| port | layer | where |
|---|---|---|
| rf_in | metal2 | left edge |
| rf_out | metal5 | top edge, above the channel |
| tap[k] | metal2 | lower edge, below the taps' entry into the row |
| bb[k] | metal2 | path k's track under the lower half |
| vdd_drv | metal2 | right edge |
| vss | metal1 | left edge, and the ring |

rf_in and rf_out must sit at 0 V DC, as a 50 ohm port to ground holds them, so AC-couple a biased neighbour. The switches' gates swing from vss to the rail, so any DC level on the RF ports comes straight off their drive, and unlike a SAW part the filter passes DC from rf_in to rf_out.

The gates gate[0..7] are labelled in the top cell for probes. The tile measures 845.28 by 173.76 um, 147,130 um2 in the figures of the same run, against the 150,000 um2 of the area row. `make blocks` builds switch_row and npath_filter from params/npath_filter.tcl and the order table, one Magic session each, because Magic leaves the poly resistors' implant out of a cell that an earlier GDS write of the same session has written. `make centroid-check` runs the centroid check on the built array. tests/faults/missing_mim.patch removes one unit of path 3, which lvs catches.

The extracted tile misses the plan's budgets for its wiring (doc/wiring.md, from the same run). Each path adds 1.97 to 3.09 ohm to its switch's on-resistance, against a budget of 0.7 ohm. Half of it lies in the bank tracks under the array, which must reach units spread over the array's whole length for the common centroid, and a third in the contacts of the switch's fingers. The tap wires carry 94 to 103 fF against the study's 46.6 fF, because they also run 70 um under the lower half of the array from the tap pins, and the gate wires 40 fF against 9.1 fF.

## Benches

The benches in benches/ are ngspice decks that `signoff run` simulates on the extracted blocks, each followed by a Tcl post script that reads the run's waveforms and prints its figures. Every tap pin is driven by a bench tap, an ideal square wave through the tap buffer cell fed from vdd, written by benches/bench_taps.tcl into benches/bench_taps.sp from params/clock_budget.tcl. Its edges are the budget's slowest at tt, slow and slow_lowrc and its fastest at fast, and every odd tap comes early by the budget's spacing excess.

| bench | instantiates | prints | rows |
|---|---|---|---|
| filter | npath_filter, 50 ohm source and load | il_db, s11_db, gain_db, atten_db, bw_mhz, power_mw | il, s11, bandwidth, attenuation, attenuation_lo100 |
| centre | npath_filter, one tone at f_LO | gain_db | gain_spread |
| clock | switch_row, drains on 30 ohm and a 47.6 pF bank on each source | power_mw, gap_ps, gap_threshold_ps, duty_pct | clock_power, no_overlap, no_overlap_mc, duty, no_overlap_threshold |
| startup | swing_regulator twice, each rail on load_ohm | rail_v, running_v, start_up_v, rail_error_pct | regulator_startup |

The filter bench sums its tones in one behavioural source: f_LO, f_LO + 100 MHz and, in the long form, four tones on a 10 MHz grid at +10, -20, +30 and -40 MHz, which no image of another tone meets. At 100 MHz the tone at f_LO + 100 MHz is the LO's second harmonic, so it runs alone in a second run. The banks start at the centre tone's steady state with .ic, from a fit to the extracted filter's banks, and benches/measure.tcl takes each tone's phasor over a window of whole periods. bw_mhz interpolates the inverse power gain against the squared offset from the peak tone, which is exact for a single pole. The clock bench measures at the switch gates, at half of vdd_drv and at 0.4 V, from the solver's own time points.

### Forms

The [vars] entry form chooses benches/form_short.sp or benches/form_long.sp, and with them signoff/festoon.short.toml or signoff/festoon.long.toml. Each form budgets its runs by count, in periods of f_LO and in time points. A post script fails a run that took more time points than its budget.

| form | filter at 200 MHz | filter at 100 MHz | clock | centre | benches in signoff run |
|---|---|---|---|---|---|
| short, CI | 5 periods to settle, 2 measured, 2000 points | 3 and 1, 1500 points | 1 and 1, 800 points | 2 and 1, 600 points | filter |
| long, datasheet | 8 and 20 with the band's tones, 8000 points | 6 and 4 in each of two runs, 3000 points | 2 and 2, 1500 points | 6 and 2, 1600 points | filter, clock, centre |

The short form prints no bw_mhz and no atten_db at 100 MHz, so the bandwidth and attenuation_lo100 rows are measured in the long form only. Run it with `signoff run signoff/festoon.toml -D form=long`.

### Checks of the measurements

tests/bench_measure_test.tcl covers each measurement of benches/measure.tcl with cases just past each limit, unequal values in both orders and missing or garbled input. tests/bench_decks_test.tcl runs the three decks themselves with stand-ins for the blocks and compares their figures with hand values. A 50 ohm divider in place of the filter gives il_db 3.522 dB and s11_db -9.542 dB. A parallel tank on 30 ohm gives bw_mhz 25 and the tank's own il_db, s11_db and atten_db. Ideal pulses in place of the switch row give gap_ps, gap_threshold_ps, duty_pct and, from a 1 kohm load, power_mw 3.24. One miss stays listed: when the response's peak lies between two tones, the greatest tone stands for it and the width reads wide, by 2.0 MHz for a peak 3 MHz off centre.

### Results

The filter bench's figures come from `signoff sim signoff/festoon.toml filter`, in the short form as CI runs it, and from `signoff sim signoff/festoon.toml filter -D form=long`, both on the netlists that `signoff run --only drawn` extracted at commit 732596b, with the switch driver's last stage on its own rail and the row's supplies on metal4 straps. All figures are at 200 MHz unless the column says 100 MHz. Every bench starts from the DC operating point, where the swing regulator carries no load. At fast, the one corner where it regulates, the eight drivers pull its rail far under its running level as the clocks start, and its loop, with unity gain near 0.6 MHz, needs microseconds to bring it back. At fast every bench ends while the swing regulator's rail is still recovering from the clocks' start, so the fast rows of both tables, il_db and s11_db included, describe that start, not steady operation.

| corner | il_db short | il_db long | il_db long, 100 MHz | s11_db long, worst LO | atten_db short | atten_db long | atten_db long, 100 MHz | bw_mhz long |
|---|---|---|---|---|---|---|---|---|
| tt | 2.66 | 2.82 | 2.70 | -13.58 | 9.75 | 9.46 | 1.09 | 21.66 |
| slow | 2.71 | 2.89 | 2.87 | -12.42 | 7.19 | 6.98 | 1.15 | 20.95 |
| slow_lowrc | 2.34 | 2.41 | 2.44 | -13.86 | 6.93 | 6.83 | 1.03 | 24.53 |
| fast, during the clocks' start | 2.12 | 1.73 | 2.22 | -12.52 | 0.27 | 2.06 | 0.44 | no edge within 40 MHz |

| corner | power_mw | gap_ps, 100 and 200 MHz | gap_threshold_ps, 100 and 200 MHz | duty_pct at 200 MHz | duty_pct at 100 MHz |
|---|---|---|---|---|---|
| tt | 2.88 | 78, 89 | -84, -59 | 9.89 to 11.51 | 11.38 to 12.19 |
| slow | 2.03 | 117, 161 | -62, -5 | 8.04 to 10.39 | 10.86 to 12.02 |
| slow_lowrc | 2.05 | 117, 161 | -62, -5 | 8.04 to 10.39 | 10.86 to 12.02 |
| fast, during the clocks' start | 1.32 | 654 at 100 MHz, none at 200 MHz | 157, 171 | 0 | 3.43 to 5.06 |

The clock bench's figures come from `signoff sim signoff/festoon.toml clock -D form=long` on the netlists that `signoff run --only drawn` extracted at commit 732596b, where the switch driver's last stage has its own rail (R15) and the row's supplies run on metal4 straps. The 40 mismatch samples at tt and 200 MHz give gaps of 74 to 252 ps, every one above 0. The gates now peak at 1.69 to 1.75 V at tt, against 1.52 to 1.68 V before the straps. At slow they peak at 1.33 to 1.44 V, and at fast at 0.80 to 1.00 V within the run.

The centre bench's 40 samples at tt overran the long form's first budget of 1,200 time points by about 2 %, so they printed nothing, and the budget is now 1,600. Read by hand from those runs with the larger budget, the gain at f_LO spreads from -2.85 to -2.25 dB with a sigma of 0.101 dB, against the stretch row's 0.1 dB.

At tt, slow and slow_lowrc the short form reads the insertion loss up to 0.18 dB low and the attenuation up to 0.29 dB high against the long form, because its banks have settled for fewer periods. At fast the two forms differ by 0.39 dB in insertion loss and 1.79 dB in attenuation. The filter bench's vdd_drv power at tt and 200 MHz, 2.87 mW in the long form, agrees with the clock bench's 2.88 mW on the switch row alone within 0.3 %. That is the one comparison of the two benches so far. The filter bench does not yet probe the gates, because ngspice refuses a probe of a net named with brackets.

### Runs against CI's budget

A whole `signoff run` in the short form holds 44 bench runs, the filter bench at four corners and both LOs and the start-up bench at each corner's 9 crossings, beside DRC, LVS and extraction of the nine cells and the two layout faults ring_gap and missing_mim. A start-up run takes about 25 s of one core, so its 36 runs add about 8 minutes on CI's 2 cores. On an eight-core machine at commit ebcb51b, with six cores given to signoff and two to other simulations, the drawn checks took 4 min, the 8 filter runs 7.5 min and the faults 21 min. The two faults switch_fifth and overlap_or took most of the faults' time, because signoff runs a fault's 4 and 8 filter runs one after another, about 3 minutes each. Both now stay out of the configuration until the rows they name are met (signoff/pending).

A filter run costs about 30 s to read and expand the extracted netlist, of 62,977 resistors and about 2,000 kit devices, and about 3 s a simulated nanosecond at 200 MHz. A clock run costs about 80 s. The long form's 96 runs, 8 filter, 48 clock and 40 centre, come to about 3.5 hours of one core, and CI's 2 cores hold 2 hours, so CI runs the short form and the datasheet's figures come from the long form. This is the change of plan that the architecture asks for when a run cannot average 25 s.

## Checks

| check | judges |
|---|---|
| checks/ring_check.tcl | a closed ring of substrate tap around every device of a cell; `make ring-check` runs it on every signed-off cell but the tap strip |
| checks/centroid_check.tcl | an array layout or an order table with its gap and channel: each path's centroid within 0.01 um of the centre, equal units and equal edge sides |
| checks/deviceless_lvs.tcl | stands in for signoff's lvs on a cell without devices, the tap strip |
| checks/filter_wiring.tcl | the filter's wiring from rf_out through each switch to its bank, and its tap and gate wires, from the extracted netlist; `make wiring` writes doc/wiring.md with them |
| checks/supply_wiring.tcl | the resistance that each phase driver of the switch row sees on rail, vdd_drv and vss, from the extracted netlist; `make supplies` runs it |
| checks/resistor_size.sh | the resistance of the drawn res_unit against its schematic at tt, within 1 %, because signoff's lvs does not compare resistor bodies |
| checks/regulator_startup.tcl | the swing regulator's power-up from a ramp of vdd_drv, within 1 % of its running level, at crossings of the specification's supply, temperature, process and passives, with the ramps and loads that signoff's row does not take; `make startup` runs its long form |

## Sizing

sizing/sizing.tcl sizes the filter and its phase drivers against the walls of the specification: attenuation at slow_lowrc, bandwidth, insertion loss and input match at every corner, clock-driver power at fast, tile area, and the dead time between the phases. Its decks in sizing/decks measure the kit's devices at every corner. sizing/decks/phase.sp simulates two neighbouring phase drivers beside their switches, with each tap fed through the tap buffer cell from vdd, for every candidate pulse gate, driver and switch width, and over mismatch at fast. Every phase driver runs from the swing regulator's rail, at the level that sizing/decks/regulator.sp gives at each corner, and the chosen point's switch row runs on the regulator itself in sizing/decks/row.sp. The scan combines these with the N-path model, chooses the point, and checks it with the schematic filter driven by its eight phase drivers in sizing/decks/filter.sp.

`make sizing` runs the study, eight simulations at a time. On a clean clone of commit d343c5b on an eight-core machine, the first run took 52 min 44 s, and a repeat straight after it took 2 min 10 s, in which every one of its 2606 runs was kept and none simulated. Each kept run costs one sha1sum of its deck, settings and included project files, and most of the repeat goes into the study's own scans. It writes doc/sizing.md, and params/npath_filter.tcl and the clock generator's budget params/clock_budget.tcl when a point clears every wall but the clock power. The final second simulation runs on netlist/phase_driver.spice and netlist/switch_driver.spice, so the study stops with the differences when they do not hold the chosen pulse gate and driver. Then set the pulse gate's cells in netlist/phase_driver.spice, run `make switch_driver` and run `make sizing` again, which simulates only what changed. You can run one deck at one corner while you work:

    tclsh sizing/sizing.tcl deck slow sizing/decks/ron.sp width=20 gate_v=1.6 -- ron_w

### Fourth attempt on clock power

`make attempt` runs the fourth attempt on clock power, `tclsh sizing/sizing.tcl attempt`, and writes its section of doc/sizing.md. It runs the phase drivers on the split supply of sizing/decks/split.sp, where the pulse gate and the driver's first stage run from vdd_drv and only the last stage runs from the regulated rail. It chooses the pulse gate over every corner, both LOs, the regulator's extremes and mismatch at tt and fast, and scans the switch width, both stages, the last stage's pfet finger, 12 or 13 MiM units a path and the rail's level at fast. It measures every gap and duty at half supply. Each candidate's own core sets its slot in the switch row, and so its tap wire and the tile's area. No point meets every wall, and the point of least clock power that meets every other wall in the model misses the duty and the insertion loss in the schematic filter. So the attempt writes that point and its checks, and it leaves params/ as it was. On an eight-core machine shared with other work, its whole run of 2,268 scan runs and the checks took 43 min 28 s, and a repeat with every run kept took 6 min 7 s, most of it in the model's walls of 15,120 points. doc/sizing.md, The floor of clock power, gives the analysis that follows from it.

A parameter whose value is a sky130_fd_sc_hd cell name takes the place of @NAME@ in the deck, and seed=N turns the kit's mismatch on with that seed. The runner keeps a finished run whose deck, settings and included project files are unchanged, so a repeated study simulates only what changed. It does not read the kit's model files into that record, so run `make clean` after the kit changes.

## Tools

You need these on your PATH, with PDK_ROOT pointing at the folder that holds sky130A.

| tool | used for |
|---|---|
| magic | drawing, GDS output and extraction |
| netgen | LVS inside sign-off |
| ngspice | benches |
| tclsh, make | build and tests |
| sha1sum, from coreutils | the digest with which the sizing runner keeps finished runs |
| signoff | the project's sign-off |

`signoff` is the sign-off tool that the project needs. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

## Commands

| command | does |
|---|---|
| `make` | builds every layout and netlist from source into build/ |
| `make test` | runs the project's tests and then `signoff run signoff/festoon.toml` whole |
| `make blocks` | builds switch_row and npath_filter |
| `make centroid-check` | checks the common-centroid order of the filter's array as built |
| `make wiring` | reads the extracted filter's wiring into doc/wiring.md, after `make test` or `signoff run` |
| `make supplies` | gives each phase driver's supply resistance from the extracted switch row, after `make test` or `signoff run` |
| `make switch_driver` | draws the switch driver core and writes its schematic at the sizes of params/npath_filter.tcl |
| `make sizing` | runs the sizing study, eight simulations at a time |
| `make attempt` | runs the fourth attempt on clock power and writes its section of doc/sizing.md |
| `make startup` | runs the swing regulator's start-up check in its long form on the extracted regulator, after `make test` or `signoff run` |

Nothing under build/ is committed.

## Sign-off

signoff/festoon.toml is the configuration. It includes signoff/festoon.limits.toml, the locked specification table, copied unchanged from the shared lock. signoff/pending started as a copy of the locked list and loses a row when its item is met. It lists every row, cell, part and fault that is not met yet, each with its reason. A row whose reason starts with 'tool:' is an item that signoff cannot judge for this design, and it names the project's own check that stands in.
