* Phase driver with inv_8

.subckt phase_driver early late gate vdd_drv rail vss
Xinverter early vss vss vdd_drv vdd_drv early_inverted sky130_fd_sc_hd__inv_8
Xnor late early_inverted vss vss vdd_drv vdd_drv pulse sky130_fd_sc_hd__nor2_4
Xdriver pulse gate vdd_drv rail vss switch_driver
.ends phase_driver
