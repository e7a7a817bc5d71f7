Swing regulator

* Two copies of netlist/swing_regulator.spice from vdd_drv, each loaded by
* load_ohm, which stands for the mean current of the eight phase drivers.
* The first is closed and gives the rail and the quiescent current at its
* operating point, then the power-up from a supply ramp of ramp seconds,
* which it writes to power_up.txt over stop seconds. The second has its loop
* broken at sense, where an AC source drives the replica's gates and the
* DC level comes through a large inductor from the rail, and it writes the
* loop gain to loop.txt. Pass load_ohm, ramp and stop.
.include @ROOT@/netlist/swing_regulator.spice
.csparam load_ohm=load_ohm
.csparam ramp=ramp
.csparam stop=stop

* closed loop
Vdrive vdd_drv 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Xclosed vdd_drv rail rail 0 swing_regulator
Rload rail 0 {load_ohm}

* loop broken at sense
Vbroken vdd_broken 0 {vdd}
Xbroken vdd_broken rail_broken sense 0 swing_regulator
Rload_broken rail_broken 0 {load_ohm}
Lbreak rail_broken sense 1e3
Cinject inject sense 1e3
Vinject inject 0 dc 0 ac 1

.control
* operating point
op
let rail_v = v(rail)
let load_ma = rail_v / load_ohm * 1e3
let quiescent_ma = -i(vdrive) * 1e3 - load_ma
let pass_gate_v = v(xclosed.ng)
print rail_v
print quiescent_ma
print pass_gate_v

* small-signal values for the hand calculation of the phase margin
let gm = @m.xclosed.xpass.msky130_fd_pr__pfet_01v8[gm]
let gds_pass = @m.xclosed.xpass.msky130_fd_pr__pfet_01v8[gds]
let cgs = abs(@m.xclosed.xpass.msky130_fd_pr__pfet_01v8[cgs])
let cgd = abs(@m.xclosed.xpass.msky130_fd_pr__pfet_01v8[cgd])
let c_miller = @c.xclosed.xcc.c1[capacitance]
let c_rail = @m.xclosed.xcr.msky130_fd_pr__nfet_01v8[cgg]
let g_node = @m.xclosed.xpo.msky130_fd_pr__pfet_01v8[gds] + @m.xclosed.xno.msky130_fd_pr__nfet_01v8[gds]
let c_node = abs(@m.xclosed.xpo.msky130_fd_pr__pfet_01v8[cdd]) + abs(@m.xclosed.xno.msky130_fd_pr__nfet_01v8[cdd])
print gm
print gds_pass
print cgs
print cgd
print c_miller
print c_rail
print g_node
print c_node

* loop gain
* Write the gain -v(rail)/v(sense), whose phase is 0 at low frequency
* where the loop is negative feedback.
ac dec 40 1e3 1e10
let loop = -v(rail_broken) / v(sense)
let gain_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
wrdata loop.txt gain_db phase_deg

* power-up
tran 1n $&stop 0 2n
wrdata power_up.txt v(rail)
.endc
.end
