[library]
cells = ["tap_strip"]
layout = "build/gds/{cell}.gds"
