| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power of the core alone | at least -6 | -5.09 | dBm | slow_hot | -5.09 | -2.87 | met |
