include = "tests/cases/datasheet_run/core_limits.toml"

[[bench]]
name = "core"
deck = "bench/core.sp"
