* Swing regulator

* A linear regulator from vdd_drv that feeds the rail of the eight phase
* drivers. It holds the on-resistance of a replica of 64 switch fingers in
* series, gates on sense, against the reference resistor rx: the clamp
* level vc puts a copy of the bias current through rx under a diode nfet,
* and the cascode c1 copies that level onto the replica's drain. The
* replica's current, mirrored, is compared at ng with the bias current, and
* ng drives the pass pfet. A beta multiplier gives the bias. Its start-up
* XS3 pulls pb toward vss while st is high, and XS2, a copy of the bias
* current, pulls st low once the bias runs, so that it turns XS3 off.
* Where the replica is weaker than the reference, as at slow, ng falls to
* vss and the pass pfet runs in dropout at full swing. The MiM capacitor cc
* from rail to ng sets the loop's dominant pole, and the nfet rail
* capacitor carries each edge's charge. sense is the rail at the phase
* drivers, joined to rail in the switch row. The mirrors and the cascodes
* are long and wide, because their mismatch sets the rail at fast.
.subckt swing_regulator vdd_drv rail sense vss

* bias
XP1 pb pb vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 W=8 L=4
XP2 nb pb vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 W=8 L=4
XN1 nb nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=4
XN2 pb nb sr vss sky130_fd_pr__nfet_01v8 W=4 L=4 m=4
XRB sr vss vss sky130_fd_pr__res_high_po W=0.35 L=25

* start-up
XS1 st vss vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 W=0.42 L=8
XS2 st nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=2
XS3 pb st vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5

* clamp level
XP6 vc pb vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 W=8 L=4 m=2
XCD vc vc xr vss sky130_fd_pr__nfet_01v8 W=8 L=2
XRX xr vss vss sky130_fd_pr__res_high_po W=0.35 L=9.0

* replica switch
XPR pr pr vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 W=8 L=4 m=2
XC1 pr vc rep vss sky130_fd_pr__nfet_01v8 W=8 L=2
XR1 rep sense r1 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR2 r1 sense r2 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR3 r2 sense r3 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR4 r3 sense r4 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR5 r4 sense r5 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR6 r5 sense r6 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR7 r6 sense r7 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR8 r7 sense r8 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR9 r8 sense r9 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR10 r9 sense r10 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR11 r10 sense r11 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR12 r11 sense r12 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR13 r12 sense r13 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR14 r13 sense r14 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR15 r14 sense r15 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR16 r15 sense r16 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR17 r16 sense r17 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR18 r17 sense r18 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR19 r18 sense r19 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR20 r19 sense r20 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR21 r20 sense r21 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR22 r21 sense r22 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR23 r22 sense r23 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR24 r23 sense r24 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR25 r24 sense r25 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR26 r25 sense r26 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR27 r26 sense r27 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR28 r27 sense r28 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR29 r28 sense r29 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR30 r29 sense r30 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR31 r30 sense r31 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR32 r31 sense r32 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR33 r32 sense r33 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR34 r33 sense r34 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR35 r34 sense r35 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR36 r35 sense r36 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR37 r36 sense r37 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR38 r37 sense r38 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR39 r38 sense r39 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR40 r39 sense r40 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR41 r40 sense r41 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR42 r41 sense r42 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR43 r42 sense r43 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR44 r43 sense r44 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR45 r44 sense r45 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR46 r45 sense r46 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR47 r46 sense r47 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR48 r47 sense r48 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR49 r48 sense r49 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR50 r49 sense r50 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR51 r50 sense r51 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR52 r51 sense r52 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR53 r52 sense r53 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR54 r53 sense r54 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR55 r54 sense r55 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR56 r55 sense r56 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR57 r56 sense r57 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR58 r57 sense r58 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR59 r58 sense r59 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR60 r59 sense r60 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR61 r60 sense r61 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR62 r61 sense r62 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR63 r62 sense r63 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15
XR64 r63 sense vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.15

* comparison
XPO ng pr vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 W=8 L=4 m=2
XNO ng nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 m=2

* pass pfet and Miller capacitor
XPASS rail ng vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 W=5 L=0.15 m=200
XCC rail ng sky130_fd_pr__cap_mim_m3_1 W=14 L=14

* bleeder
XB rail nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 m=2

* rail capacitor
XCR vss rail vss vss sky130_fd_pr__nfet_01v8 W=10 L=10 m=20
.ends swing_regulator
