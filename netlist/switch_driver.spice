* Switch driver

* Written by layout/leaf/switch_driver_draw.tcl (make switch_driver) with the
* drawn core. Two inverters in series drive the gate of a large nfet switch.
* Stage 1 runs from vdd_drv at full swing, and stage 2 from rail, the
* regulated swing. Each stage's pfets sit in an n-well of their own, tied to
* their source. Stage 1 has 2 gate fingers with pfets of 2.25 um, and
* stage 2 has 14 with pfets of 1.75 um. Every nfet finger is 1.0 um
* wide, and every device is at L = 0.15 um. Neighbouring fingers share their
* source and drain columns, each 0.36 um wide. Each device gives its
* finger's share of its stage's drawn columns, counting a column's whole
* perimeter, so that the schematic carries the drain capacitance of the
* layout.
.subckt switch_driver in out vdd_drv rail vss
XP1 mid in vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 W=2.25 L=0.15 m=2 ad=0.405 pd=2.61 as=0.81 ps=5.22
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=2 ad=0.18 pd=1.36 as=0.36 ps=2.72
XP2 out mid rail rail sky130_fd_pr__pfet_01v8 W=1.75 L=0.15 m=14 ad=0.315 pd=2.11 as=0.36 ps=2.411
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=14 ad=0.18 pd=1.36 as=0.2057 ps=1.554
.ends switch_driver
