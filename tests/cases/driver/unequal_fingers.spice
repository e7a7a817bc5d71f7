* Switch driver with unequal finger counts in a stage

.subckt switch_driver in out vdd_drv rail vss
XP1 mid in vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 W=2 L=0.15 m=3
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=2
XP2 out mid rail rail sky130_fd_pr__pfet_01v8 W=2 L=0.15 m=10
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=10
.ends switch_driver
