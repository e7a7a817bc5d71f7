* Two phase drivers, driver 1 cut off from rail

* Driver 0's last stage ties two pfet sources through 2 ohm each to a hub
* 1 ohm from the pass pfet, 2 ohm in all, and driver 1's through 4 ohm, 5 ohm
* in all. On vdd_drv the first stages sit 3 and 1.5 ohm from the port, on
* vss the last stages 0.5 and 0.25 ohm.
.subckt switch_row vdd_drv vss
X1 rail__p xregulator_ng__g vdd_drv__q vdd_drv__q sky130_fd_pr__pfet_01v8 w=5 l=0.15
X2 rail__d0a xdriver0_mid__g out0 rail__d0a sky130_fd_pr__pfet_01v8 w=1.75 l=0.15
X3 out0 xdriver0_mid__g rail__d0b rail__d0b sky130_fd_pr__pfet_01v8 w=1.75 l=0.15
X4 vss__s0 xdriver0_mid__g out0 vss__s0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 vdd_drv__f0 pulse0__g xdriver0_mid vdd_drv__f0 sky130_fd_pr__pfet_01v8 w=2.25 l=0.15
X6 rail__d1 xdriver1_mid__g out1 rail__d1 sky130_fd_pr__pfet_01v8 w=1.75 l=0.15
X7 out1 xdriver1_mid__g vss__s1 vss__s1 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X8 xdriver1_mid pulse1__g vdd_drv__f1 vdd_drv__f1 sky130_fd_pr__pfet_01v8 w=2.25 l=0.15
R1 rail__p rail__h 1.0
R2 rail__h rail__d0a 2.0
R3 rail__h rail__d0b 2.0
R4 rail__x rail__d1 4.0
R5 vdd_drv vdd_drv__f0 3.0
R6 vdd_drv vdd_drv__f1 1.5
R7 vdd_drv vdd_drv__q 0.1
R8 vss vss__s0 0.5
R9 vss vss__s1 0.25
.ends switch_row
