* Resistor unit

* One high-sheet poly resistor, 5.73 um wide and 2 um long between the
* contact heads. Its body terminal is the substrate, which the ring ties to vss.
* Magic extracts it under the kit's fixed-width name,
* sky130_fd_pr__res_high_po_5p73 l=2, which the kit's models define as this device.
.subckt res_unit a b vss
XR1 a b vss sky130_fd_pr__res_high_po W=5.73 L=2
.ends res_unit
