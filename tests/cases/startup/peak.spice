* Peak-holding stand-in

* Holds the highest vdd_drv that it has seen on rail, so that the copy that
* rose to 1.95 V ends at 1.95 V and the ramped copy at vdd. Its start-up node
* st sits at vss, and sense is the bench's rail.
.subckt swing_regulator vdd_drv rail sense vss
Bcharge vdd_drv rail i = 1e-2 * max(v(vdd_drv) - v(rail), 0)
Chold rail vss 1n
Rstart st vss 1k
.ends swing_regulator
