magic
tech sky130A
use mim_unit_core  u_p0_r0_c0
garbled
<< end >>
