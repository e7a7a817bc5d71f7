Stacked MiM

* Kit devices of one unit side for the density, and the unit extracted from
* the drawn layout for the capacitance with its plate parasitics
.csparam side=side
.include @ROOT@/build/sizing/mim_unit.spice
XC1 top 0 sky130_fd_pr__cap_mim_m3_1 W={side} L={side}
XC2 0 top sky130_fd_pr__cap_mim_m3_2 W={side} L={side}
Xunit drawn 0 mim_unit
Vtop top 0 dc {vdd/2} ac 1
Vdrawn drawn 0 dc {vdd/2} ac 1

.control
ac lin 1 10meg 10meg
let density_ff_um2 = imag(-vtop#branch) / (2 * pi * 10e6) * 1e15 / ($&side * $&side)
let unit_pf = imag(-vdrawn#branch) / (2 * pi * 10e6) * 1e12
print density_ff_um2
print unit_pf
.endc
.end
