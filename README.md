# Mahos

Mahos is a 2.4 GHz on-off-keyed carrier oscillator for SKY130. It drives the
50 ohm feedback channel of an isolated gate driver across an on-package
transformer, delivering at least -6 dBm in its high range. `en` keys the
carrier directly, `range_hi` selects one of two output ranges, and `ready`
reports that the carrier is up. The supply is 1.62 to 1.98 V and the
temperature -40 to 125 C, with no trimming.

The core is a single nfet_01v8 in a common-drain Colpitts with a lossy Pi
embedding and the load at the gate. The embedding is synthesized by the
large-signal Y-parameter method: a load-pull of the device in ngspice, Y-parameters
at the optimum, the optimum voltage ratio, the finite-Q Pi equations over all
eight L/C choices, and a two-particle swarm that refines the ratio on
simulated output power.

```
 vdd ──┬───────────┬────────────────────┬──────────── drains of MA, MB
       │ coil      │ c2                 │ decoupling
       │ Q = 10    │                    │
 coil ─┴─┬── c1 ───┴── sa ◄── leg A ◄──┐
         │             │               │
         │        sa–sb MIM            │   tail_mirror ◄── iref
         │             │               │
         │             sb ◄── leg B ◄──┘   (leg B and its range trim
         │                                  in the high range only)
         │
         ├── cc ──┬── rfout ── 50 ohm
         │        ├── pad (no cl MIM in this embedding)
         │        └── cl_low ── switch (low range)
         │
         └── ctap ── peak_detector ── det ──┐
                          replica ── ref ───┴── latch_comparator ── cmp ── mahos_ctrl ── ready
                                                     ▲ clk                    ▲ en, range_hi, clk, rst_n
```

## Results

All figures are from the schematic (no layout is drawn yet), in the
`signoff run signoff/mahos.toml` of the CI run of 2026-12-20 on commit
c6d5c17 (`bash .ci/run` in a fresh clone). The CI runs of 2026-12-20 on
commits 5be3fe8 and 96e01dc gave the same figures, value for value. The Where column names the
corner of the worst figure; the Typical column is the typical corner (tt,
1.8 V, 27 C).

| Row | Limit | Typical | Worst | Where | Status |
|---|---|---|---|---|---|
| carrier_typical, bursts passed | 3 | 3 | 3 | typical | met |
| carrier, bursts passed at every corner | 3 | 3 | 3 | all four corners | met |
| p_high, dBm | at least -6 | -3.32 | -5.18 | slow_hot | met |
| p_low, dBm | -18 to -10 | -13.74 | -15.44 / -12.86 | slow_hot / fast_cold | met |
| frequency, GHz (high, low range) | 2.2 to 2.6 | 2.3996, 2.3782 | 2.2538 / 2.5429 | slow_hot low / fast_cold high | met |
| supply_current, high range, mA | at most 10 | 6.224 | 6.224 | typical | met |
| startup, t90 at 1.62 V, ns (high, low range) | at most 150 | 2.52, 2.75 | 3.67 | slow_hot, low range | met |
| yield_low_voltage, start at 39.8 mV, ns, 40 samples at -40 and 125 C | at most 200 | | 3.36 | slow_hot, 125 C, sample 10 | met, 80 of 80 start |
| efficiency (stretch), % | at least 8 | 4.16 | 4.16 | typical | unmet, in `signoff/pending` |
| startup_1v40 (stretch), ns | at most 150 | | 5.90 | slow_cold, 1.40 V | met |
| loopgain_low (own row) | at least 1.5 | 2.156 | 1.685 | slow_hot | met |
| freq_pull, % (own row) | at most 0.5 | 0.214 | 0.222 | fast_cold | met |
| ready_lead, ns (own row) | at least 0 | 62.69 | 60.13 | slow_hot | met |
| detector_signal, mV (own row) | at least 0 | | 54.49 | slow_hot | met |
| detector_quiet, mV, 40 samples (own row) | at least 0 | | 27.01 | fast_cold, sample 11 | met |
| detector_offset, 3 sigma, mV (own row) | -25 to 25 | | -12.87 to 13.25 | fast_cold | met |
| model_power, logic_bench, logic_reset, flow rows | | | | | not built yet, in `signoff/pending` |

In the carrier run at typical, the three bursts reach 63.4, 208.4 and
62.6 mV at rfout, with t90 of 3.65, 3.18 and 2.75 ns after `en`; `ready`
rises 65.2 ns after `en` in each burst and falls 0.29 ns after `en` falls.
The synthesis's own simulation of the final embedding, at typical, gave
-3.39 dBm and -13.78 dBm at 2.399 and 2.379 GHz, where the lossy Pi
equations predict -1.48 dBm at the load for it (`synth/embedding.report`).

## Use

You need the tools below on your PATH and the SKY130 PDK under `$PDK_ROOT`
(default `/opt/pdk`).

| Command | What it does |
|---|---|
| `make` | The main job: the synthesis check, the logic netlist, then the whole circuit (carrier bench) and the power bench at the typical corner, printing their figures |
| `make test` | Continuous integration: builds everything from source, runs the tests, then `signoff run signoff/mahos.toml` whole, and prints `signoff/pending` |
| `make synth` | The full embedding synthesis, which rewrites `synth/embedding.report` (15 to 17 minutes of wall time on two ngspice processes, 27 to 30 CPU-minutes). Two runs on 2026-12-20 gave load-pull figures that differ in the fourth digit, and final MIM values within 0.3% of each other; `make synth-check` holds the netlists to the committed report within 2% |
| `make logic` | Synthesizes the control logic and rewrites `spice/mahos_ctrl.spice` |

`signoff` is the project's sign-off command. It runs every bench at the
corners and mismatch samples of `signoff/mahos.toml` and holds each figure to
the specification's limit. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`, which CI prints.

## Tools

| Tool | Used for |
|---|---|
| signoff | Sign-off of every specification row (installed on the machine, not part of the project) |
| ngspice 45 | Every circuit simulation, with the PDK's combined models |
| Yosys with read_slang | Synthesis of the control logic to sky130_fd_sc_hd |
| tclsh 8.6 with tcltest | Embedding synthesis, measurements and the tests |
| GNU make, git | Build and CI |

## CPU time of each bench

Wall time of each run in the CI run above, where eight single-threaded
ngspice runs shared eight cores, from the run folders' file times; each is
close to the run's CPU time. The bench's `minutes` in `signoff/mahos.toml`,
the time-out of one run, is about four times its longest run.

| Bench | Runs | Typical run | Longest run | All runs | minutes |
|---|---|---|---|---|---|
| carrier | 4 | 221 s | 247 s | 878 s | 15 |
| power | 4 | 233 s | 243 s | 946 s | 15 |
| startup | 5 | 138 s (1.62 V) | 150 s | 700 s | 10 |
| yield | 80 | | 64 s | 4271 s | 5 |
| loopgain | 4 | 2 s | 2 s | 8 s | 2 |
| detector | 41 | | 81 s | 3134 s | 6 |

The whole CI run took 1348 s of wall time, of which `signoff run` took
1336 s.

## Files

| Folder | Contents |
|---|---|
| spice/ | One subcircuit per block, and the top level `mahos` |
| bench/ | ngspice testbenches, their Tcl measurements, the coil model and the bench drivers |
| synth/ | Embedding synthesis and its report |
| rtl/ | Control logic and its netlist generator |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| tests/ | Tests of the solver and the measurements, with their input cases |
| doc/ | The design review table and the design failures met |
