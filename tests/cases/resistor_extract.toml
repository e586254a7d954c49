kind = "analog"
kit = "ihp-sg13g2"
name = "resistor_check"

[library]
cells = ["resistor_array"]
layout = "build/gds/{cell}.gds"
schematic = "build/cells/{cell}.spice"
parasitics = "rc"
