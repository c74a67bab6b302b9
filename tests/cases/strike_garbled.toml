# test input: a cell table with a value that is not TOML
include = "signoff/revlo.limits.toml"

[library]
cells = ["revlo_bitcell", "revlo_column"]

[[cell]]
name = revlo_column
layout = "build/layout/revlo_column.gds"
