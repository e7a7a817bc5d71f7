* Stand-in without a start-up node

.subckt swing_regulator vdd_drv rail sense vss
Rtop vdd_drv rail 1k
Rsense sense vss 1meg
.ends swing_regulator
