* Short form of the benches

* CI runs this form. Each run is budgeted by count, in periods of f_LO and
* time points a period.
.param steps_per_period = 100
.param settle_periods = {flo < 150e6 ? 3 : 5}
.param window_periods = {flo < 150e6 ? 1 : 2}
.param band_grid = 0
.param point_budget = {flo < 150e6 ? 1500 : 2000}
.param far_alone = 0
.param centre_settle_periods = 2
.param centre_point_budget = 600
.param centre_window_periods = 1
.param clock_settle_periods = 1
.param clock_window_periods = 1
.param clock_point_budget = 800
