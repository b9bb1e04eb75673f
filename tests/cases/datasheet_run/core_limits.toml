# Datasheet test: the drawn core's row

kind = "analog"
kit = "sky130"

[[corner]]
name = "typical"

[[corner]]
name = "slow_hot"

[[spec]]
name = "core_p_high"
figure = "core.p_high_dbm"
min = -6
unit = "dBm"
about = "Output power of the core alone"
