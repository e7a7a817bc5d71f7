* Bench taps

* Written by benches/bench_taps.tcl from params/clock_budget.tcl; run it again
* rather than edit. Each tap is an ideal square wave at flo, half a period high,
* through the tap buffer fed from vdd. Its 10 to 90 % edge is the budget's slowest
* at tt and at both slow corners (vdd 1.6 V), and its fastest at fast (vdd 1.95 V).
* Every odd tap comes early by the budget's spacing excess, so that even pulses
* are short by that much and odd pulses long.
.subckt bench_taps tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vdd vss

* edges and spacing
.param edge = {vdd < 1.7 ? 256.0p : (vdd > 1.9 ? 91.2p : 184.8p)}
.param ramp = {edge / 0.8}
.param excess = {flo < 150e6 ? 17.65p : 14.53p}
.param period = {1 / flo}

* ideal square waves
Vsquare0 square0 vss pulse(0 {vdd} {1 * period / 8} {ramp} {ramp} {period / 2 - ramp} {period})
Vsquare1 square1 vss pulse(0 {vdd} {2 * period / 8 - excess} {ramp} {ramp} {period / 2 - ramp} {period})
Vsquare2 square2 vss pulse(0 {vdd} {3 * period / 8} {ramp} {ramp} {period / 2 - ramp} {period})
Vsquare3 square3 vss pulse(0 {vdd} {4 * period / 8 - excess} {ramp} {ramp} {period / 2 - ramp} {period})
Vsquare4 square4 vss pulse(0 {vdd} {5 * period / 8} {ramp} {ramp} {period / 2 - ramp} {period})
Vsquare5 square5 vss pulse(0 {vdd} {6 * period / 8 - excess} {ramp} {ramp} {period / 2 - ramp} {period})
Vsquare6 square6 vss pulse(0 {vdd} {7 * period / 8} {ramp} {ramp} {period / 2 - ramp} {period})
Vsquare7 square7 vss pulse(0 {vdd} {8 * period / 8 - excess} {ramp} {ramp} {period / 2 - ramp} {period})

* tap buffers
Xbuffer0 square0 vss vss vdd vdd tap0 sky130_fd_sc_hd__clkbuf_8
Xbuffer1 square1 vss vss vdd vdd tap1 sky130_fd_sc_hd__clkbuf_8
Xbuffer2 square2 vss vss vdd vdd tap2 sky130_fd_sc_hd__clkbuf_8
Xbuffer3 square3 vss vss vdd vdd tap3 sky130_fd_sc_hd__clkbuf_8
Xbuffer4 square4 vss vss vdd vdd tap4 sky130_fd_sc_hd__clkbuf_8
Xbuffer5 square5 vss vss vdd vdd tap5 sky130_fd_sc_hd__clkbuf_8
Xbuffer6 square6 vss vss vdd vdd tap6 sky130_fd_sc_hd__clkbuf_8
Xbuffer7 square7 vss vss vdd vdd tap7 sky130_fd_sc_hd__clkbuf_8
.ends bench_taps
