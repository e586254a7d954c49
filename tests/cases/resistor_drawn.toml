# A resistor array drawn by a test, matched with its SPICE view
kind = "analog"
kit = "ihp-sg13g2"
name = "resistor_drawn"

[vars]
folder = "build/resistor_drawn"

[library]
cells = ["resistor_array"]
layout = "$folder/gds/{cell}.gds"
schematic = "$folder/cells/{cell}.spice"
