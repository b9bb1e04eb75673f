| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power, high range | at least -6 | -5.1 | dBm | slow_hot | -5.1 | -2.25 | met on the schematic |
| Output power, low range | at least -18, at most -10 | -17.18 | dBm | slow_hot | -17.18 | -13.74 | met on the schematic |
| Carrier frequency, printed for each range | at least 2.2, at most 2.6 | 2.2552 | GHz | slow_hot | 2.2552 | 2.5123 | met on the schematic |
| Model against transistors, printed for each range | at most 1 |  | dB |  |  |  | not measured |
| Efficiency, high range | at least 8 | 4.33 | % | typical | 4.33 | 4.33 | missed on the schematic (stretch) |
| Low-range loop gain | at least 1.5 | 1.7139 |  | slow_hot | 1.7139 | 2.9064 | met on the schematic |
