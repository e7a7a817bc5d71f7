# limits without corners

[[spec]]
name = "il"
max = 3.0
