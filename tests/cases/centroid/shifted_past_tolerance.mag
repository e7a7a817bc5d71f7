magic
tech sky130A
use mim_unit_core  u_p0_r0_c0
transform 1 0 0 0 1 0
box 0 0 50 50
use mim_unit_core  u_p1_r0_c100
transform 1 0 100 0 1 0
box 0 0 50 50
use mim_unit_core  u_p1_r0_c203
transform 1 0 203 0 1 0
box 0 0 50 50
use mim_unit_core  u_p0_r0_c300
transform 1 0 300 0 1 0
box 0 0 50 50
<< end >>
