Filter bench

* The filter's figures around f_LO, from a 50 ohm source into the filter with
* a 50 ohm load, its taps from the bench taps. Tones of one amplitude sit at
* f_LO, at f_LO + 100 MHz and, at 200 MHz where the form asks for the band, at
* +1, -2, +3 and -4 steps of its grid. No tone and no image of one lands on another at
* 200 MHz. At 100 MHz f_LO + 100 MHz folds onto f_LO, so that tone runs alone
* in a second run, where the form asks for it. The form's file sets the
* lengths and the tones (benches/form_short.sp or form_long.sp, from the
* [vars] entry form). benches/filter_post.tcl reads the runs and prints.

* tap budget
.include $ROOT/benches/bench_taps.sp

* settings
.param amplitude = 0.05
.param far = {flo + 100e6}
.param band1 = {flo + band_grid}
.param band2 = {flo - 2 * band_grid}
.param band3 = {flo + 3 * band_grid}
.param band4 = {flo - 4 * band_grid}
.param band_on = {flo < 150e6 ? 0 : (band_grid > 0 ? 1 : 0)}
.csparam flo_hz = {flo}
.csparam supply = {vdd}
.csparam tone_amplitude = {amplitude}
.csparam grid_hz = {band_grid}
.csparam settle = {settle_periods}
.csparam window = {window_periods}
.csparam steps = {steps_per_period}
.csparam far_run = {far_alone}
.csparam budget = {point_budget}

* supplies
Vsupply vdd 0 {vdd}
Vdrive vdd_drv 0 {vdd}

* bench taps
Xtaps tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vdd 0 bench_taps

* source of tones
* Sum the tones in one behavioural source, because independent sources in
* series multiply ngspice's iterations a time point by three on this netlist.
* The DC levels on centre_on and far_on switch the tones between runs. Give
* each frequency a parameter of its own, because ngspice writes a sum in braces
* into a behavioural expression without its parentheses.
Vcentre_on centre_on 0 1
Vfar_on far_on 0 {flo < 150e6 ? 0 : 1}
Bsource src 0 v = {amplitude} * (v(centre_on) * sin(2 * pi * {flo} * time) + v(far_on) * sin(2 * pi * {far} * time)
+ + {band_on} * (sin(2 * pi * {band1} * time) + sin(2 * pi * {band2} * time)
+ + sin(2 * pi * {band3} * time) + sin(2 * pi * {band4} * time)))
Rsource src rf_in 50

* filter and load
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
echo "point_budget $&budget" >> filter_plan.txt
echo "window $&start $&stop" >> filter_plan.txt

* run the tones together
save v(src) v(rf_in) v(rf_out) i(bsource) i(vdrive)
tran $&step $&stop 0 $&step
let points = length(time)
echo "points_together $&points" >> filter_plan.txt
linearize v(src) v(rf_in) v(rf_out) i(bsource) i(vdrive)
wrdata filter_together.txt v(src) v(rf_in) v(rf_out) i(bsource) i(vdrive)
if flo_hz < 150e6
  echo "tones_together 0" >> filter_plan.txt
else
  if grid_hz > 0
    let band1 = grid_hz
    let band2 = -2 * grid_hz
    let band3 = 3 * grid_hz
    let band4 = -4 * grid_hz
    echo "tones_together 0 100e6 $&band1 $&band2 $&band3 $&band4" >> filter_plan.txt
  else
    echo "tones_together 0 100e6" >> filter_plan.txt
  end
end

* run f_LO + 100 MHz alone at 100 MHz
if flo_hz < 150e6
  if far_run > 0
    alter vcentre_on dc = 0
    alter vfar_on dc = 1
    tran $&step $&stop 0 $&step
    let points = length(time)
    echo "points_alone $&points" >> filter_plan.txt
    linearize v(src) v(rf_in) v(rf_out) i(bsource) i(vdrive)
    wrdata filter_alone.txt v(src) v(rf_in) v(rf_out) i(bsource) i(vdrive)
    echo "tones_alone 100e6" >> filter_plan.txt
  end
end
.endc
.end
