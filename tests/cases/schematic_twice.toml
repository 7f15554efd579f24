# Sign-off file whose library names two schematics
[library]
schematic = "designs/ota/sky130/{cell}.spice"
schematic = "designs/ota/sky130/ota_cc.spice"
