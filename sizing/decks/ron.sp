Switch on-resistance

* Ron times W of nfet_01v8 at L = 0.15 um, gate at gate_v, source and bulk at
* ground. Pass width and gate_v on every run. Draw the width as 5 um fingers,
* as the switch is drawn, because the kit's model bins by finger width (R16).
.csparam width=width
Xswitch drain gate 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.15 m={width/5}
Vgate gate 0 {gate_v}
Vdrain drain 0 0.01

.control
op
let ron_w = 0.01 / (-i(vdrain)) * $&width
print ron_w
.endc
.end
