# test input: a library default layout that revlo_column takes away with an empty key
include = "signoff/revlo.limits.toml"

[library]
cells = ["revlo_bitcell", "revlo_column"]
schematic = "build/cells/{cell}.spice"
layout = "build/layout/{cell}.gds"

[[cell]]
name = "revlo_column"
layout = ""
