* Schematic of another cell

.subckt strip vss
.ends strip
