# Sign-off file whose schematic is a literal string, which the reader does not take
[library]
schematic = 'designs/ota/sky130/{cell}.spice'
