[library]
cells = ["cdac", "comparator"]

[[cell]]
name      = "sw_ref_1"
schematic = "spice/sw_ref.spice"
