* Switch driver

* Written by layout/leaf/switch_driver_draw.tcl (make switch_driver) with the
* drawn core. Two inverters in series drive the gate of a large nfet switch
* from their own supply vdd_drv. Stage 1 has 2 gate fingers with pfets of
* 2.25 um, and stage 2 has 14 with pfets of 1.75 um. Every nfet finger
* is 1.0 um wide, and every device is at L = 0.15 um. Neighbouring fingers
* share their source and drain columns, each 0.36 um wide, and the two
* stages share the vdd_drv and vss source column between them. Each device
* gives its finger's share of the drawn columns, counting a column's whole
* perimeter, so that the schematic carries the drain capacitance of the
* layout.
.subckt switch_driver in out vdd_drv vss
XP1 mid in vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 W=2.25 L=0.15 m=2 ad=0.405 pd=2.61 as=0.6075 ps=3.915
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=2 ad=0.18 pd=1.36 as=0.27 ps=2.04
XP2 out mid vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 W=1.75 L=0.15 m=14 ad=0.315 pd=2.11 as=0.3375 ps=2.261
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=14 ad=0.18 pd=1.36 as=0.1929 ps=1.457
.ends switch_driver
