# Filter parameters

set switch_width_um {300
