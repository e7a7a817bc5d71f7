* Long form of the benches

* The datasheet's form, run with signoff run signoff/festoon.toml -D form=long.
* The band's tones stand 10 MHz apart, so the window at 200 MHz is 100 ns. At
* 100 MHz the two runs carry one tone each, on the LO's harmonics.
.param steps_per_period = 100
.param settle_periods = {flo < 150e6 ? 6 : 8}
.param window_periods = {flo < 150e6 ? 4 : 20}
.param band_grid = 10e6
.param point_budget = {flo < 150e6 ? 3000 : 8000}
.param far_alone = 1
.param centre_settle_periods = 6
.param centre_point_budget = 1600
.param centre_window_periods = 2
.param clock_settle_periods = 2
.param clock_window_periods = 2
.param clock_point_budget = 1500
