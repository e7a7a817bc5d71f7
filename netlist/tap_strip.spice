* Tap strip

.subckt tap_strip vss
.ends tap_strip
