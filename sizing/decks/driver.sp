Switch driver

* Two neighbouring phase paths from ideal DLL taps, each a pulse gate, a
* pre-driver, the phase wire and the last stage beside its switch.
* Pass period, tap_edge, wire_ff, width, thevenin (the resistance that the
* switch works against, in ohm), last_count and pre_count (the clkinv_16
* cells of the last stage and of the pre-driver's end) on every run. The deck sets no default, because a .param here would override the
* runner's value.
.include @SC_HD@
.csparam period=period
.csparam supply=vdd
.csparam thevenin=thevenin

* supply
Vdrive vdd_drv 0 {vdd}

* taps
Vtap0 tap0 0 pulse(0 {vdd} 0 {tap_edge} {tap_edge} {period/2-tap_edge} {period})
Vtap1 tap1 0 pulse(0 {vdd} {period/8} {tap_edge} {tap_edge} {period/2-tap_edge} {period})
Vtap2 tap2 0 pulse(0 {vdd} {period/4} {tap_edge} {tap_edge} {period/2-tap_edge} {period})

* phase path
* Buffer the late tap through clkbuf_8 so that it reaches the NOR about when
* the inverted early tap does. This keeps the gap small and positive from
* fast to slow.
* Let the runner write each parallel cell out, because ngspice ignores m= on
* a cell instance and its .if makes it evaluate kit models it never uses.
.subckt phase_path early late gate vdd_drv
Xearly early 0 0 vdd_drv vdd_drv early_inverted sky130_fd_sc_hd__clkinv_2
Xlate late 0 0 vdd_drv vdd_drv late_buffered sky130_fd_sc_hd__clkbuf_8
Xgate early_inverted late_buffered 0 0 vdd_drv vdd_drv pulse sky130_fd_sc_hd__nor2_4

Xpredriver1 pulse 0 0 vdd_drv vdd_drv predriver1 sky130_fd_sc_hd__inv_2
Xpredriver2 predriver1 0 0 vdd_drv vdd_drv predriver2 sky130_fd_sc_hd__inv_8
.repeat pre_count
Xpredriver_last# predriver2 0 0 vdd_drv vdd_drv wire sky130_fd_sc_hd__clkinv_16
.endrepeat

Cwire wire 0 {wire_ff*1e-15}

.repeat last_count
Xlast# wire 0 0 vdd_drv vdd_drv gate sky130_fd_sc_hd__clkinv_16
.endrepeat
.ends

* paths k and k+1
Xpath0 tap0 tap1 gate0 vdd_drv phase_path
Xpath1 tap1 tap2 gate1 vdd_drv phase_path

* switches
Xswitch0 drain0 gate0 0 0 sky130_fd_pr__nfet_01v8 W={width} L=0.15
Xswitch1 drain1 gate1 0 0 sky130_fd_pr__nfet_01v8 W={width} L=0.15
Vdrain0 drain0 0 0.01
Vdrain1 drain1 0 0.01

* reference switch
* Copy path k on its own supply onto a switch with no drain bias. Its drain
* current is the gate coupling alone, which the conduction figure subtracts.
Vreference_supply vdd_reference 0 {vdd}
Xreference_path tap0 tap1 gate_reference vdd_reference phase_path
Xreference reference gate_reference 0 0 sky130_fd_pr__nfet_01v8 W={width} L=0.15
Vreference reference 0 0

.control
* Run two periods and measure the second. The taps start in their periodic
* state, so the first period settles the internal nodes.
let t_stop = 2 * period
tran 5p $&t_stop 0 5p

* edges
let t0 = period
let low = 0.1 * supply
let high = 0.9 * supply
let half = 0.5 * supply
meas tran rise_s trig v(gate0) val=$&low rise=1 td=$&t0 targ v(gate0) val=$&high rise=1 td=$&t0
meas tran fall_s trig v(gate0) val=$&high fall=1 td=$&t0 targ v(gate0) val=$&low fall=1 td=$&t0
meas tran up_s when v(gate0)=$&half rise=1 td=$&t0
meas tran down_s when v(gate0)=$&half fall=1 td=$&t0
meas tran next_s when v(gate1)=$&half rise=1 td=$&t0

* conduction of switch k
* Weigh each moment by how far the switch pulls rf_out from the open
* voltage towards its on-state floor, with the switch against the Thevenin
* resistance thevenin. A whole pulse at full conduction counts its length.
let channel = i(vreference) - i(vdrain0)
let t_middle = (up_s + down_s) / 2
let t_from = up_s - period / 8
let t_to = down_s + period / 8
meas tran current_middle find channel at=$&t_middle
let open_on = 0.01 / (0.01 + current_middle * thevenin)
let pull = (1 - 0.01 / (0.01 + abs(channel) * thevenin)) / (1 - open_on)
meas tran on_time_s integ pull from=$&t_from to=$&t_to

* supply over the second period
meas tran current_mean avg i(vdrive) from=$&t0 to=$&t_stop

* figures
let rise_ps = rise_s * 1e12
let fall_ps = fall_s * 1e12
let width_ps = (down_s - up_s) * 1e12
let gap_ps = (next_s - down_s) * 1e12
let on_time_ps = on_time_s * 1e12
let power_mw = -current_mean * supply * 4 * 1e3
print rise_ps
print fall_ps
print width_ps
print gap_ps
print on_time_ps
print power_mw
.endc
.end
