# Sign-off file that names a netlist that does not exist
[library]
schematic = "designs/ota/sky130/{cell}_none.spice"
