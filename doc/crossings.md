# Crossings

The locked corners tie the passives to the process (slow with resistors and
capacitors high, fast with them low) and pair low supply with slow devices.
`make crossings` runs each block's shortest bench once at the four crossings
below, which the specification's ranges also allow, from
`bench/crossings.toml`. The run is kept out of CI because it adds about
30 CPU-minutes.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold_rc_typical | ss | 1.62 V | -40 C | typical |
| fast_hot_low_supply | ff | 1.62 V | 125 C | typical |
| slow_hot_rc_low | ss | 1.62 V | 125 C | low |
| fast_cold_rc_high | ff | 1.98 V | -40 C | high |

## Results

Every row that these benches print was met at every crossing, in the run of
`make crossings` of 2026-12-21 on commit a0abd48 (the split device in its
isolated p-well with its body on sa, and the embedding synthesized for it).
The power, start-up and yield benches simulate the extracted mahos_core
(merged extraction of `make layout`); the loop-gain and detector benches
simulate the blocks' schematics with the wiring estimates of the synthesis
input. Every bench ran its nominal sample only, and the yield bench at the
crossing's own temperature.

| Figure | slow_cold_rc_typical | fast_hot_low_supply | slow_hot_rc_low | fast_cold_rc_high | Limit |
|---|---|---|---|---|---|
| p_high, dBm | -1.30 | -2.76 | -2.00 | -1.47 | at least -6 |
| p_low, dBm | -13.03 | -14.71 | -13.53 | -13.49 | -18 to -10 |
| Frequency, both ranges, higher first, GHz | 2.3893, 2.3832 | 2.3945, 2.3823 | 2.5016, 2.4818 | 2.3044, 2.2965 | 2.2 to 2.6 |
| Supply current, high range, mA | 6.917 | 7.028 | 6.953 | 7.264 | at most 10 (typical only) |
| Carrier current in the supply, mA | 0.760 | 0.651 | 0.699 | 0.787 | at most 1 |
| Frequency pull, % | 0.003 | 0.003 | 0.003 | 0.002 | at most 0.5 |
| Start-up t90 at 1.62 V, ns (worse range) | 5.41 | 8.32 | 6.32 | 5.05 | at most 150 |
| Start-up t90 at 1.40 V, ns (worse range) | 9.59 | 11.56 | 9.67 | 6.52 | at most 150 (stretch) |
| Yield start, low range, ns | 3.89 | 5.65 | 4.48 | 2.80 | at most 200 |
| Low-range loop gain | 2.77 | 1.84 | 2.42 | 2.54 | at least 1.5 |
| Detector signal margin, mV | 82.67 | 58.64 | 67.48 | 75.42 | at least 0 |
| Detector quiet margin, mV | 45.11 | 49.04 | 42.25 | 52.66 | at least 0 |

The frequency table lists each crossing's two readings, higher first; the
bench prints them without naming the range. The extremes of frequency move
with the passives, as expected: with capacitors high and fast devices the
carrier sits lowest (2.297 GHz), and with capacitors low and slow devices
highest (2.502 GHz), both inside the window. The high range's small-signal
loop gain, which no row holds, is lowest at fast_hot_low_supply (1.54),
where the high range still gives -2.76 dBm. The detector's figures are
those of the run before the p-well, to the last digit: its bench simulates
the detector's schematic, which the p-well did not change. Efficiency, a
stretch row, stays unmet at every crossing (4.65 to 6.62 %). No block
stopped working at a crossing, so no new row was added.

The power bench also ran its reference-tolerance rows at each crossing,
with iref at 90 and 110 uA. The lowest figures came at fast_hot_low_supply
with 90 uA: -3.55 dBm in the high range and -15.50 dBm in the low range.
The highest low-range power was -12.53 dBm (slow_cold_rc_typical, 110 uA).
