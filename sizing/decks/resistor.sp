Poly resistor

* res_high_po at two lengths gives the sheet resistance of the body, and a
* third instance is the planned resistor unit
.csparam width=width
.csparam short=short
.csparam long=long
Xshort a 0 0 sky130_fd_pr__res_high_po W={width} L={short}
Xlong b 0 0 sky130_fd_pr__res_high_po W={width} L={long}
Xunit c 0 0 sky130_fd_pr__res_high_po W={unit_width} L={unit_length}
Va a 0 0.1
Vb b 0 0.1
Vc c 0 0.1

.control
op
let r_short = 0.1 / (-i(va))
let r_long = 0.1 / (-i(vb))
let sheet_ohm = (r_long - r_short) * $&width / ($&long - $&short)
let unit_ohm = 0.1 / (-i(vc))
print sheet_ohm
print unit_ohm
.endc
.end
