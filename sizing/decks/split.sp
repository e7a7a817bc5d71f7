Phase driver on a split supply

* Two neighbouring phases of the filter's switch row, as in phase.sp, with
* the supply split as the fourth attempt draws it. The pulse gate and the
* switch driver's first stage run from vdd_drv at full swing, and only the
* last stage runs from rail, the regulated level. Ideal taps with edges of
* tap_edge drive the tap buffer cell from vdd through a tap wire of
* tap_wire_ff. Pass every parameter on every run, because a .param here
* would override the runner's value: period, tap_edge, tap_wire_ff,
* gate_wire_ff, width (the switch, um), thevenin (ohm), first_fingers,
* last_fingers, nfet_finger_um, first_pfet_um, last_pfet_um, diffusion_um,
* rail, quiescent_ma (the regulator's own current) and the cells
* tap_buffer, inverter and nor. The gap and the duty are taken at half
* supply, half of vdd_drv, and the edges from 10 to 90 % of rail.
.include @SC_HD@
.csparam period=period
.csparam supply=vdd
.csparam rail=rail
.csparam quiescent_ma=quiescent_ma
.csparam thevenin=thevenin

* supplies
* Give tap 1 and phase 0 their own sources, so that the tap power, phase
* 0's full-swing power and its last stage's power can be read apart.
Vsupply vdd 0 {vdd}
Vtap_supply vdd_tap 0 {vdd}
Vdrive0 drive0 0 {vdd}
Vswing swing 0 {rail}
Vswing0 swing0 0 {rail}

* taps
Vsource0 source0 0 pulse(0 {vdd} 0 {tap_edge} {tap_edge} {period/2-tap_edge} {period})
Vsource1 source1 0 pulse(0 {vdd} {period/8} {tap_edge} {tap_edge} {period/2-tap_edge} {period})
Vsource2 source2 0 pulse(0 {vdd} {period/4} {tap_edge} {tap_edge} {period/2-tap_edge} {period})
Xbuffer0 source0 0 0 vdd vdd tap0 @tap_buffer@
Xbuffer1 source1 0 0 vdd_tap vdd_tap tap1 @tap_buffer@
Xbuffer2 source2 0 0 vdd vdd tap2 @tap_buffer@
Ctap0 tap0 0 {tap_wire_ff*1e-15}
Ctap1 tap1 0 {tap_wire_ff*1e-15}
Ctap2 tap2 0 {tap_wire_ff*1e-15}

* switch driver
.subckt driver in out supply rail vss
XP1 mid in supply supply sky130_fd_pr__pfet_01v8 W={first_pfet_um} L=0.15 m={first_fingers}
+ ad={first_pfet_um*diffusion_um} as={first_pfet_um*diffusion_um} pd={first_pfet_um+2*diffusion_um} ps={first_pfet_um+2*diffusion_um}
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 W={nfet_finger_um} L=0.15 m={first_fingers}
+ ad={nfet_finger_um*diffusion_um} as={nfet_finger_um*diffusion_um} pd={nfet_finger_um+2*diffusion_um} ps={nfet_finger_um+2*diffusion_um}
XP2 out mid rail rail sky130_fd_pr__pfet_01v8 W={last_pfet_um} L=0.15 m={last_fingers}
+ ad={last_pfet_um*diffusion_um} as={last_pfet_um*diffusion_um} pd={last_pfet_um+2*diffusion_um} ps={last_pfet_um+2*diffusion_um}
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 W={nfet_finger_um} L=0.15 m={last_fingers}
+ ad={nfet_finger_um*diffusion_um} as={nfet_finger_um*diffusion_um} pd={nfet_finger_um+2*diffusion_um} ps={nfet_finger_um+2*diffusion_um}
.ends driver

* phase driver
* Feed the inverted early tap to the NOR's inner pfet, input B, whose rise
* is the faster of the two.
.subckt phase early late gate supply rail
Xinverter early 0 0 supply supply early_inverted @inverter@
Xnor late early_inverted 0 0 supply supply pulse @nor@
Xdriver pulse out supply rail 0 driver
Rwire out gate 1
Cwire gate 0 {gate_wire_ff*1e-15}
.ends phase

* phases 0 and 1
Xphase0 tap0 tap1 gate0 drive0 swing0 phase
Xphase1 tap1 tap2 gate1 vdd swing phase

* loads that the row puts on taps 0 and 2
Xload0 tap0 0 0 0 vdd vdd load0 @nor@
Xload2 tap2 0 0 vdd vdd load2 @inverter@

* switches
Xswitch0 drain0 gate0 0 0 sky130_fd_pr__nfet_01v8 W={width} L=0.15
Xswitch1 drain1 gate1 0 0 sky130_fd_pr__nfet_01v8 W={width} L=0.15
Vdrain0 drain0 0 0.01
Vdrain1 drain1 0 0.01

* reference switch
* Copy phase 0 with its own taps and supplies onto a switch with no drain
* bias. Its drain current is the gate coupling alone, which the conduction
* figure subtracts.
Vreference_drive drive_reference 0 {vdd}
Vreference_swing swing_reference 0 {rail}
Xreference_buffer0 source0 0 0 vdd vdd reference_tap0 @tap_buffer@
Xreference_buffer1 source1 0 0 vdd vdd reference_tap1 @tap_buffer@
Creference_tap0 reference_tap0 0 {tap_wire_ff*1e-15}
Creference_tap1 reference_tap1 0 {tap_wire_ff*1e-15}
Xreference_load0 reference_tap0 0 0 0 vdd vdd reference_load0 @nor@
Xreference_load1 reference_tap1 0 0 vdd vdd reference_load1 @inverter@
Xreference_phase reference_tap0 reference_tap1 gate_reference drive_reference swing_reference phase
Xreference reference gate_reference 0 0 sky130_fd_pr__nfet_01v8 W={width} L=0.15
Vreference reference 0 0

* switch held on
Vfull_gate full_gate 0 {rail}
Xfull full full_gate 0 0 sky130_fd_pr__nfet_01v8 W={width} L=0.15
Vfull full 0 0.01

.control
* Run three periods and measure the last two, as phase.sp does
let t_stop = 3 * period
tran 2p $&t_stop 0 10p
let t0 = period

* edges at the gate
let low = 0.1 * rail
let high = 0.9 * rail
let half = 0.5 * supply
let threshold = 0.4
meas tran rise_s trig v(gate0) val=$&low rise=1 td=$&t0 targ v(gate0) val=$&high rise=1 td=$&t0
meas tran fall_s trig v(gate0) val=$&high fall=1 td=$&t0 targ v(gate0) val=$&low fall=1 td=$&t0
meas tran up_s when v(gate0)=$&half rise=1 td=$&t0
meas tran down_s when v(gate0)=$&half fall=1 td=$&t0
meas tran next_s when v(gate1)=$&half rise=1 td=$&t0
meas tran down_threshold_s when v(gate0)=$&threshold fall=1 td=$&t0
meas tran next_threshold_s when v(gate1)=$&threshold rise=1 td=$&t0
meas tran peak max v(gate0) from=$&t0 to=$&t_stop

* delays of the switch driver
let tap_half = 0.5 * supply
meas tran pulse_up_s when v(xphase0.pulse)=$&tap_half rise=1 td=$&t0
meas tran pulse_down_s when v(xphase0.pulse)=$&tap_half fall=1 td=$&t0

* spacing of taps 0 and 1 against an eighth of the period
meas tran tap0_up_s when v(tap0)=$&tap_half rise=1 td=$&t0
meas tran tap1_up_s when v(tap1)=$&tap_half rise=1 td=$&t0

* edges at the tap pin
let tap_low = 0.1 * supply
let tap_high = 0.9 * supply
meas tran tap_rise_s trig v(tap1) val=$&tap_low rise=1 td=$&t0 targ v(tap1) val=$&tap_high rise=1 td=$&t0
meas tran tap_fall_s trig v(tap1) val=$&tap_high fall=1 td=$&t0 targ v(tap1) val=$&tap_low fall=1 td=$&t0

* conduction of switch 0, weighed as in phase.sp
let channel = i(vreference) - i(vdrain0)
let t_middle = (up_s + down_s) / 2
let t_from = up_s - period / 8
let t_to = down_s + period / 8
meas tran current_full find i(vfull) at=$&t_middle
let open_on = 0.01 / (0.01 - current_full * thevenin)
let pull = (1 - 0.01 / (0.01 + abs(channel) * thevenin)) / (1 - open_on)
meas tran on_time_s integ pull from=$&t_from to=$&t_to

* supplies over the last two periods
meas tran drive_mean avg i(vdrive0) from=$&t0 to=$&t_stop
meas tran swing_mean avg i(vswing0) from=$&t0 to=$&t_stop
meas tran tap_mean avg i(vtap_supply) from=$&t0 to=$&t_stop

* figures
* The regulator draws the last stages' current from vdd_drv, so count it,
* and the regulator's own current, at vdd.
let rise_ps = rise_s * 1e12
let fall_ps = fall_s * 1e12
let width_ps = (down_s - up_s) * 1e12
let duty_pct = (down_s - up_s) / period * 100
let gap_ps = (next_s - down_s) * 1e12
let gap_threshold_ps = (next_threshold_s - down_threshold_s) * 1e12
let driver_rise_ps = (up_s - pulse_up_s) * 1e12
let driver_fall_ps = (down_s - pulse_down_s) * 1e12
let spacing_ps = (tap1_up_s - tap0_up_s - period / 8) * 1e12
let tap_rise_ps = tap_rise_s * 1e12
let tap_fall_ps = tap_fall_s * 1e12
let on_time_ps = on_time_s * 1e12
let peak_v = peak
let power_mw = (-(drive_mean + swing_mean) * 8 + quiescent_ma * 1e-3) * supply * 1e3
let full_swing_mw = -drive_mean * supply * 8 * 1e3
let tap_power_mw = -tap_mean * supply * 8 * 1e3
print rise_ps
print fall_ps
print width_ps
print duty_pct
print gap_ps
print gap_threshold_ps
print driver_rise_ps
print driver_fall_ps
print spacing_ps
print tap_rise_ps
print tap_fall_ps
print on_time_ps
print peak_v
print power_mw
print full_swing_mw
print tap_power_mw
.endc
.end
