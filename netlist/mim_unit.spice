* Stacked MiM unit

* The baseband node top is the metal4 plate between the vss plates on metal3
* and metal5. Each device names its top plate first, so the lower capacitor
* has top first and the upper one has vss first.
.subckt mim_unit top vss
XC1 top vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2 vss top sky130_fd_pr__cap_mim_m3_2 W=30 L=30
.ends mim_unit
