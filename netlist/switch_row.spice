* Switch row

* The filter's eight switches with their phase drivers and the swing regulator.
* Pulse k is high while tap k is high and tap k+1 is still low. The pulse gates
* and the switch drivers' first stages run from vdd_drv at full swing, and the
* drivers' last stages from rail, the swing regulator's output, whose sense is
* the rail at the drivers. Each switch is 15 leaves of four 5 um fingers,
* 300 um in all. The kit's tap cells in the layout are wires here.
.subckt switch_row tap[0] tap[1] tap[2] tap[3] tap[4] tap[5] tap[6] tap[7]
+ gate[0] gate[1] gate[2] gate[3] gate[4] gate[5] gate[6] gate[7]
+ d[0] d[1] d[2] d[3] d[4] d[5] d[6] d[7]
+ s[0] s[1] s[2] s[3] s[4] s[5] s[6] s[7] vdd_drv vss

* phase 0
Xinverter0 tap[0] vss vss vdd_drv vdd_drv early_inverted0 sky130_fd_sc_hd__inv_12
Xnor0 tap[1] early_inverted0 vss vss vdd_drv vdd_drv pulse0 sky130_fd_sc_hd__nor2_8
Xdriver0 pulse0 gate[0] vdd_drv rail vss switch_driver
XM0 d[0] gate[0] s[0] vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 m=60

* phase 1
Xinverter1 tap[1] vss vss vdd_drv vdd_drv early_inverted1 sky130_fd_sc_hd__inv_12
Xnor1 tap[2] early_inverted1 vss vss vdd_drv vdd_drv pulse1 sky130_fd_sc_hd__nor2_8
Xdriver1 pulse1 gate[1] vdd_drv rail vss switch_driver
XM1 d[1] gate[1] s[1] vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 m=60

* phase 2
Xinverter2 tap[2] vss vss vdd_drv vdd_drv early_inverted2 sky130_fd_sc_hd__inv_12
Xnor2 tap[3] early_inverted2 vss vss vdd_drv vdd_drv pulse2 sky130_fd_sc_hd__nor2_8
Xdriver2 pulse2 gate[2] vdd_drv rail vss switch_driver
XM2 d[2] gate[2] s[2] vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 m=60

* phase 3
Xinverter3 tap[3] vss vss vdd_drv vdd_drv early_inverted3 sky130_fd_sc_hd__inv_12
Xnor3 tap[4] early_inverted3 vss vss vdd_drv vdd_drv pulse3 sky130_fd_sc_hd__nor2_8
Xdriver3 pulse3 gate[3] vdd_drv rail vss switch_driver
XM3 d[3] gate[3] s[3] vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 m=60

* phase 4
Xinverter4 tap[4] vss vss vdd_drv vdd_drv early_inverted4 sky130_fd_sc_hd__inv_12
Xnor4 tap[5] early_inverted4 vss vss vdd_drv vdd_drv pulse4 sky130_fd_sc_hd__nor2_8
Xdriver4 pulse4 gate[4] vdd_drv rail vss switch_driver
XM4 d[4] gate[4] s[4] vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 m=60

* phase 5
Xinverter5 tap[5] vss vss vdd_drv vdd_drv early_inverted5 sky130_fd_sc_hd__inv_12
Xnor5 tap[6] early_inverted5 vss vss vdd_drv vdd_drv pulse5 sky130_fd_sc_hd__nor2_8
Xdriver5 pulse5 gate[5] vdd_drv rail vss switch_driver
XM5 d[5] gate[5] s[5] vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 m=60

* phase 6
Xinverter6 tap[6] vss vss vdd_drv vdd_drv early_inverted6 sky130_fd_sc_hd__inv_12
Xnor6 tap[7] early_inverted6 vss vss vdd_drv vdd_drv pulse6 sky130_fd_sc_hd__nor2_8
Xdriver6 pulse6 gate[6] vdd_drv rail vss switch_driver
XM6 d[6] gate[6] s[6] vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 m=60

* phase 7
Xinverter7 tap[7] vss vss vdd_drv vdd_drv early_inverted7 sky130_fd_sc_hd__inv_12
Xnor7 tap[0] early_inverted7 vss vss vdd_drv vdd_drv pulse7 sky130_fd_sc_hd__nor2_8
Xdriver7 pulse7 gate[7] vdd_drv rail vss switch_driver
XM7 d[7] gate[7] s[7] vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 m=60

* regulator
Xregulator vdd_drv rail rail vss swing_regulator
.ends switch_row
