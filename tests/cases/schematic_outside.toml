# Sign-off file whose only schematic entry is outside its library table
[library]
cells = ["ota"]

[[cell]]
name = "ota"
schematic = "designs/ota/sky130/ota.spice"
