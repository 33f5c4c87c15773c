# A small configuration for tests/test_datasheet.py: one schematic cell on bench blk.
include = "tests/cases/datasheet/mini.limits.toml"

[[cell]]
name = "a"
schematic = "build/cells/a.spice"

[[bench]]
name = "blk"
command = "true"
cell = ["a"]

[[bench]]
name = "model"
command = "true"
cell = ["a"]
