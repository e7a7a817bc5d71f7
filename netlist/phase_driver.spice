* Phase driver

* The pulse gate of kit cells and the project's switch driver. The kit cells
* and the driver's first stage run from vdd_drv at full swing, and the
* driver's last stage from rail, the swing regulator's output, which sets
* the switch gate's high level. Pulse k is high while tap k is high and tap
* k+1 is still low.
* The rise of tap k+1 ends pulse k through the NOR's input A and starts
* pulse k+1 through the inverter and the NOR's input B, so the inverter's
* delay and the NOR's slower rise set the dead time. The switch driver's
* rise and fall delays match, so it carries the gap to the switch gate.
.subckt phase_driver early late gate vdd_drv rail vss
Xinverter early vss vss vdd_drv vdd_drv early_inverted sky130_fd_sc_hd__inv_12
Xnor late early_inverted vss vss vdd_drv vdd_drv pulse sky130_fd_sc_hd__nor2_8
Xdriver pulse gate vdd_drv rail vss switch_driver
.ends phase_driver
