* Long form of the benches, settled

* The long form with 60 periods of settling and a larger budget, for a
* stand-in tank that starts from rest.
.param steps_per_period = 100
.param settle_periods = 60
.param window_periods = {flo < 150e6 ? 4 : 20}
.param band_grid = 10e6
.param point_budget = 20000
.param far_alone = 1
.param centre_settle_periods = 6
.param centre_point_budget = 1200
.param centre_window_periods = 2
.param clock_settle_periods = 2
.param clock_window_periods = 2
.param clock_point_budget = 1500
