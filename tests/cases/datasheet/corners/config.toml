# corners of the corner case, fast first
include = "tests/cases/datasheet/corners/limits.toml"
name = "corner_case"

[[spec]]
name = "ron"
figure = "ron.max_ohm"
max = 400
