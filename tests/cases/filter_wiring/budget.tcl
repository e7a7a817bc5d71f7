# Filter wiring test budget

set tap_wire_ff 30.0
set gate_wire_ff 10.0
