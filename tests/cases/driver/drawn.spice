* Switch driver of 3 and 12 fingers

.subckt switch_driver in out vdd_drv rail vss
XP1 mid in vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 W=2.25 L=0.15 m=3
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=3
XP2 out mid rail rail sky130_fd_pr__pfet_01v8 W=2 L=0.15 m=12
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=12
.ends switch_driver
