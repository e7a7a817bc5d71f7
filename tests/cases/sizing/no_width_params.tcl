# Filter parameters

# A point as a study before the swing regulator wrote it, for the report's tests.
set paths 8
set switch_units 15
set switch_unit_um 20
set switch_length_um 0.15
set mim_units 13
set rin_series 2
set rin_parallel 16
set pulse_inverter sky130_fd_sc_hd__inv_12
set pulse_nor sky130_fd_sc_hd__nor2_8
set driver_first_fingers 2
set driver_last_fingers 14
