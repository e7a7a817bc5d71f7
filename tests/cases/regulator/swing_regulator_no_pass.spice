* Swing regulator without its pass pfet
.subckt swing_regulator vdd_drv rail sense vss
XRX xr vss vss sky130_fd_pr__res_high_po W=0.35 L=4.8
XCR vss rail vss vss sky130_fd_pr__nfet_01v8 W=10 L=10 m=20
.ends swing_regulator
