Switch row

* The eight phase drivers of the switch row, each driving its switch's
* gate, with no filter. The pulse gates and the drivers' first stages run
* from vdd_drv and the last stages from the regulated rail. Ideal taps with edges of
* tap_edge drive the tap buffer cell from vdd, which drives a tap wire of
* tap_wire_ff, and tap 0 comes spacing_ps late. With regulated at 1 the
* swing regulator feeds the rail from vdd_drv, and with regulated at 0 an
* ideal source holds the rail at rail_v, so that the two runs give the
* ripple's share of the gap. A current of load_ma, the phase drivers' mean,
* loads the rail at the operating point and stops at the first step, so that
* the regulator starts near its loaded state. The run writes the rail and
* the gates to row.txt over the last two periods.
.include @SC_HD@
.include @ROOT@/netlist/nfet_switch.spice
.include @ROOT@/netlist/swing_regulator.spice
.include @ROOT@/build/sizing/switch_driver.spice
.include @ROOT@/build/sizing/phase_driver.spice
.csparam flo=flo
.csparam supply=vdd
.csparam periods=periods

.param period={1/flo}

* Supplies
Vsupply vdd 0 {vdd}
Vdrive vdd_drv 0 {vdd}
Xregulator vdd_drv regulated regulated 0 swing_regulator
Rregulated regulated rail {regulated > 0.5 ? 1e-3 : 1e9}
Videal ideal 0 {rail_v}
Rideal ideal rail {regulated > 0.5 ? 1e9 : 1e-3}
Istart rail 0 pwl(0 {load_ma * 1e-3} 1p 0)

* Taps
* Delay each tap by a further femtosecond, because ngspice stops with a
* timestep too small where the edges of two sources meet within rounding.
Vsource0 source0 0 pulse(0 {vdd} {spacing_ps * 1e-12} {tap_edge} {tap_edge} {period/2-tap_edge} {period})
Vsource1 source1 0 pulse(0 {vdd} {1 * (period / 8 + 1e-15)} {tap_edge} {tap_edge} {period/2-tap_edge} {period})
Vsource2 source2 0 pulse(0 {vdd} {2 * (period / 8 + 1e-15)} {tap_edge} {tap_edge} {period/2-tap_edge} {period})
Vsource3 source3 0 pulse(0 {vdd} {3 * (period / 8 + 1e-15)} {tap_edge} {tap_edge} {period/2-tap_edge} {period})
Vsource4 source4 0 pulse(0 {vdd} {4 * (period / 8 + 1e-15)} {tap_edge} {tap_edge} {period/2-tap_edge} {period})
Vsource5 source5 0 pulse(0 {vdd} {5 * (period / 8 + 1e-15)} {tap_edge} {tap_edge} {period/2-tap_edge} {period})
Vsource6 source6 0 pulse(0 {vdd} {6 * (period / 8 + 1e-15)} {tap_edge} {tap_edge} {period/2-tap_edge} {period})
Vsource7 source7 0 pulse(0 {vdd} {7 * (period / 8 + 1e-15)} {tap_edge} {tap_edge} {period/2-tap_edge} {period})
Xbuffer0 source0 0 0 vdd vdd tap0 @tap_buffer@
Xbuffer1 source1 0 0 vdd vdd tap1 @tap_buffer@
Xbuffer2 source2 0 0 vdd vdd tap2 @tap_buffer@
Xbuffer3 source3 0 0 vdd vdd tap3 @tap_buffer@
Xbuffer4 source4 0 0 vdd vdd tap4 @tap_buffer@
Xbuffer5 source5 0 0 vdd vdd tap5 @tap_buffer@
Xbuffer6 source6 0 0 vdd vdd tap6 @tap_buffer@
Xbuffer7 source7 0 0 vdd vdd tap7 @tap_buffer@
Ctap0 tap0 0 {tap_wire_ff * 1e-15}
Ctap1 tap1 0 {tap_wire_ff * 1e-15}
Ctap2 tap2 0 {tap_wire_ff * 1e-15}
Ctap3 tap3 0 {tap_wire_ff * 1e-15}
Ctap4 tap4 0 {tap_wire_ff * 1e-15}
Ctap5 tap5 0 {tap_wire_ff * 1e-15}
Ctap6 tap6 0 {tap_wire_ff * 1e-15}
Ctap7 tap7 0 {tap_wire_ff * 1e-15}

