Deck without its cell placeholder

* Names no cell placeholder, so a run that passes a cell must stop.
V1 a 0 1
R1 a 0 1
.control
op
let value = 1
print value
.endc
.end
