include = "tests/cases/datasheet_run/limits.toml"

[[bench]]
name = "power"
deck = "bench/power.sp"

[[bench]]
name = "loopgain"
deck = "bench/loopgain.sp"

[[spec]]
name = "loopgain_low"
figure = "loopgain.gain_low"
min = 1.5
about = "Low-range loop gain"
