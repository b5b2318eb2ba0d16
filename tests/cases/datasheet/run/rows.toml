# rows of the run case
include = "tests/cases/datasheet/run/limits.toml"
name = "bhira_mux"

[[bench]]
name = "ron"
deck = "benches/ron.sp"
