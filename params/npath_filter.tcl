# Filter parameters

# Written by sizing/sizing.tcl (make sizing) from its study; run it again rather than edit.
set paths 8
set switch_width_um 300
set switch_units 15
set switch_unit_um 20
set switch_length_um 0.15
set mim_units 13
set rin_series 2
set rin_parallel 16
set res_width_um 5.73
set res_length_um 2.0
set wire_budget_ohm 0.7
set trunk_um 10.0
set dummy_um 2.0
set pulse_inverter sky130_fd_sc_hd__inv_12
set pulse_nor sky130_fd_sc_hd__nor2_8
set driver_first_fingers 2
set driver_last_fingers 14
set driver_nfet_finger_um 1.0
set driver_first_pfet_um 2.25
set driver_last_pfet_um 1.75
set regulator_reference_um 9.0
set regulator_pass_fingers 200
set regulator_rail_cap_units 20
