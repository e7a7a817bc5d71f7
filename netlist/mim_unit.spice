* Stacked MiM unit

* The baseband node top is the metal4 plate between the vss plates on metal3
* and metal5. Each device names its top plate first, so the lower capacitor
* has top first and the upper one has vss first.
* Both capacitors are shortened at the lower edge, where the node's exit
* stands. Give W along x and L along y, as Magic extracts them, because lvs
* compares each on its own.
.subckt mim_unit top vss
XC1 top vss sky130_fd_pr__cap_mim_m3_1 W=30 L=28.3
XC2 vss top sky130_fd_pr__cap_mim_m3_2 W=30 L=29.6
.ends mim_unit