* Phase drivers
Xphase0 tap0 tap1 gate0 vdd_drv rail 0 phase_driver
Xphase1 tap1 tap2 gate1 vdd_drv rail 0 phase_driver
Xphase2 tap2 tap3 gate2 vdd_drv rail 0 phase_driver
Xphase3 tap3 tap4 gate3 vdd_drv rail 0 phase_driver
Xphase4 tap4 tap5 gate4 vdd_drv rail 0 phase_driver
Xphase5 tap5 tap6 gate5 vdd_drv rail 0 phase_driver
Xphase6 tap6 tap7 gate6 vdd_drv rail 0 phase_driver
Xphase7 tap7 tap0 gate7 vdd_drv rail 0 phase_driver
Cgate0 gate0 0 {gate_wire_ff * 1e-15}
Cgate1 gate1 0 {gate_wire_ff * 1e-15}
Cgate2 gate2 0 {gate_wire_ff * 1e-15}
Cgate3 gate3 0 {gate_wire_ff * 1e-15}
Cgate4 gate4 0 {gate_wire_ff * 1e-15}
Cgate5 gate5 0 {gate_wire_ff * 1e-15}
Cgate6 gate6 0 {gate_wire_ff * 1e-15}
Cgate7 gate7 0 {gate_wire_ff * 1e-15}

* Switches
* Hold each switch's drain and source at ground, where the filter's nodes
* sit on average.
Xswitch0 0 gate0 0 0 nfet_switch m={switch_units}
Xswitch1 0 gate1 0 0 nfet_switch m={switch_units}
Xswitch2 0 gate2 0 0 nfet_switch m={switch_units}
Xswitch3 0 gate3 0 0 nfet_switch m={switch_units}
Xswitch4 0 gate4 0 0 nfet_switch m={switch_units}
Xswitch5 0 gate5 0 0 nfet_switch m={switch_units}
Xswitch6 0 gate6 0 0 nfet_switch m={switch_units}
Xswitch7 0 gate7 0 0 nfet_switch m={switch_units}

.control
* Run periods periods and measure the last two
let t_stop = periods / flo
let t_from = t_stop - 2 / flo
tran 2p $&t_stop 0 10p

* phases at half supply
meas tran rail_mean avg v(rail) from=$&t_from to=$&t_stop
let half = 0.5 * supply
meas tran up0 when v(gate0)=$&half rise=1 td=$&t_from
meas tran down0 when v(gate0)=$&half fall=1 td=$&up0
meas tran up1 when v(gate1)=$&half rise=1 td=$&up0
meas tran down1 when v(gate1)=$&half fall=1 td=$&up1
meas tran up2 when v(gate2)=$&half rise=1 td=$&up1
meas tran down2 when v(gate2)=$&half fall=1 td=$&up2
meas tran up3 when v(gate3)=$&half rise=1 td=$&up2
meas tran down3 when v(gate3)=$&half fall=1 td=$&up3
meas tran up4 when v(gate4)=$&half rise=1 td=$&up3
meas tran down4 when v(gate4)=$&half fall=1 td=$&up4
meas tran up5 when v(gate5)=$&half rise=1 td=$&up4
meas tran down5 when v(gate5)=$&half fall=1 td=$&up5
meas tran up6 when v(gate6)=$&half rise=1 td=$&up5
meas tran down6 when v(gate6)=$&half fall=1 td=$&up6
meas tran up7 when v(gate7)=$&half rise=1 td=$&up6
meas tran down7 when v(gate7)=$&half fall=1 td=$&up7
meas tran again0 when v(gate0)=$&half rise=1 td=$&up7
let ups = vector(9)
let downs = vector(8)
let ups[0] = up0
let ups[1] = up1
let ups[2] = up2
let ups[3] = up3
let ups[4] = up4
let ups[5] = up5
let ups[6] = up6
let ups[7] = up7
let ups[8] = again0
let downs[0] = down0
let downs[1] = down1
let downs[2] = down2
let downs[3] = down3
let downs[4] = down4
let downs[5] = down5
let downs[6] = down6
let downs[7] = down7
let gaps = (ups[1,8] - downs) * 1e12
let duties = (downs - ups[0,7]) * flo * 100
let gap_ps = vecmin(gaps)
let duty_low_pct = vecmin(duties)
let duty_high_pct = vecmax(duties)
meas tran drive_mean avg i(vdrive) from=$&t_from to=$&t_stop
meas tran ideal_mean avg i(videal) from=$&t_from to=$&t_stop
let power_mw = -drive_mean * supply * 1e3
let rail_power_mw = -ideal_mean * supply * 1e3
print rail_mean
print gap_ps
print duty_low_pct
print duty_high_pct
print power_mw
print rail_power_mw

* rail and gates
linearize v(rail) v(gate0) v(gate1) v(gate2) v(gate3) v(gate4) v(gate5) v(gate6) v(gate7)
wrdata row.txt v(rail) v(gate0) v(gate1) v(gate2) v(gate3) v(gate4) v(gate5) v(gate6) v(gate7)
.endc
.end
