# test input: a configuration in which revlo_column has its layout key
include = "signoff/revlo.limits.toml"

[library]
cells = ["revlo_bitcell", "revlo_decoder", "revlo_prewd", "revlo_sa", "revlo_timer", "revlo_ls", "revlo_column"]
schematic = "build/cells/{cell}.spice"

[[cell]]
name = "revlo_column"
layout = "build/layout/revlo_column.gds"
