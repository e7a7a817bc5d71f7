* Phase driver without its NOR

.subckt phase_driver early late gate vdd_drv rail vss
Xinverter early vss vss vdd_drv vdd_drv early_inverted sky130_fd_sc_hd__inv_8
Xdriver early_inverted gate vdd_drv rail vss switch_driver
.ends phase_driver
