[library]
cells = ["tap_strip", "nfet_switch", "no_such_cell"]
layout = "build/gds/{cell}.gds"
