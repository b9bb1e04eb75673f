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

These results are those of the design with leg A at 3.0 mA. Leg A went to
3.5 mA afterwards, with the embedding synthesized again and the RF cluster
redrawn, and `make crossings` has not been run again on that design.

Every row that these benches print was met at every crossing. The power,
start-up and yield benches simulate the extracted mahos_core (merged
extraction of `make layout`); the loop-gain and detector benches simulate the
blocks' schematics with the wiring estimates of the synthesis input. The
yield bench ran its nominal sample at -40 and 125 C, and the quiet detector
bench its nominal sample only.

The power, start-up, yield and loop-gain figures come from `make crossings`
on commit e83cfdf (leg A at 3.0 mA), 2026-12-21. Its detector runs failed
there, because the detector decks did not yet include their blocks once the
configuration listed the drawn core alone, so the two detector benches were
run again with `make crossings CROSSING_BENCHES="detector detector_quiet"`
on commit cef675c, which changes only those decks.

| Figure | slow_cold_rc_typical | fast_hot_low_supply | slow_hot_rc_low | fast_cold_rc_high | Limit |
|---|---|---|---|---|---|
| p_high, dBm | -3.45 | -4.43 | -4.13 | -2.78 | at least -6 |
| p_low, dBm | -15.22 | -16.44 | -15.87 | -14.74 | -18 to -10 |
| Frequency, high and low range, GHz | 2.3652, 2.3798 | 2.3683, 2.3888 | 2.4958, 2.4655 | 2.2851, 2.2894 | 2.2 to 2.6 |
| Supply current, high range, mA | 6.446 | 6.547 | 6.482 | 6.761 | at most 10 (typical only) |
| Carrier current in the supply, mA | 0.734 | 0.648 | 0.700 | 0.733 | at most 1 |
| Frequency pull, % | 0.003 | 0.003 | 0.003 | 0.003 | at most 0.5 |
| Start-up t90 at 1.62 V, ns (worse range) | 3.18 | 3.71 | 3.77 | 2.99 | at most 150 |
| Start-up t90 at 1.40 V, ns (worse range) | 6.06 | 6.92 | 6.60 | 5.51 | at most 150 (stretch) |
| Yield start, low range, ns | 2.60 | 2.96 | 3.13 | 1.20 | at most 200 |
| Low-range loop gain | 2.29 | 1.79 | 1.99 | 2.53 | at least 1.5 |
| Detector signal margin, mV | 82.68 | 58.64 | 67.48 | 75.43 | at least 0 |
| Detector quiet margin, mV | 45.10 | 49.04 | 42.25 | 52.66 | at least 0 |

The extremes of frequency move with the passives, as expected: with
capacitors high and fast devices the carrier sits lowest (2.285 GHz), and
with capacitors low and slow devices highest (2.496 GHz), both inside the
window. Efficiency, a stretch row, stays unmet at every crossing (3.4 to
4.3 %). No block stopped working at a crossing, so no new row was added.
