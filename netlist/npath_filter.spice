* N-path filter

* Eight shunt paths from rf_out, each a switch of the switch row and a bank
* of 13 stacked MiM units to vss, and r_in from rf_in to rf_out. r_in is two
* legs in series of 16 res_high_po units in parallel. The switch row forms
* the eight pulses from the taps and drives the gates, named gate[k] here so
* that benches can probe them.
.subckt npath_filter rf_in rf_out tap[0] tap[1] tap[2] tap[3] tap[4] tap[5] tap[6] tap[7]
+ bb[0] bb[1] bb[2] bb[3] bb[4] bb[5] bb[6] bb[7] vdd_drv vss

* switches and phase drivers
Xrow tap[0] tap[1] tap[2] tap[3] tap[4] tap[5] tap[6] tap[7] gate[0] gate[1] gate[2] gate[3] gate[4] gate[5] gate[6] gate[7]
+ rf_out rf_out rf_out rf_out rf_out rf_out rf_out rf_out
+ bb[0] bb[1] bb[2] bb[3] bb[4] bb[5] bb[6] bb[7] vdd_drv vss switch_row

* input resistor
XRA rf_in middle vss sky130_fd_pr__res_high_po W=5.73 L=2 m=16
XRB middle rf_out vss sky130_fd_pr__res_high_po W=5.73 L=2 m=16

* banks
XCA0 bb[0] vss sky130_fd_pr__cap_mim_m3_1 W=30 L=28.3 m=13
XCB0 vss bb[0] sky130_fd_pr__cap_mim_m3_2 W=30 L=29.6 m=13
XCA1 bb[1] vss sky130_fd_pr__cap_mim_m3_1 W=30 L=28.3 m=13
XCB1 vss bb[1] sky130_fd_pr__cap_mim_m3_2 W=30 L=29.6 m=13
XCA2 bb[2] vss sky130_fd_pr__cap_mim_m3_1 W=30 L=28.3 m=13
XCB2 vss bb[2] sky130_fd_pr__cap_mim_m3_2 W=30 L=29.6 m=13
XCA3 bb[3] vss sky130_fd_pr__cap_mim_m3_1 W=30 L=28.3 m=13
XCB3 vss bb[3] sky130_fd_pr__cap_mim_m3_2 W=30 L=29.6 m=13
XCA4 bb[4] vss sky130_fd_pr__cap_mim_m3_1 W=30 L=28.3 m=13
XCB4 vss bb[4] sky130_fd_pr__cap_mim_m3_2 W=30 L=29.6 m=13
XCA5 bb[5] vss sky130_fd_pr__cap_mim_m3_1 W=30 L=28.3 m=13
XCB5 vss bb[5] sky130_fd_pr__cap_mim_m3_2 W=30 L=29.6 m=13
XCA6 bb[6] vss sky130_fd_pr__cap_mim_m3_1 W=30 L=28.3 m=13
XCB6 vss bb[6] sky130_fd_pr__cap_mim_m3_2 W=30 L=29.6 m=13
XCA7 bb[7] vss sky130_fd_pr__cap_mim_m3_1 W=30 L=28.3 m=13
XCB7 vss bb[7] sky130_fd_pr__cap_mim_m3_2 W=30 L=29.6 m=13
.ends npath_filter
