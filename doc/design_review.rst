Design review table
===================

This table follows every finding of the plan's reviews, in the order of the shared design review: the first review (R1 to R9), the second review's two cases (S1 and S2), the review of the clock path (R10 to R14) and the review of the fourth attempt on clock power (R15 to R19), and then the project's own findings from R20 on. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row that says "not covered yet" names the part that is still to be built.

The first review, the review of the clock path and the review of the fourth attempt graded each of their findings serious. The second review gave no grade, and this table grades its two cases serious, because each breaks a binding row or the layout.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1. The pulse gate waited for the previous pulse, so each pulse lost one gate delay. At 200 MHz the duty fell to 10.5 % at tt and 5 to 8 % at slow, and 75 ps of dead time dropped the attenuation at slow_lowrc from 13.0 to 10.2 dB.
     - serious
     - Pulse k is formed from tap k through an inverter and from tap k+1 directly, with no wait on pulse k-1, so the fall of pulse k and the rise of pulse k+1 come from the same edge of tap k+1 (netlist/phase_driver.spice).
     - The sizing study's phase deck and its second simulation measure the gap and the duty on that phase driver (``make sizing``, doc/sizing.md, Dead time). The clock bench measures them at the extracted switch row's gates (benches/clock.sp, long form, README Benches).
   * - R2. The overlap was measured at 0.4 V. A 0.4 V gap needs 60 to 70 ps of dead time at half supply with slow-corner edges, which alone costs more than the attenuation margin.
     - serious
     - The binding no_overlap row measures at half supply. The 0.4 V gap is the stretch row no_overlap_threshold.
     - The clock bench prints gap_ps at half of vdd_drv and gap_threshold_ps at 0.4 V, at the extracted switch row's gates, and tests/bench_decks_test.tcl checks both against hand values on ideal pulses. In ``signoff sim signoff/festoon.toml clock -D form=long`` at commit ebcb51b the gap at tt is 76 ps at 100 MHz and 97 ps at 200 MHz at half supply, and -108 and -77 ps at 0.4 V.
   * - R3. Sizing and stand-in pulses were ideal, so a row met in the filter's work could turn red when the real clock generator lands.
     - serious
     - The study and the stand-in pulses use the worst waveform of the clock generator's budget, and the clock generator is held to that budget.
     - The sizing study drives its schematic filter with the eight phase drivers, each tap through the tap buffer cell from vdd, with the largest spacing excess on the wrap spacing at slow and slow_lowrc (``make sizing``, doc/sizing.md, Nearest point). The filter bench drives the extracted filter's tap pins from bench taps at the budget's edges and spacing excess (benches/bench_taps.sp), in ``signoff run`` in CI.
   * - R4. No window between clock power and attenuation. Eight 160 um switches with three-stage drivers drew 1.9 to 2.05 mW at fast, while the attenuation at slow_lowrc needs about 150 um or more at r_in = 20 ohm.
     - serious
     - clock_power is read on vdd_drv, the whole generator is the stretch row clock_total_power, r_in may rise to 30 ohm, each driver's last stage sits beside its switch, and the study simulates the drivers' power at fast.
     - The sizing study reads clock_power on vdd_drv and the tap power from vdd apart, and records three attempts at the point nearest the window (doc/sizing.md, Clock power). The row is still missed, with 2.740 mW at best, and the fourth attempt follows.
   * - R5. switch_fifth could never flip the attenuation row, because the row also covered LO = 100 MHz, where the clean design fails it by analysis.
     - serious
     - The row is split into attenuation at 200 MHz and attenuation_lo100, both binding. switch_fifth names attenuation.
     - The two rows stand in signoff/festoon.limits.toml. tests/faults/switch_fifth.patch cuts the switch leaf to a fifth in layout and schematic and passes drc and lvs. In ``signoff run`` with it at commit ebcb51b the attenuation at 200 MHz fell from 5.49 to 3.76 dB at slow_lowrc. The clean filter misses the row, so signoff cannot count the fault as caught yet, and it stays out of the configuration with a pending row.
   * - R6. The DLL could stick at its shortest delay or lock at two periods, and no binding bench started from reset.
     - serious
     - The detector is armed by the first tap 8 edge after reset, a harmonic-lock detector resets the loop, a LO change needs a reset, and the binding row lock_from_reset releases reset at four points of the clk_in period.
     - Not covered yet. The clock generator and its lock bench are not built.
   * - R7. The array with a ring of whole dummy units did not fit 0.15 mm2. 400 pF with such a ring came to 144,000 um2 before the switches, the trunk, r_in and the guard ring.
     - serious
     - The dummy ring is narrow MiM strips, the study closes an area budget from the rule pitch before layout, and every path keeps under 100 units.
     - The sizing study's area wall takes the rule pitch from the kit's KLayout deck (cap2m.2b and cap2m.3). tests/sizing_test.tcl covers the rule reading and tests/driver_test.tcl a case just past the area wall. The filter tile holds 13 units a path, 104 in all, inside a frame of 2 um dummy strips, and its area, 147,130 um2 in ``signoff run``, meets the area row. ``make centroid-check`` passes on the built array.
   * - R8. The bandwidth at slow fell under 20 MHz, and the wiring resistance was not budgeted. One more ohm in the switch path cost 0.7 dB of attenuation at slow_lowrc.
     - serious
     - C is set from the slow-corner bandwidth with the routing capacitance counted, and the switch path has a budget of 0.7 ohm of wiring, read from the rc-extracted netlist at slow_lowrc.
     - The sizing study sets the units a path against the bandwidth at slow, with the extracted unit's plate capacitance and a route allowance a unit, and the model and the second simulation carry the 0.7 ohm budget in every switch path (doc/sizing.md). ``make wiring`` reads each path's wiring from the filter's extraction into doc/wiring.md.
   * - R9. CI could not fit 60 minutes. About 140 bench runs at 3 minutes each came to 210 minutes on two cores.
     - serious
     - The clock, lock and jitter benches run on the clock generator loaded by the extracted switch row, 40 Monte Carlo samples serve two rows, the noise bench runs at tt with bench pulses, and each bench is budgeted by count.
     - The filter, centre and clock benches are budgeted by count, in periods and time points, with a short form for CI and a long form for the datasheet (README, Benches). A run costs about 30 s before its first time step and 3 s a simulated nanosecond, so CI runs the short form's 8 filter runs, and the clock and centre benches run in the long form.
   * - S1. The clock rows were measured without the phase wires inside the filter. About 150 um of wire a phase adds about 30 fF, or 0.18 mW at fast and 200 MHz, and unequal wire delays move the gap at the real gates.
     - serious
     - The clock benches measure at the switch gates, with the wiring between driver and gate extracted.
     - The sizing study loads each gate with the wire along its switch and each tap with a wire of half the row. The first study's driver deck loaded each phase with 48.0 fF of extracted metal2, 0.29 mW at fast and 200 MHz (doc/sizing.md as commit 3ab0ec9 holds it). The clock bench measures at the gates of the extracted switch row, whose wiring between driver and gate is extracted with resistance (benches/clock.sp, long form).
   * - S2. The last driver stages could not sit beside the switches, because the switches lie inside the filter's closed ring and the filter had no vdd_drv port.
     - serious
     - The filter holds a phase driver against each switch and has a vdd_drv port.
     - switch_row places each phase driver against its switch, and npath_filter places switch_row in its array's gap and has the port vdd_drv, which feeds the swing regulator at the row's end. Both pass drc, lvs and pex in ``signoff run`` (``make blocks`` builds them).
   * - R10. The gap is the difference of two unlike delays, so it moves with corner and mismatch. A gap of 10 ps at fast becomes 20 to 30 ps at slow, and a delay mismatch of 1 to 2 % gives a gap sigma of 4 to 8 ps.
     - serious
     - The phase driver is sized for equal rise and fall delay at half supply into the switch, the dead time comes from one deliberate element, and the study carries it as a range.
     - The sizing study matches each switch driver's rise and fall delays at slow and at fast by its last stage's pfet finger, within 5 %, and carries the dead time as a range over the corners, both LOs and 40 mismatch samples (``make sizing``, doc/sizing.md, Dead time and Phase driver). tests/driver_test.tcl covers the range, the matching and the walls. The clock bench's 40 mismatch samples at tt on the extracted switch row give the gap under mismatch in the long form (README, Benches). They do not run in CI.
   * - R11. The trial driver's power was quoted at a width that its own edges cannot use, so W rises to 158 to 167 um and the power to about 1.8 to 2.1 mW.
     - serious
     - The study evaluates each driver at the width that its own slow edges and the largest dead time need, and quotes the power there. A regulated gate swing at fast is the next attempt.
     - The scan takes each driver's own gap and edge loss at every corner into the model, with the 0.7 ohm wiring budget, and quotes its power at the width that its edges allow (doc/sizing.md, the map). The regulated swing is built as swing_regulator and recorded as the third attempt (doc/sizing.md, Clock power and Swing regulator).
   * - R12. Ideal bench taps hide the tap wires' unequal loads. Tap wires of 35 to 240 um load a real tap buffer with 6 to 42 fF, and about 25 ps of extra spacing gives 12.8 % duty at 200 MHz.
     - serious
     - Every tap wire has the same length and load, the switches stand in a folded order, the tap budget is set at the filter's pins under that load, and each bench tap drives its pin through the tap buffer cell from vdd.
     - The sizing study feeds every tap through the tap buffer cell from vdd into a wire of one length, and params/clock_budget.tcl gives the tap edges at the pins under that load. switch_row stands its switches in the order 0, 7, 1, 6, 2, 5, 3, 4 and gives every tap the same drawn length, riser, track and drops together. tests/switch_row_test.tcl checks the order and the equal lengths, and doc/wiring.md gives each tap wire's extracted capacitance. benches/bench_taps.sp drives each tap pin through the tap buffer cell from vdd, and the filter bench runs on the extracted filter with it at every corner in ``signoff run`` in CI.
   * - R13. The dead-time floor was set for 200 MHz alone. At 100 MHz, 13 ps from the loop and 12.5 ps of cell error give a pulse of 12.65 %, which fails duty and lock_from_reset.
     - serious
     - The floor covers the wrap spacing at both LOs. Tap 0 comes from a delay cell through the same buffer as the others, the line has a dummy cell at each end, the detector's load is repeated on every tap, and the pump's currents are matched.
     - The study's floor adds the loop's static phase error on the wrap spacing, the delay line's cell error, which doubles at 100 MHz, and the tap buffers' spacing excess over mismatch, and the second simulation puts the excess on the wrap spacing (doc/sizing.md, Dead time). The delay line's dummy cells, the repeated detector load and the matched pump are not built yet.
   * - R14. Clock path benches on the whole extracted front end break the CI budget. The eight lock runs alone would take 2 to 4 core-hours.
     - serious
     - switch_row is its own cell inside the filter, the clock, lock and jitter benches run on the clock generator driving it, lock runs are budgeted in periods, and the probed nets are labelled in the top cell.
     - switch_row is its own cell, signed off inside its own ring, and its core is placed in npath_filter. Both label the switch gates gate[0..7] in their top cell for probes. The benches that run on switch_row are not built yet, and the README gives the time of one extracted run of each.
   * - R15. A low rail starves the pulse gate's high-threshold pfets at fast. With the whole phase driver on a 1.2 V rail at fast and 200 MHz, the duty is 6.6 % with a 295 ps gap.
     - serious
     - The pulse gate and the driver's first stage stay on vdd_drv at full swing, and only the last stage of switch_driver runs on the regulated rail, with its own supply port.
     - switch_driver draws each stage in its own n-well, the last stage's on its port rail, and netlist/phase_driver.spice and netlist/switch_row.spice put the kit cells and the first stage on vdd_drv. tests/test_switch_driver_draw.sh checks the stages' supplies and wells, and signoff's lvs matches switch_driver, switch_row and npath_filter with them. sizing/decks/split.sp runs the same split supply, and the fourth attempt (``make attempt``, doc/sizing.md, Fourth attempt) scans on it. At its nearest point, W = 280 um on a 1.65 V rail at fast, the gate peaks at 1.69 V and the duty at half supply is 11.16 % at 200 MHz. The clock bench on the extracted switch row measures it (README, Benches).
   * - R16. Ron times W came from the wrong model bin. The drawn 5 um fingers give 1005 ohm um at a 1.2 V gate at fast, where a single wide device gives 753.
     - serious
     - Every Ron figure comes from 5 um fingers.
     - sizing/decks/ron.sp draws its width as 5 um fingers. In ``make attempt`` it gives 683.8 ohm um at fast on a 1.45 V gate, 622.0 at 1.55 V and 486.7 at 1.95 V, and 1129 at slow_lowrc (doc/sizing.md, Fourth attempt).
   * - R17. Sharp drivers at the real rail still miss the power row. A 220 um switch on a 1.40 V rail drew 2.42 mW with a 6/40 driver, and a 3/14 driver fits at 1.86 mW with edges too slow for that width.
     - serious
     - The fourth attempt shows a driver with its real power at the real rail of fast before anything is laid out. Where none fits, the study writes the analysis of the floor, and clock_power becomes an out-of-reach row.
     - The fourth attempt (``make attempt``) simulates every candidate's driver at the real rail of each corner, with fast at six levels, before anything is laid out. No point meets every wall, and doc/sizing.md (The floor of clock power) gives the analysis of the floor. The point of least clock power that meets every other wall in the model, W = 280 um with a 4/14 driver, draws 2.872 mW at fast.
   * - R18. The study measures the gap and the duty at half the rail, the specification at half supply, 0.975 V at fast. A 220 um switch with a 3/14 driver on a 1.545 V rail has 11.40 % duty at half the rail and 10.52 % at 0.975 V.
     - serious
     - The study, the clock bench and the sizing report measure the gap and the duty at half supply, and the rail at fast stays well above 0.975 V.
     - sizing/decks/split.sp, sizing/decks/filter.sp and sizing/decks/row.sp take the gap and the duty at half supply, and so does the clock bench (benches/clock.sp). tests/attempt_test.tcl checks the duty wall just under 11 % and just over 12.5 %.
   * - R19. The bandwidth at slow falls under 20 MHz with a narrower switch. With 13 units a path, 1/(pi N R C) gives 19.19 to 19.68 MHz at slow for W = 200 to 240 um.
     - serious
     - A narrower switch takes 12 units a path, about 21.1 MHz, and its attenuation is taken with that capacitance.
     - The fourth attempt scans 12 and 13 units a path. Its nearest point takes 12, and the schematic filter there gives 22.36 MHz at slow and 200 MHz (``make attempt``, doc/sizing.md, Fourth attempt).
   * - R20. From a supply ramp at 1.6 V, or 1.8 V at -40 C, the start-up held the bias off.
     - serious
     - XS3 pulls pb to vss until the bias runs.
     - checks/regulator_startup.tcl and signoff's row regulator_startup.
   * - R21. Every bench ended at fast while the regulator's rail recovered from the clocks' start, and the documents blamed the 2/14 driver.
     - moderate
     - The fast figures are marked as the start's.
     - README, Benches, Results, and signoff/pending.
