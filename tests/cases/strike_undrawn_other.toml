# test input: a drawn cell that is not revlo_column
include = "signoff/revlo.limits.toml"

[library]
cells = ["revlo_bitcell", "revlo_sa"]
schematic = "build/cells/{cell}.spice"

[[cell]]
name = "revlo_sa"
layout = "build/layout/revlo_sa.gds"

[spice]
options = "gmin=1e-15"
