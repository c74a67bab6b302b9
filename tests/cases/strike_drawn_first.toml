# test input: another cell drawn first, and revlo_column's layout key ahead of its name
include = "signoff/revlo.limits.toml"

[library]
cells = ["revlo_bitcell", "revlo_sa"]
schematic = "build/cells/{cell}.spice"

[[cell]]
name = "revlo_sa"
layout = "build/layout/revlo_sa.gds"

[[cell]]
layout = "build/layout/revlo_column.gds"
name = "revlo_column"
