# test input: revlo_column drawn through the library's default layout
include = "signoff/revlo.limits.toml"

[library]
cells = ["revlo_bitcell", "revlo_column"]
schematic = "build/cells/{cell}.spice"
layout = "build/layout/{cell}.gds"   # every listed cell
