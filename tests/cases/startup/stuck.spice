* Stuck stand-in

* A divider of vdd_drv onto rail whose start-up node st follows vdd_drv,
* as a start-up that never turns off.
.subckt swing_regulator vdd_drv rail sense vss
Rtop vdd_drv rail 1k
Rstart vdd_drv st 1k
Rbottom st vss 1meg
Rsense sense vss 1meg
.ends swing_regulator
