Clock bench

* The switch row's phase drivers, fed from the bench taps and measured at the
* switch gates. The drains share a line on 30 ohm, the source and load as r_in
* sees them from rf_out, and each source carries its bank of 13 MiM units at
* tt. The form's file sets the lengths (benches/form_short.sp or form_long.sp,
* from the [vars] entry form). benches/clock_post.tcl reads the run and prints
* power_mw from vdd_drv, and gap_ps, gap_threshold_ps and duty_pct at the gates.

* tap budget
.include $ROOT/benches/bench_taps.sp

* settings
.csparam flo_hz = {flo}
.csparam supply = {vdd}
.csparam settle = {clock_settle_periods}
.csparam window = {clock_window_periods}
.csparam steps = {steps_per_period}
.csparam budget = {clock_point_budget}

* supplies
Vsupply vdd 0 {vdd}
Vdrive vdd_drv 0 {vdd}

* bench taps
Xtaps tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vdd 0 bench_taps

* switch row on its line and banks
Xdut tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate7
+ line line line line line line line line bank0 bank1 bank2 bank3 bank4 bank5 bank6 bank7 vdd_drv 0 switch_row
Rline line 0 30
Cbank0 bank0 0 47.6p
Cbank1 bank1 0 47.6p
Cbank2 bank2 0 47.6p
Cbank3 bank3 0 47.6p
Cbank4 bank4 0 47.6p
Cbank5 bank5 0 47.6p
Cbank6 bank6 0 47.6p
Cbank7 bank7 0 47.6p

* start
* Start the banks at 0 V, where they rest with no signal, because every switch
* is open until the first tap edge.
.ic v(bank0) = 0 v(bank1) = 0 v(bank2) = 0 v(bank3) = 0
.ic v(bank4) = 0 v(bank5) = 0 v(bank6) = 0 v(bank7) = 0

.control
set wr_singlescale
set wr_vecnames

* timing
let period = 1 / flo_hz
let step = period / steps
let start = settle * period
let stop = (settle + window) * period

* plan
echo "flo $&flo_hz" > clock_plan.txt
echo "vdd $&supply" >> clock_plan.txt
echo "window $&start $&stop" >> clock_plan.txt
echo "point_budget $&budget" >> clock_plan.txt

* run
* Write the solver's own time points from the start, which crowd at the edges,
* because resampling at the largest step would move the crossings by
* picoseconds. The post script cuts the window out.
save v(gate0) v(gate1) v(gate2) v(gate3) v(gate4) v(gate5) v(gate6) v(gate7) i(vdrive)
tran $&step $&stop 0 $&step
let points = length(time)
echo "points $&points" >> clock_plan.txt
wrdata clock.txt v(gate0) v(gate1) v(gate2) v(gate3) v(gate4) v(gate5) v(gate6) v(gate7) i(vdrive)
.endc
.end
