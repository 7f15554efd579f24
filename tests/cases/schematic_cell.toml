# Sign-off file whose library names its schematic by cell
[library]
cells = ["ota", "ota_cc"]
schematic = "designs/ota/sky130/{cell}.spice"  # one netlist per cell

[[cell]]
name = "ota"
schematic = "designs/ota/sky130/none.spice"
