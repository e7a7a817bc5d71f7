* Filter wiring test, a MiM line with a parameter cut short
.subckt npath_filter rf_out tap[0] tap[1] tap[2] bb[0] bb[1] bb[2]
+ vss

* path 0, 0.1 + (0.2 + 0.3) / 2 = 0.35 ohm
Rw00 rf_out rf_out__hub0 0.1
Rw01 rf_out__hub0 rf_out__d0a 0.2
Rw02 rf_out__hub0 rf_out__d0b 0.2
Rw03 bb[0]__s0a bb[0]__u0a 0.3
Rw04 bb[0]__s0b bb[0]__u0b 0.3
Rw05 gate[0]__g0a gate[0]__g0b 10
X00 rf_out__d0a gate[0]__g0a bb[0]__s0a vss__b0 sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=0.15
X01 bb[0]__s0b gate[0]__g0b rf_out__d0b vss__b0 sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=0.15
X02 bb[0]__s0a bb[0]__s0a bb[0]__s0a vss__b0 sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0 ps=0 w=5 l=0.15
X03 vss__n0 gate[0]__g0b vss__m0 vss__n0 sky130_fd_pr__nfet_01v8 ad=0.18 pd=1.36 as=0.18 ps=1.36 w=1 l=0.15
X04 bb[0]__u0a vss__c0 sky130_fd_pr__cap_mim_m3_1 l=28.3 w=30
X05 vss__e0 bb[0]__u0b sky130_fd_pr__cap_mim_m3_2 l=29.6 w=30
Cw00 tap[0]__t0a vss__c0 2e-14
Cw01 tap[0]__t0a tap[0]__t0b 4e-15
Cw02 tap[0]__t0b gate[0]__g0a 3e-15
Cw03 gate[0]__g0b vss__e0 5e-15

* path 1, 0.2 + (0.4 + 0.2) / 2 = 0.50 ohm
Rw10 rf_out rf_out__hub1 0.2
Rw11 rf_out__hub1 rf_out__d1a 0.4
Rw12 rf_out__hub1 rf_out__d1b 0.4
Rw13 bb[1]__s1a bb[1]__u1a 0.2
Rw14 bb[1]__s1b bb[1]__u1b 0.2
Rw15 gate[1]__g1a gate[1]__g1b 10
X10 rf_out__d1a gate[1]__g1a bb[1]__s1a vss__b1 sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=0.15
X11 bb[1]__s1b gate[1]__g1b rf_out__d1b vss__b1 sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=0.15
X12 bb[1]__s1a bb[1]__s1a bb[1]__s1a vss__b1 sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0 ps=0 w=5 l=0.15
X13 vss__n1 gate[1]__g1b vss__m1 vss__n1 sky130_fd_pr__nfet_01v8 ad=0.18 pd=1.36 as=0.18 ps=1.36 w=1 l=0.15
X14 bb[1]__u1a vss__c1 sky130_fd_pr__cap_mim_m3_1 l=28.3 w
X15 vss__e1 bb[1]__u1b sky130_fd_pr__cap_mim_m3_2 l=29.6 w=30
Cw10 tap[1]__t1a vss__c1 2e-14
Cw11 tap[1]__t1a tap[1]__t1b 4e-15
Cw12 tap[1]__t1b gate[1]__g1a 3e-15
Cw13 gate[1]__g1b vss__e1 5e-15

* path 2, 0.05 + (0.1 + 0.1) / 2 = 0.15 ohm
Rw20 rf_out rf_out__hub2 0.05
Rw21 rf_out__hub2 rf_out__d2a 0.1
Rw22 rf_out__hub2 rf_out__d2b 0.1
Rw23 bb[2]__s2a bb[2]__u2a 0.1
Rw24 bb[2]__s2b bb[2]__u2b 0.1
Rw25 gate[2]__g2a gate[2]__g2b 10
X20 rf_out__d2a gate[2]__g2a bb[2]__s2a vss__b2 sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=0.15
X21 bb[2]__s2b gate[2]__g2b rf_out__d2b vss__b2 sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=0.15
X22 bb[2]__s2a bb[2]__s2a bb[2]__s2a vss__b2 sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0 ps=0 w=5 l=0.15
X23 vss__n2 gate[2]__g2b vss__m2 vss__n2 sky130_fd_pr__nfet_01v8 ad=0.18 pd=1.36 as=0.18 ps=1.36 w=1 l=0.15
X24 bb[2]__u2a vss__c2 sky130_fd_pr__cap_mim_m3_1 l=28.3 w=30
X25 vss__e2 bb[2]__u2b sky130_fd_pr__cap_mim_m3_2 l=29.6 w=30
Cw20 tap[2]__t2a vss__c2 2e-14
Cw21 tap[2]__t2a tap[2]__t2b 4e-15
Cw22 tap[2]__t2b gate[2]__g2a 3e-15
Cw23 gate[2]__g2b vss__e2 5e-15

* dummy unit with both plates on vss
Xd0 vss__d0 vss__d1 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends npath_filter
