Gate energy

* Charge drawn by the gate of nfet_01v8 at L = 0.15 um on one rising edge,
* times vdd, per um of width; drain, source and bulk at ground
.csparam width=width
.csparam supply=vdd
Xswitch 0 gate 0 0 sky130_fd_pr__nfet_01v8 W={width} L=0.15
Vgate gate 0 pulse(0 {vdd} 1n 50p 50p 2.4n 5n)

.control
tran 1p 6n
meas tran charge integ i(vgate) from=0.9n to=3.4n
let gate_energy_fj = -charge * $&supply / $&width * 1e15
print gate_energy_fj
.endc
.end
