* Switch unit

* Four 5 um fingers of nfet_01v8. The dummy gate at each end is tied to s
* in the layout and has no device here.
.subckt nfet_switch d g s vss
XM1 d g s vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 m=4
.ends nfet_switch
