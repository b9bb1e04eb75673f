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
`make crossings` of 2026-12-21 on commit 6042349 (the design with the held
switch gates, the fed decoupling and the embedding synthesized with the coil
pin's 50 fF). The power, start-up and yield benches simulate the extracted
mahos_core (merged extraction of `make layout`); the loop-gain and detector
benches simulate the blocks' schematics with the wiring estimates of the
synthesis input. Every bench ran its nominal sample only, and the yield bench
at the crossing's own temperature.

| Figure | slow_cold_rc_typical | fast_hot_low_supply | slow_hot_rc_low | fast_cold_rc_high | Limit |
|---|---|---|---|---|---|
| p_high, dBm | -2.86 | -4.05 | -3.26 | -2.68 | at least -6 |
| p_low, dBm | -14.21 | -15.47 | -14.51 | -14.23 | -18 to -10 |
| Frequency, high and low range, GHz | 2.3912, 2.3730 | 2.3928, 2.3788 | 2.4857, 2.4854 | 2.3166, 2.2808 | 2.2 to 2.6 |
| Supply current, high range, mA | 6.905 | 7.008 | 6.930 | 7.250 | at most 10 (typical only) |
| Carrier current in the supply, mA | 0.753 | 0.647 | 0.714 | 0.791 | at most 1 |
| Frequency pull, % | 0.003 | 0.002 | 0.003 | 0.002 | at most 0.5 |
| Start-up t90 at 1.62 V, ns (worse range) | 6.93 | 9.35 | 8.25 | 5.63 | at most 150 |
| Start-up t90 at 1.40 V, ns (worse range) | 12.78 | 15.24 | 13.43 | 7.64 | at most 150 (stretch) |
| Yield start, low range, ns | 4.59 | 5.75 | 5.54 | 3.23 | at most 200 |
| Low-range loop gain | 2.24 | 1.77 | 1.99 | 2.44 | at least 1.5 |
| Detector signal margin, mV | 82.67 | 58.64 | 67.48 | 75.42 | at least 0 |
| Detector quiet margin, mV | 45.11 | 49.04 | 42.25 | 52.66 | at least 0 |

The extremes of frequency move with the passives, as expected: with
capacitors high and fast devices the carrier sits lowest (2.281 GHz), and
with capacitors low and slow devices highest (2.486 GHz), both inside the
window. The high range's small-signal loop gain, which no row holds, is
lowest at fast_hot_low_supply (1.40), where the high range still gives
-4.05 dBm. Efficiency, a stretch row, stays unmet at every crossing (3.5 to
4.6 %). No block stopped working at a crossing, so no new row was added.

The power bench also ran its reference-tolerance rows at each crossing,
with iref at 90 and 110 uA. The lowest figures came at fast_hot_low_supply
with 90 uA: -4.98 dBm in the high range and -16.41 dBm in the low range.
The highest low-range power was -13.41 dBm (slow_cold_rc_typical, 110 uA).
