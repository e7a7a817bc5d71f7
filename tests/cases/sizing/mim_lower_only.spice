* MiM unit without its upper capacitor

.subckt mim_unit top vss
XC1 top vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends mim_unit
