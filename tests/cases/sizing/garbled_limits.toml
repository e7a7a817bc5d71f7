# limits with a garbled line

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25
this line has no value
