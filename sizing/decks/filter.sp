Eight-path filter

* The shunt filter from the switch and MiM cells, driven by its eight phase
* drivers. Ideal taps with edges of tap_edge drive the tap buffer cell from
* vdd, which drives a tap wire of tap_wire_ff, and tap 0 comes spacing_ps late,
* so that the spacing from tap 7 to tap 0 is the longest. The study puts the
* switch driver's and the phase driver's schematics in build/sizing/, written
* from the chosen sizes and cells or copied from netlist/. A first run drives
* tones at f_LO + m * step together and a second run drives the tone at
* f_LO + 100 MHz alone. The pulse gates and the switch drivers' first
* stages run from vdd_drv, and the last stages from the swing regulator's
* rail, which the run writes to rail.txt with the gates. A current of
* load_ma, the phase drivers' mean, loads the rail at the operating point
* and stops at the first step, so that the regulator starts near its loaded
* state.
.include @SC_HD@
.include @ROOT@/netlist/nfet_switch.spice
.include @ROOT@/netlist/mim_unit.spice
.include @ROOT@/netlist/swing_regulator.spice
.include @ROOT@/build/sizing/switch_driver.spice
.include @ROOT@/build/sizing/phase_driver.spice
.csparam flo=flo
.csparam step=step
.csparam tones=tones
.csparam amp=amp
.csparam settle=settle
.csparam supply=vdd

.param period={1/flo}

* Copy the node onto one unit and draw mim_units times its current, because
* ngspice drops m= on the second capacitor inside mim_unit.
.subckt mim_bank top vss
Ecopy copy vss top vss 1
Vunit copy unit 0
Xunit unit vss mim_unit
Fbank top vss Vunit {mim_units}
.ends mim_bank

* Source and input resistor
* r_in is two rows in series, each of rin_parallel units.
Rsource emf sense 50
Vsense sense rf_in 0
Xrin_first rf_in rin_middle 0 sky130_fd_pr__res_high_po W={res_width} L={res_length} m={rin_parallel}
Xrin_second rin_middle rf_out 0 sky130_fd_pr__res_high_po W={res_width} L={res_length} m={rin_parallel}
Rload rf_out 0 50

* Tones in band
* Ten sources carry the tones, and each one at or past the tone count has
* no amplitude.
Vtone0 tone0 0 sin(0 {amp * (0 < tones)} {flo})
Vtone1 tone1 tone0 sin(0 {amp * (1 < tones)} {flo + step})
Vtone2 tone2 tone1 sin(0 {amp * (2 < tones)} {flo + 2 * step})
Vtone3 tone3 tone2 sin(0 {amp * (3 < tones)} {flo + 3 * step})
Vtone4 tone4 tone3 sin(0 {amp * (4 < tones)} {flo + 4 * step})
Vtone5 tone5 tone4 sin(0 {amp * (5 < tones)} {flo + 5 * step})
Vtone6 tone6 tone5 sin(0 {amp * (6 < tones)} {flo + 6 * step})
Vtone7 tone7 tone6 sin(0 {amp * (7 < tones)} {flo + 7 * step})
Vtone8 tone8 tone7 sin(0 {amp * (8 < tones)} {flo + 8 * step})
Vtone9 band tone8 sin(0 {amp * (9 < tones)} {flo + 9 * step})
Emulti emf middle band 0 1

* Tone far out
Vfar far 0 sin(0 {amp} {flo + 100e6})
Efar middle 0 far 0 0

* Supplies
Vsupply vdd 0 {vdd}
Vdrive vdd_drv 0 {vdd}
Xregulator vdd_drv rail rail 0 swing_regulator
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

* Paths
* Put the wiring budget of the switch path, wire_ohm, between rf_out and
* each switch. It stands for wiring that is not drawn yet.
Rwire0 rf_out rf0 {wire_ohm}
Rwire1 rf_out rf1 {wire_ohm}
Rwire2 rf_out rf2 {wire_ohm}
Rwire3 rf_out rf3 {wire_ohm}
Rwire4 rf_out rf4 {wire_ohm}
Rwire5 rf_out rf5 {wire_ohm}
Rwire6 rf_out rf6 {wire_ohm}
Rwire7 rf_out rf7 {wire_ohm}
Xswitch0 rf0 gate0 bb0 0 nfet_switch m={switch_units}
Xswitch1 rf1 gate1 bb1 0 nfet_switch m={switch_units}
Xswitch2 rf2 gate2 bb2 0 nfet_switch m={switch_units}
Xswitch3 rf3 gate3 bb3 0 nfet_switch m={switch_units}
Xswitch4 rf4 gate4 bb4 0 nfet_switch m={switch_units}
Xswitch5 rf5 gate5 bb5 0 nfet_switch m={switch_units}
Xswitch6 rf6 gate6 bb6 0 nfet_switch m={switch_units}
Xswitch7 rf7 gate7 bb7 0 nfet_switch m={switch_units}
Xbank0 bb0 0 mim_bank
Xbank1 bb1 0 mim_bank
Xbank2 bb2 0 mim_bank
Xbank3 bb3 0 mim_bank
Xbank4 bb4 0 mim_bank
Xbank5 bb5 0 mim_bank
Xbank6 bb6 0 mim_bank
Xbank7 bb7 0 mim_bank

