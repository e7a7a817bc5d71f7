* MiM unit of a 20 um tile, with its parameters in the other order

.subckt mim_unit top vss
XC1 top vss sky130_fd_pr__cap_mim_m3_1 W=20 L=17.5
XC2 vss top sky130_fd_pr__cap_mim_m3_2 L=19.6 W=20
.ends mim_unit
