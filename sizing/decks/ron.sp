Switch on-resistance

* Ron times W of nfet_01v8 at L = 0.15 um, gate at gate_v, source and bulk at
* ground. Pass width and gate_v on every run.
.csparam width=width
Xswitch drain gate 0 0 sky130_fd_pr__nfet_01v8 W={width} L=0.15
Vgate gate 0 {gate_v}
Vdrain drain 0 0.01

.control
op
let ron_w = 0.01 / (-i(vdrain)) * $&width
print ron_w
.endc
.end
