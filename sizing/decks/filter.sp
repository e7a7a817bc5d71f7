Eight-path filter

* The shunt filter from the switch and MiM cells with bench gate pulses. A
* first run drives tones at f_LO + m * step together and a second run drives
* the tone at f_LO + 100 MHz alone.
.include @ROOT@/netlist/nfet_switch.spice
.include @ROOT@/netlist/mim_unit.spice
.csparam flo=flo
.csparam step=step
.csparam tones=tones
.csparam amp=amp
.csparam settle=settle

.param period={1/flo}
.param rise_ramp={rise_ps * 1e-12 / 0.8}
.param fall_ramp={fall_ps * 1e-12 / 0.8}
.param flat_top={period / 8 - gap_ps * 1e-12 - (rise_ramp + fall_ramp) / 2}

* Copy the node onto one unit and draw mim_units times its current, because
* ngspice drops m= on the second capacitor inside mim_unit.
.subckt mim_bank top vss
Ecopy copy vss top vss 1
Vunit copy unit 0
Xunit unit vss mim_unit
Fbank top vss Vunit {mim_units}
.ends mim_bank

* Source and input resistor
Rsource emf sense 50
Vsense sense rf_in 0
Xrin rf_in rf_out 0 sky130_fd_pr__res_high_po W={res_width} L={res_length} m={rin_units}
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

* Paths
Xswitch0 rf_out gate0 bb0 0 nfet_switch m={switch_units}
Xswitch1 rf_out gate1 bb1 0 nfet_switch m={switch_units}
Xswitch2 rf_out gate2 bb2 0 nfet_switch m={switch_units}
Xswitch3 rf_out gate3 bb3 0 nfet_switch m={switch_units}
Xswitch4 rf_out gate4 bb4 0 nfet_switch m={switch_units}
Xswitch5 rf_out gate5 bb5 0 nfet_switch m={switch_units}
Xswitch6 rf_out gate6 bb6 0 nfet_switch m={switch_units}
Xswitch7 rf_out gate7 bb7 0 nfet_switch m={switch_units}
Xbank0 bb0 0 mim_bank
Xbank1 bb1 0 mim_bank
Xbank2 bb2 0 mim_bank
Xbank3 bb3 0 mim_bank
Xbank4 bb4 0 mim_bank
Xbank5 bb5 0 mim_bank
Xbank6 bb6 0 mim_bank
Xbank7 bb7 0 mim_bank

* Gate phases
* Delay each phase by a further femtosecond, because ngspice stops with a
* timestep too small where the edges of two sources meet within rounding.
Vgate0 gate0 0 pulse(0 {vdd} {0 * (period / 8 + 1e-15)} {rise_ramp} {fall_ramp} {flat_top} {period})
Vgate1 gate1 0 pulse(0 {vdd} {1 * (period / 8 + 1e-15)} {rise_ramp} {fall_ramp} {flat_top} {period})
Vgate2 gate2 0 pulse(0 {vdd} {2 * (period / 8 + 1e-15)} {rise_ramp} {fall_ramp} {flat_top} {period})
Vgate3 gate3 0 pulse(0 {vdd} {3 * (period / 8 + 1e-15)} {rise_ramp} {fall_ramp} {flat_top} {period})
Vgate4 gate4 0 pulse(0 {vdd} {4 * (period / 8 + 1e-15)} {rise_ramp} {fall_ramp} {flat_top} {period})
Vgate5 gate5 0 pulse(0 {vdd} {5 * (period / 8 + 1e-15)} {rise_ramp} {fall_ramp} {flat_top} {period})
Vgate6 gate6 0 pulse(0 {vdd} {6 * (period / 8 + 1e-15)} {rise_ramp} {fall_ramp} {flat_top} {period})
Vgate7 gate7 0 pulse(0 {vdd} {7 * (period / 8 + 1e-15)} {rise_ramp} {fall_ramp} {flat_top} {period})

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
echo "filter: far tone"
alter @emulti[gain] = 0
alter @efar[gain] = 1
tran 5p $&far_end_time $&settle 5p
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
tran 5p $&end_time $&settle 5p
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
