# leaf blocks of a sample configuration

[spice]
options = "method=gear"

[library]
cells     = ["cdac", "comparator", "decap"]
schematic = "spice/{cell}.spice"

[[cell]]
name      = "sw_top"
schematic = "spice/sw_top.spice"
layout    = "build/layout/sw_top.gds"   # drawn
[[cell]]
name      = "sw_ref_1"
schematic = "spice/sw_ref.spice"
[[cell]]
name      = "sw_in_16"
layout    = "build/layout/sw_in_16.gds"
