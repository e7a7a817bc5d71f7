* MiM unit whose upper capacitor is longer than wide

.subckt mim_unit top vss
XC1 top vss sky130_fd_pr__cap_mim_m3_1 W=30 L=28.3
XC2 vss top sky130_fd_pr__cap_mim_m3_2 W=30 L=30.5
.ends mim_unit
