# Datasheet test: corners and specification rows

kind = "models"
kit = "sky130"

[[corner]]
name = "typical"

[[corner]]
name = "slow_hot"

[[corner]]
name = "fast_cold"

[[spec]]
name = "p_high"
figure = "power.p_high_dbm"
min = -6
unit = "dBm"
about = "Output power, high range"

[[spec]]
name = "p_low"
figure = "power.p_low_dbm"
min = -18
max = -10
unit = "dBm"
about = "Output power, low range"

[[spec]]
name = "frequency"
figure = "power.freq_ghz"
min = 2.2
max = 2.6
unit = "GHz"
about = "Carrier frequency, printed for each range"

[[spec]]
name = "model_power"
figure = "model.p_error_db"
max = 1
unit = "dB"
about = "Model against transistors, printed for each range"

[[spec]]
name = "efficiency"
figure = "power.efficiency_pct"
min = 8
unit = "%"
stretch = true
corners = ["typical"]
about = "Efficiency, high range"
