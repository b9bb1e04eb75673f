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
       │ coil      │ c2                 │ decoupling, 131 pF
       │ Q = 10    │                    │ (MOS under MIM, to vss)
 coil ─┴─┬── c1 ───┴── sa ◄── leg A ◄──┐
         │             │               │
         │        sa–sb MIM            │   tail_mirror ◄── iref
         │             │               │
         │             sb ◄── leg B ◄──┘   (leg B and its range trim
         │                                  in the high range only)
         │
         ├── cc ──┬── rfout ── pad ── 50 ohm
         │        └── cl_low ── switch (low range)
         │
         └── ctap ── peak_detector ── det ──┐
                          replica ── ref ───┴── latch_comparator ── cmp ── mahos_ctrl ── ready
                                                     ▲ clk                    ▲ en, range_hi, clk, rst_n
```

The analog blocks and the decoupling form one drawn cell, mahos_core
(`layout/mahos_core.tcl`, 248.8 um by 251.7 um). The pad's 150 fF and the
control logic sit outside it, in the top level `mahos`. The decoupling holds
the carrier's return inside the core: the load current and cl_low's current
reach vdd through it instead of through the supply pin.

![mahos_core layout](doc/mahos_core_layout.png)

The picture is drawn by `layout/plot.py` from the GDS that `make layout`
writes, and `layout/README.md` describes the floorplan, the ports and the
supply straps.

## Results

Figures are from the CI run of 2026-12-21 on commit 096c251 (`bash .ci/run`
in a fresh clone, 1455 s of wall time): `signoff run signoff/mahos_core.toml`
ended SIGNOFF PASS and `signoff run signoff/mahos.toml` SIGNOFF PASS. Every
binding row is met; the efficiency stretch row is printed as unmet and
gates nothing. The Netlist column says what was simulated. "Extracted" is the drawn
mahos_core, extracted with its parallel fingers merged, with the bench
drivers and the logic as kit-cell SPICE (signoff labels such rows "on the
schematic" because of those cells). "Schematic" benches instantiate the
core's blocks and simulate their schematics with the wiring estimates of
the synthesis input. "Model" rows come from the real-number model, whose
parameters the model bench takes from the extracted core at each corner.
Typical is tt, 1.8 V, 27 C; Worst names its corner.

| Row | Limit | Typical | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| core_p_high, dBm (drawn core alone) | at least -6 | -2.49 | -4.84 | slow_hot | extracted | met |
| carrier_typical, bursts passed | 3 | 3 | 3 | typical | extracted | met |
| carrier, bursts passed at every corner | 3 | 3 | 3 | every corner | extracted | met |
| p_high, dBm | at least -6 | -2.48 | -4.86 | slow_hot | extracted | met |
| p_low, dBm | -18 to -10 | -13.74 | -16.18 / -12.76 | slow_hot / fast_cold | extracted | met |
| frequency, GHz (high, low range) | 2.2 to 2.6 | 2.3789, 2.3768 | 2.2642 / 2.5097 | slow_cold low / fast_cold low | extracted | met |
| supply_current, high range, mA | at most 10 | 7.116 | 7.116 | typical | extracted | met |
| startup, t90 at 1.62 V, ns (high, low range) | at most 150 | 4.41, 2.59 | 4.41 | typical, high range | extracted | met |
| yield_low_voltage, start at 39.8 mV, ns, 40 samples at -40 and 125 C | at most 200 | | 4.03 | slow_hot, 125 C, sample 36 | extracted | met, 80 of 80 start |
| efficiency (stretch), % | at least 8 | 4.41 | 4.41 | typical | extracted | unmet, in `signoff/pending` |
| startup_1v40 (stretch), ns | at most 150 | | 7.18 | slow_cold, 1.40 V | extracted | met |
| supply_carrier, mA (own row) | at most 1 | 0.771 | 0.772 | slow_cold | extracted | met |
| freq_pull, % (own row) | at most 0.5 | 0.003 | 0.003 | every corner | extracted | met |
| ready_lead, ns (own row) | at least 0 | 63.06 | 57.77 | slow_hot | extracted | met |
| loopgain_low (own row) | at least 1.5 | 2.277 | 1.726 | slow_hot | schematic | met |
| detector_signal, mV (own row) | at least 0 | | 54.89 | slow_hot | schematic | met |
| detector_quiet, mV, 40 samples (own row) | at least 0 | | 26.66 | fast_cold, sample 31 | schematic | met |
| detector_offset, 3 sigma, mV (own row) | -25 to 25 | | -13.99 to 12.27 | fast_cold | schematic | met |
| model_power, dB (model against transistors, worse range) | at most 1 | 0.014 | 0.081 | slow_hot | model and extracted | met |
| model_p_high, dBm (own row) | at least -6 | -2.50 | -4.96 | slow_hot | model | met |
| model_p_low, dBm (own row) | -18 to -10 | -13.74 | -16.17 / -12.85 | slow_hot / fast_cold | model | met |
| model_current, mA (own row) | at most 10 | 7.09 | 7.09 | typical | model | met |
| logic_bench, failed checks | 0 | 0 | | | RTL and routed netlist | met |
| logic_reset, unknown outputs | 0 | 0 | | | RTL and routed netlist | met |
| flow_violations | 0 | 0 | | | routed logic | met |
| slack_slow, ns (ss, 100 C, 1.60 V, 5% derate) | at least 0 | | 0.372 | | routed logic | met |
| slack_fast, ns (ff, -40 C, 1.95 V, 5% derate) | at least 0 | | 0.141 | | routed logic | met |

The drawn core passes the kit's KLayout DRC deck and Magic's full rules,
and LVS matches it to `spice/mahos_core.spice` (118 devices and the 11
ports, as signoff counts them). Four planted faults are caught in the CI
run. c2 drawn at the sa-sb unit's size fails LVS. Leg A drawn with 18
fingers a row instead of 35 fails `loopgain_low` at slow_hot (1.28 against
1.5). The mirror's reference drawn on one side of its row only, in the
layout and the schematic alike, doubles every leg, and the model's
high-range current then fails `model_current` (13.66 mA against 10 mA).
The error row alone would not catch it: a `signoff sim` of the model bench
at typical on a patched copy of the 3.0 mA design gave 0.12 dB of error,
because the model follows the faulty circuit. `ready` cleared on a single
low decision fails `logic_bench` (2 failed checks, on the RTL and on the
routed netlist).

Leg A carries 3.5 mA. At 3.0 mA the low range's bursts in the carrier bench
settled at 38.99 and 38.98 mV at slow_hot, just under the 39.8 mV floor at
which the carrier counts as started; at 3.5 mA, with the embedding
synthesized again and the RF cluster redrawn on a wider pitch for its larger
capacitors, they settle at 44.08 and 44.21 mV (`doc/failures.md` gives the attempts).

In the carrier run at typical (`signoff sim` of 2026-12-21 on branch bench,
with the 50 fF coil pin and the step bounded at 15 ps), the three bursts
reach 58.5, 215.9 and 58.4 mV at rfout, or -14.76, -3.48 and -14.78 dBm at
2.338, 2.346 and 2.337 GHz over the power bench's window, with t90 of 3.03,
3.34 and 2.35 ns after `en`. `ready` rises on the fourth clock edge after
`en`, 65.3, 75.3 and 65.3 ns after it for the bursts' clock phases, and
falls 0.3 ns after `en` falls.

The real-number model (`model/mahos_model.sv`) takes its parameters from the
model bench's runs at the extracted core's ports at each corner: the tank
with the tails off, the core's describing function from driven-gate runs
(the second with the gate's own second harmonic), the legs' currents and
the comparator's trip point. It stays within 0.09 dB of the transistors'
output power at every corner, and within 0.04 dB from 1.62 to 1.98 V at
typical. Its parameter files are `model/params/CORNER.txt`, its long
records (an OOK pattern of 120 bursts, all passing, and the supply sweep)
are in `doc/model_records.md`, and the datasheet, `doc/datasheet.md`,
tells you how to use it. The logic bench runs the RTL and the stock flow's
routed netlist of `mahos_ctrl` inside the model.

`signoff run --release` was run once on each configuration in the CI
clone of commit 096c251, after the CI run. Both ended SIGNOFF PASS:
`signoff/mahos_core.toml` with DRC, LVS, extraction, core_p_high and its
fault, and `signoff/mahos.toml` with 26 of 26 rows and 3 of 3 faults. The
efficiency stretch row is printed as unmet (4.41 % against 8 %) and gates
nothing.

The start-up bench prints the envelope's overshoot over its final amplitude
and the time after which it stays within 1 dB of it. Every power window
opens after that time, and a bench whose window opens earlier fails.

| Corner, supply | High range overshoot, dB | High range settles, ns | Low range overshoot, dB | Low range settles, ns |
|---|---|---|---|---|
| typical, 1.62 V | 3.23 | 24.37 | 1.05 | 7.18 |
| slow_hot, 1.62 V | 3.19 | 29.74 | 0.88 | 3.75 |
| slow_cold, 1.62 V | 3.71 | 22.49 | 1.38 | 10.45 |
| fast_cold, 1.62 V | 3.33 | 20.30 | 1.16 | 7.21 |
| slow_cold, 1.40 V | 1.49 | 19.29 | 0.75 | 5.12 |

The synthesis's own simulation of the final embedding, at typical with the
wiring and plate fringe of the drawn core, gave -1.46 dBm and -12.61 dBm at
2.388 and 2.392 GHz (`synth/embedding.report`); the extracted core gives
-2.48 and -13.74 dBm. `doc/crossings.md` records the crossing corners of
the design with leg A at 3.0 mA, which have not been run again, and
`doc/design_review.rst` the review findings and their status.

## Use

You need the tools below on your PATH and the SKY130 PDK under `$PDK_ROOT`
(default `/opt/pdk`).

| Command | What it does |
|---|---|
| `make` | The main job: the synthesis check, the logic netlist, the drawn core (as `make layout`, skipped when it is up to date), then the whole circuit (carrier bench) and the power bench at the typical corner, printing their figures |
| `make layout` | Draws mahos_core in Magic, writes `build/layout/mahos_core.gds`, its merged extraction `build/layout/mahos_core.spice` and the decoupling's feed estimate `build/layout/mahos_core.feed`, and redraws `doc/mahos_core_layout.png`. It builds into a new folder that replaces `build/layout` only when every step has passed, and a Tcl error in either Magic script stops it with that error |
| `make test` | Continuous integration: builds everything from source, runs the tests, draws the core, routes the control logic in the stock flow, then `signoff run` on `signoff/mahos_core.toml` and `signoff/mahos.toml`, and prints `signoff/pending` |
| `make synth` | The full embedding synthesis, which rewrites `synth/embedding.report` (about 15 minutes of wall time on four ngspice processes). `make synth-check` holds the netlists to the committed report within 2% |
| `make feed-check` | The power bench at typical and fast_cold on the merged extraction with the decoupling's estimated gate feed inserted (`bench/feed.toml`, outside CI, about 9 minutes); fails when supply_carrier exceeds 1 mA |
| `make crossings` | Each block's shortest bench at the four crossing corners of `bench/crossings.toml`, outside CI (about 30 CPU-minutes); the logs stay in `build/crossings` |
| `make drive-margin` | The power bench at typical with the product's control cells and with an inv_1 on every control input, outside CI; prints p_high and p_low of both and fails when either moves by more than 0.1 dB (needs `make layout` first) |
| `make logic` | Synthesizes the control logic and rewrites `spice/mahos_ctrl.spice` |
| `make flow` | Places and routes the control logic in the stock OpenROAD flow (sky130hd, slow and fast corners) into `build/flow`; `tclsh flow/report.tcl build/flow` prints its figures |
| `make model-params` | Runs the model bench at every corner and copies each corner's parameter file to `model/params/` (about 7 minutes of wall time on four ngspice processes; builds the layout first when it is missing or out of date) |
| `make model-records` | Long runs of the real-number model outside CI: 120 random OOK bursts on the typical parameters, and the model bench at typical from 1.62 to 1.98 V; writes `doc/model_records.md` and `doc/model_ook.txt` (about 7 minutes of wall time, five cores for the sweep) |
| `make coil-quality` | The power bench at slow_hot with coil Q of 7.5, 8.5, 10 and 12, two runs at a time; writes `doc/coil_quality.md` (outside CI, needs `make layout` first) |
| `make coil-pin` | The power bench at slow_cold with 0, 50, 100 and 150 fF added at the coil pin, two runs at a time; writes `doc/coil_pin.md` (outside CI, needs `make layout` first) |
| `make reference-ends` | The start-up, yield, detector, detector_quiet and quiet benches with iref at 90 and 110 uA, outside CI (about 60 CPU-minutes on eight cores); the logs stay in `build/reference_ends` |
| `make datasheet RUN_DATE=... RUN_COMMIT=...` | Rewrites the tables and plots of `doc/datasheet.md` from the run folders `build/signoff/mahos` and `build/signoff/mahos_core` (outside CI) |

`signoff` is the project's sign-off command. It runs every bench at the
corners and mismatch samples of a configuration and holds each figure to the
specification's limit; for the drawn core it also runs DRC, LVS and the
extraction. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints.

## Tools

| Tool | Used for |
|---|---|
| signoff | Sign-off of every specification row, DRC and LVS (installed on the machine, not part of the project) |
| ngspice 45 | Every circuit simulation, with the PDK's combined models |
| Magic 8.3 | Drawing mahos_core from the PDK's device generators, and its merged extraction |
| KLayout's Python module | The layout picture |
| Yosys with read_slang | Synthesis of the control logic to sky130_fd_sc_hd |
| OpenROAD flow scripts with OpenROAD 26Q2 and KLayout 0.30 | Placement, routing, timing and DRC of the control logic |
| Icarus Verilog 13 | The real-number model, the logic bench and the reset test |
| Python 3 with Debian's python3-matplotlib (`/usr/bin/python3`) | The datasheet's plots; its tables and test need only the standard library |
| tclsh 8.6 with tcltest | Embedding synthesis, measurements and the tests |
| GNU make, git | Build and CI |

## CPU time of each bench

Time of each run in the CI run above, from the run folders' file times,
where up to eight single-threaded runs shared eight cores, so each is close
to the run's CPU time. The bench's `minutes` in the configuration is the
time-out of one run.

| Configuration | Bench | Runs | Longest run | All runs | minutes |
|---|---|---|---|---|---|
| mahos | model | 4 | 363 s | 23.6 min | 20 |
| mahos | carrier | 4 | 183 s | 10.2 min | 9 |
| mahos | power | 4 | 122 s | 7.4 min | 15 |
| mahos | startup | 5 | 93 s | 7.3 min | 10 |
| mahos | yield | 80 | 33 s | 9.6 min | 5 |
| mahos | detector | 1 | 87 s | 1.4 min | 6 |
| mahos | detector_quiet | 40 | 21 s | 9.9 min | 2 |
| mahos | loopgain | 4 | 2 s | 0.1 min | 2 |
| mahos | logic | 1 | 18 s | 0.3 min | 10 |
| mahos | flow (built by `make flow` before sign-off, 2 threads) | 1 | 134 s | 2.2 min | 10 |
| mahos | fault leg_a_fingers (loopgain) | 4 | 6 s | 0.1 min | |
| mahos | fault reference_one_side (layout, model at typical) | 1 | 417 s | 7.0 min | |
| mahos | fault ready_single_low (flow and logic) | 1 | 172 s | 2.9 min | |
| mahos_core | core | 3 | under 78 s | under 3.9 min | 10 |
| mahos_core | DRC, LVS, extraction | | 64 s | 2.4 min | |
| mahos_core | fault c2_size (layout and LVS) | 1 | 70 s | 1.2 min | |

The benches and checks add up to about 88 CPU-minutes, against the
120-minute budget. The whole CI run, with the layout, the flow, the
synthesis check and the tests, took 1455 s of wall time. The first
landing's signoff run took 166 CPU-minutes on the schematic alone; the quiet
detector samples now run without the carrier ramp, the yield run stops
after 40 ns once a start is shown, the power and start-up bursts are 150 ns,
and the extracted core merges parallel fingers, which leaves 81 devices
instead of 1586. The model bench is the longest run: two driven runs of
about 1 us each and the two transistor bursts.

## Files

| Folder | Contents |
|---|---|
| spice/ | One subcircuit per block, the drawn core `mahos_core` and the top level `mahos` |
| layout/ | The drawing script of mahos_core, its merged extraction and picture scripts, the Magic runner that stops on a script error, and the decoupling feed's network generator |
| bench/ | ngspice testbenches, their Tcl measurements, the coil model, the bench drivers, the crossings and feed-check configurations, the model bench and its Icarus testbench, and the logic bench and reset test with their runner |
| synth/ | Embedding synthesis, its input of wiring estimates and its report |
| rtl/ | Control logic and its netlist generator |
| model/ | The real-number SystemVerilog model, its parameter files of each corner (generated by the model bench) and its long records |
| flow/ | The control logic's stock-flow configuration, constraints, hooks and report reader |
| signoff/ | The sign-off configurations, the locked limits and the pending list |
| tests/ | Tests of the solver and the measurements, with their input cases, and the planted faults |
| doc/ | The datasheet with its generator and plots, the design review table, the design failures met, the crossings, the model's records and the layout picture |
