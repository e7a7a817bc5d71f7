Centre bench

* The filter's gain at f_LO under mismatch, from one tone of a 50 ohm source
* into the filter with a 50 ohm load, its taps from the bench taps. The banks
* start where the filter bench starts them. The form's file sets the lengths
* (benches/form_short.sp or form_long.sp, from the [vars] entry form).
* benches/filter_post.tcl reads the run and prints gain_db.

* tap budget
.include $ROOT/benches/bench_taps.sp

* settings
.param amplitude = 0.05
.csparam flo_hz = {flo}
.csparam supply = {vdd}
.csparam tone_amplitude = {amplitude}
.csparam settle = {centre_settle_periods}
.csparam window = {centre_window_periods}
.csparam steps = {steps_per_period}
.csparam budget = {centre_point_budget}

* supplies
Vsupply vdd 0 {vdd}
Vdrive vdd_drv 0 {vdd}

* bench taps
Xtaps tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vdd 0 bench_taps

* source, filter and load
Bsource src 0 v = {amplitude} * sin(2 * pi * {flo} * time)
Rsource src rf_in 50
Xdut rf_in rf_out tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 vdd_drv 0 npath_filter
Rload rf_out 0 50

* start
.include $ROOT/benches/bank_start.sp

.control
set wr_singlescale
set wr_vecnames

* timing
let period = 1 / flo_hz
let step = period / steps
let start = settle * period
let stop = (settle + window) * period

* plan
echo "flo $&flo_hz" > filter_plan.txt
echo "vdd $&supply" >> filter_plan.txt
echo "amplitude $&tone_amplitude" >> filter_plan.txt
echo "tones_together 0" >> filter_plan.txt
echo "point_budget $&budget" >> filter_plan.txt
echo "window $&start $&stop" >> filter_plan.txt

* run
save v(src) v(rf_in) v(rf_out) i(bsource) i(vdrive)
tran $&step $&stop 0 $&step
let points = length(time)
echo "points_together $&points" >> filter_plan.txt
linearize v(src) v(rf_in) v(rf_out) i(bsource) i(vdrive)
wrdata filter_together.txt v(src) v(rf_in) v(rf_out) i(bsource) i(vdrive)
.endc
.end