.control
* Check the tone count
if tones lt 2 | tones gt 10
  echo "error: tones is $&tones, and the deck drives 2 to 10 tones"
  quit
end

* Find the common periods
* Take the far window as the common period of the LO and the far tone, and
* the window as that of both and every tone in band, from greatest common
* divisors in whole hertz.
let first = floor(flo + 0.5)
let second = 100e6
while second gt 0
  let rest = first - second * floor(first / second)
  let first = second
  let second = rest
end
let far_window = 1 / first
let second = floor(step + 0.5)
while second gt 0
  let rest = first - second * floor(first / second)
  let first = second
  let second = rest
end
let window = 1 / first
let end_time = settle + window
let far_end_time = settle + far_window
echo "filter: settle $&settle s, window $&window s, far window $&far_window s"

* Run the far tone
* Limit the step to 20 ps, which moved IL, attenuation and bandwidth by
* under 0.1 dB and 0.5 % against 5 ps steps in one run at slow_lowrc and
* took under half the time.
echo "filter: far tone"
alter @emulti[gain] = 0
alter @efar[gain] = 1
tran 20p $&far_end_time $&settle 20p
linearize rf_out
let last = length(time) - 2
let times = time[0,$&last]
let out = rf_out[0,$&last]
let phase = 2 * pi * (flo + 100e6) * times
let out_far = 2 * mean(out * cos(phase)) - j(2 * mean(out * sin(phase)))
set far_plot = $curplot

* Run the tones in band
echo "filter: tones in band"
alter @emulti[gain] = 1
alter @efar[gain] = 0
tran 20p $&end_time $&settle 20p

* Take the phases at half supply over the last two periods
* Print them before linearize, which starts a plot without the gates.
let t_phase = end_time - 2 / flo
let half = 0.5 * supply
meas tran up0 when v(gate0)=$&half rise=1 td=$&t_phase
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
wrdata rail.txt v(rail) v(gate0) v(gate1) v(gate2) v(gate3) v(gate4) v(gate5) v(gate6) v(gate7)
meas tran drive_mean avg i(vdrive) from=$&settle to=$&end_time
let power_mw = -drive_mean * supply * 1e3
print gap_ps
print duty_low_pct
print duty_high_pct
print power_mw

linearize rf_out rf_in vsense#branch
let last = length(time) - 2
let times = time[0,$&last]
let out = rf_out[0,$&last]
let input = rf_in[0,$&last]
let current = vsense#branch[0,$&last]

* Take the phasors at f_LO
let phase = 2 * pi * flo * times
let out_lo = 2 * mean(out * cos(phase)) - j(2 * mean(out * sin(phase)))
let input_lo = 2 * mean(input * cos(phase)) - j(2 * mean(input * sin(phase)))
let current_lo = 2 * mean(current * cos(phase)) - j(2 * mean(current * sin(phase)))

* Take the output at each tone
let offset_mhz = vector(tones) * step / 1e6
let level_db = vector(tones)
let m = 1
while m lt tones
  let phase = 2 * pi * (flo + m * step) * times
  let out_tone = 2 * mean(out * cos(phase)) - j(2 * mean(out * sin(phase)))
  let level_db[m] = db(out_tone) - db(out_lo)
  let m = m + 1
end
print offset_mhz level_db

* Find the 3 dB offset
let found = 0
let m = 1
while m lt tones
  if found eq 0 & level_db[m] le -3
    let below = m - 1
    let fraction = (-3 - level_db[below]) / (level_db[m] - level_db[below])
    let bw_mhz = 2 * (below + fraction) * step / 1e6
    let found = 1
  end
  let m = m + 1
end

* Figures
let il_db = -db(2 * out_lo / amp)
let impedance = input_lo / current_lo
let s11_db = db((impedance - 50) / (impedance + 50))
let atten_db = db(out_lo) - db({$far_plot}.out_far)
print il_db
print s11_db
print atten_db
if found eq 0
  echo "error: no tone falls 3 dB below f_LO, so the bandwidth is wider than the tones"
else
  print bw_mhz
end
.endc
.end
