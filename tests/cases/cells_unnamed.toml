[library]
cells = ["cdac"]

[[cell]]
name      = "sw_top"
layout    = "build/layout/sw_top.gds"

[[cell]]
schematic = "spice/ls_hv.spice"
layout    = "build/layout/ls_hv.gds"
