* Tap strip with a device

.subckt tap_strip vss
R1 vss vss 1k
.ends tap_strip
