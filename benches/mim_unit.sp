MiM unit capacitance

Xunit top 0 mim_unit
Vprobe top 0 dc {vdd/2} ac 1

.control
ac lin 1 10meg 10meg
let cap_pf = imag(-vprobe#branch) / (2 * pi * 10e6) * 1e12
print cap_pf
.endc
.end
