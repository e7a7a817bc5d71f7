# Filter wiring test parameters

set paths 2
set switch_width_um 10
set wire_budget_ohm 0.7
