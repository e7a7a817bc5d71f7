* Delay cell

* Two inverters in series, each with its pull-down starved by an nfet on
* vctrl and its output loaded by a MiM capacitor to vss. Each edge of out
* passes one starved fall and one full-strength rise, so both edges take
* the same time and the cell keeps the duty cycle.
* Give each device the junction areas of the drawn cell, so that the
* schematic carries the drain capacitance of the layout.
.subckt delay_cell in out vctrl vdd vss
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=1.08 pd=6.72 as=1.08 ps=6.72
XN1 mid in tail1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.72 pd=4.72 as=0.3 ps=2.3
XS1 tail1 vctrl vss vss sky130_fd_pr__nfet_01v8 W=2 L=1.1 ad=0.3 pd=2.3 as=0.72 ps=4.72
XC1 mid vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=1.08 pd=6.72 as=1.08 ps=6.72
XN2 out mid tail2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.72 pd=4.72 as=0.3 ps=2.3
XS2 tail2 vctrl vss vss sky130_fd_pr__nfet_01v8 W=2 L=1.1 ad=0.3 pd=2.3 as=0.72 ps=4.72
XC2 out vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
.ends delay_cell
