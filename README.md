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

Both segments of the device sit in one isolated p-well inside a deep n-well
on vdd, and the p-well is tapped to the source of segment A (sa). The body
then follows the source, so the threshold carries no body effect and the
source sits higher, which leaves the tail legs room at the source's troughs
at 1.62 V. The p-well's junction with the deep n-well lies from sa to vdd,
beside c2. It is lossy, and `make well-junction` shows what it costs.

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

Figures are from the CI run of 2026-12-21 on commit d98340b (`bash .ci/run`
in a fresh clone, 577 s of wall time): `signoff run signoff/mahos_core.toml`
ended SIGNOFF PASS and `signoff run signoff/mahos.toml` SIGNOFF PASS. CI in
a fresh clone of commit 6ca54b1 (575 s, both SIGNOFF PASS) printed the same
figures to the last digit. Every
binding row is met; the efficiency stretch row is printed as unmet and
gates nothing. The Netlist column says what was simulated. "Extracted" is the drawn
mahos_core, extracted with its parallel fingers merged, with the bench
drivers and the logic as kit-cell SPICE (signoff labels such rows "on the
schematic" because of those cells). "Schematic" benches instantiate the
core's blocks and simulate their schematics with the wiring estimates of
the synthesis input. "Model" rows come from the real-number model, whose
parameters the model bench takes from the extracted core at each corner.
Typical is tt, 1.8 V, 27 C and iref 100 uA; Worst names its corner.

| Row | Limit | Typical | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| core_p_high, dBm (drawn core alone) | at least -6 | -1.33 | -2.33 | slow_hot | extracted | met |
| carrier_typical, bursts passed | 3 | 3 | 3 | typical | extracted | met |
| carrier, bursts passed at every corner | 3 | 3 | 3 | every corner | extracted | met |
| p_high, dBm | at least -6 | -1.34 | -2.35 | slow_hot | extracted | met |
| p_low, dBm | -18 to -10 | -13.22 | -14.38 / -12.89 | slow_hot / fast_cold | extracted | met |
| frequency, GHz (high, low range) | 2.2 to 2.6 | 2.3854, 2.3936 | 2.2692 / 2.5202 | slow_hot high / fast_cold high | extracted | met |
| supply_current, high range, mA | at most 10 | 7.119 | 7.119 | typical | extracted | met |
| startup, t90 at 1.62 V, ns (high, low range) | at most 150 | 4.36, 5.47 | 7.81 | slow_hot, low range | extracted | met |
| yield_low_voltage, start at 39.8 mV, ns, 40 samples at -40 and 125 C | at most 200 | | 5.92 | slow_hot, 125 C, sample 3 | extracted | met, 80 of 80 start |
| efficiency (stretch), % | at least 8 | 5.74 | 5.74 | typical | extracted | unmet, in `signoff/pending` |
| startup_1v40 (stretch), ns | at most 150 | | 10.20 | slow_cold, 1.40 V, low range | extracted | met |
| p_high_iref_low, dBm (own row) | at least -6 | | -3.15 | slow_hot, iref 90 uA | extracted | met |
| p_low_iref_low, dBm (own row) | -18 to -10 | | -15.15 | slow_hot, iref 90 uA | extracted | met |
| carrier_iref_low, bursts passed (own row) | 3 | | 3 | slow_hot, iref 90 uA | extracted | met |
| p_low_iref_high, dBm (own row) | -18 to -10 | | -12.46 | fast_cold, iref 110 uA | extracted | met |
| supply_current_iref_high, mA (own row) | at most 10 | 7.802 | 7.802 | typical, iref 110 uA | extracted | met |
| supply_carrier, mA (own row) | at most 1 | 0.743 | 0.797 | slow_cold | extracted | met |
| freq_pull, % (own row) | at most 0.5 | 0.003 | 0.003 | typical, slow_hot, slow_cold | extracted | met |
| ready_lead, ns (own row) | at least 0 | 61.82 | 59.70 | slow_hot | extracted | met |
| loopgain_low (own row) | at least 1.5 | 2.515 | 2.053 | slow_hot | schematic | met |
| detector_signal, mV (own row) | at least 0 | | 54.89 | slow_hot | schematic | met |
| detector_quiet, mV, 40 samples (own row) | at least 0 | | 29.43 | fast_cold, sample 16 | schematic | met |
| detector_offset, 3 sigma, mV (own row) | -25 to 25 | | -17.86 to 15.20 | fast_cold | schematic | met |
| model_power, dB (model against transistors, worse range) | at most 1 | 0.046 | 0.072 | fast_cold | model and extracted | met |
| model_p_high, dBm (own row) | at least -6 | -1.38 | -2.33 | slow_hot | model | met |
| model_p_low, dBm (own row) | -18 to -10 | -13.25 | -14.40 / -12.99 | slow_hot / fast_cold | model | met |
| model_current, mA (own row) | at most 10 | 7.135 | 7.135 | typical | model | met |
| logic_bench, failed checks | 0 | 0 | | | RTL and routed netlist | met |
| logic_reset, unknown outputs | 0 | 0 | | | RTL and routed netlist | met |
| flow_violations | 0 | 0 | | | routed logic | met |
| slack_slow, ns (ss, 100 C, 1.60 V, 5% derate) | at least 0 | | 0.372 | | routed logic | met |
| slack_fast, ns (ff, -40 C, 1.95 V, 5% derate) | at least 0 | | 0.141 | | routed logic | met |

The drawn core passes the kit's KLayout DRC deck and Magic's full rules,
and LVS matches it to `spice/mahos_core.spice` (128 devices and the 11
ports). Four planted faults are caught in the CI run. c2 drawn at the sa-sb
unit's size fails LVS. Leg A drawn with 18 fingers a row instead of 35
fails `loopgain_low` at slow_hot (1.43 against 1.5). The mirror's reference
drawn on one side of its row only, in the layout and the schematic alike,
doubles every leg, and the model's high-range current then fails
`model_current` (13.56 mA against 10 mA). `ready` cleared on a single low
decision fails `logic_bench` (2 failed checks, on the RTL and on the routed
netlist). `signoff run --release` was not run on this commit.

Every bench drives the core's control inputs with the control logic's own
cells (buf_2 on `on_a`, nor2_1 on `on_b`, inv_1 on `low_on` and
`hold_rst`), and the core holds its leg switches' gates with local drivers
and gate capacitors, so the figures no longer depend on the cell that
drives it: an inv_1 on every control input moved p_high and p_low at
typical by 0.00 dB (`make drive-margin` of 2026-12-21 on commit a0abd48,
recorded in `layout/README.md`). Before that repair, the product's cells
cost p_high 0.66 dB at slow_hot.

The carrier bench bounds its step at 15 ps, chosen against a 5 ps run, and
prints each burst's settled power and frequency. In the CI run it reads
the three bursts (low, high, low range) at -13.25, -1.37 and -13.26 dBm at
typical, against the power bench's -13.22 and -1.34 dBm, and at -14.42,
-2.39 and -14.43 dBm at slow_hot, against -14.38 and -2.35 dBm: within
0.05 dB. Its frequencies lie 0.27 to 0.38% under the power bench's 5 ps
reading at both corners (2.3871, 2.3764 and 2.3847 GHz against 2.3936 and
2.3854 GHz at typical). t90 after `en` is 3.96, 4.13 and 4.37 ns at typical.
`ready` rises on the fourth clock edge after `en`, 65.3, 75.3 and 65.3 ns
after it for the bursts' clock phases, and falls 0.3 ns after `en` falls.

iref is 100 uA ± 10%. The rows that the reference moves at its ends are
held by the five own rows above, and `make reference-ends` (2026-12-21 on
commit a0abd48) ran the start-up, yield, detector and quiet benches once
with iref at 90 and 110 uA: t90 at 1.62 V at most 8.45 ns (slow_hot,
90 uA), every one of the 160 yield samples started within 6.49 ns, the detector's signal margin was
at least 48.14 mV (slow_hot, 110 uA), its quiet margin at least 24.61 mV
and its 3-sigma offset within -18.00 to 14.66 mV (fast_cold, 90 uA), with
no missed or false decision. Leg B was tried at 4.5 and 4.0 mA for more
margin at 90 uA and stays at 3.5 mA. Leg A, judged again on the corrected
benches, stays at 3.5 mA too: at 3.0 mA the low range settled at 37.96 mV
at slow_hot with 90 uA, under the 39.8 mV floor (`doc/failures.md`).

The decoupling's gate bars are fed at both ends and at every gap between
MIM columns. With the drawn feed's estimated resistance inserted into the
extraction, `make feed-check` (2026-12-21 on commit a0abd48) gave a supply
carrier of 0.772 mA at typical and 0.728 mA at fast_cold.

The coil is the specification's lumped model with Q = 10 at every corner.
The datasheet gives both ranges' power at slow_hot for coil Q from 7.5 to
12 (`make coil-quality`) and the frequency at slow_cold for capacitance
added at the coil pin (`make coil-pin`) and at slow_hot: the pin may carry
at most 100 fF beyond the benches' 50 fF estimate, with the isolated
p-well's whole junction counted.

The real-number model (`model/mahos_model.sv`) takes its parameters from the
model bench's runs at the extracted core's ports at each corner: the tank
with the tails off, the core's describing function from driven-gate runs
(the second with the gate's own second harmonic), the legs' currents and
the comparator's trip point. It stays within 0.08 dB of the transistors'
output power at every corner in the CI run. Its parameter files are
`model/params/CORNER.txt` (`make model-params` of 2026-12-21 on commit
a149475, the drawing of the present design), its long records (an OOK
pattern of 120 bursts and the supply sweep, `make model-records` of the same
day on commit a0abd48) are in
`doc/model_records.md`, and the datasheet, `doc/datasheet.md`, tells you
how to use it. The logic bench runs the RTL and the stock flow's routed
netlist of `mahos_ctrl` inside the model.

The start-up bench prints the envelope's overshoot over its final amplitude
and the time after which it stays within 1 dB of it. Every power window
opens after that time, and a bench whose window opens earlier fails. The
datasheet's start-up table gives both at every corner.

The synthesis's own simulation of the final embedding, at typical with the
wiring, the coil pin's 50 fF, the plate fringe of the drawn core and the
p-well junction that the extraction misses, gave
-0.86 dBm and -12.63 dBm at 2.383 and 2.397 GHz (`synth/embedding.report`);
the extracted core gives -1.34 and -13.22 dBm at 2.385 and 2.394 GHz (CI run of 2026-12-21 on commit d98340b). `doc/crossings.md` records
the crossing corners of the present design (`make crossings` of 2026-12-21
on commit a0abd48, every printed row met), and `doc/design_review.rst` the
review findings and their status.

## Use

You need the tools below on your PATH and the SKY130 PDK under `$PDK_ROOT`
(default `/opt/pdk`).

| Command | What it does |
|---|---|
| `make` | The main job: the synthesis check, the logic netlist, the drawn core (as `make layout`, skipped when it is up to date), then the whole circuit (carrier bench) and the power bench at the typical corner, with iref at 100, 90 and 110 uA, printing their figures (173 s in a fresh clone of commit 5882742) |
| `make layout` | Draws mahos_core in Magic, writes `build/layout/mahos_core.gds`, its merged extraction `build/layout/mahos_core.spice`, the decoupling's feed estimate `build/layout/mahos_core.feed` and the isolated p-well's geometry and resistance estimate `build/layout/mahos_core.well`, and redraws `doc/mahos_core_layout.png`. It builds into a new folder that replaces `build/layout` only when every step has passed, and a Tcl error in either Magic script stops it with that error |
| `make test` | Continuous integration: builds everything from source, runs the tests, draws the core, routes the control logic in the stock flow, then `signoff run` on `signoff/mahos_core.toml` and `signoff/mahos.toml`, and prints `signoff/pending` |
| `make synth` | The full embedding synthesis, which rewrites `synth/embedding.report` (about 15 minutes of wall time on four ngspice processes). `make synth-check` holds the netlists to the committed report within 2% |
| `make feed-check` | The power bench at typical and fast_cold on the merged extraction with the decoupling's estimated gate feed inserted (`bench/feed.toml`, outside CI, about 9 minutes); fails when supply_carrier exceeds 1 mA |
| `make well-junction` | The isolated p-well's junction (the kit's pw2dn model with the drawn area and perimeter and the p-well and deep n-well resistances of `build/layout/mahos_core.well`) inserted into copies of the merged extraction and of the power and loop-gain benches (`bench/well.toml`, outside CI, about 3 minutes); prints p_high, p_low, frequency and efficiency at slow_hot with iref at 100 and 90 uA, p_high beside its aim of -4 and -5 dBm, and the low-range loop gain at every corner, and fails when a figure misses the specification's limit |
| `make well-stack` | The largest forward voltage across every junction of the well stack over the power and start-up benches at slow_hot, fast_cold and at 1.98 V, with the junction inserted as for `make well-junction` (outside CI, about 6 minutes, three runs at a time); writes `doc/well_stack.md` and fails when a junction is forward biased by more than 0.3 V or a run fails |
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

`make` in a fresh clone of commit 5882742, with PDK_ROOT unset and an empty
HOME, drew the core and printed the typical figures (exit 0, 173 s,
2026-12-21).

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
| mahos | model | 4 | 144 s | 9.5 min | 20 |
| mahos | carrier (four corners and slow_hot at 90 uA) | 5 | 90 s | 7.2 min | 15 |
| mahos | power (four corners and the three reference ends) | 7 | 59 s | 6.1 min | 15 |
| mahos | startup | 5 | 32 s | 2.6 min | 10 |
| mahos | yield | 80 | 3 s | 3.2 min | 5 |
| mahos | detector | 1 | 43 s | 0.7 min | 6 |
| mahos | detector_quiet | 40 | 8 s | 4.5 min | 2 |
| mahos | loopgain | 4 | 1 s | 0.1 min | 2 |
| mahos | logic | 1 | 9 s | 0.2 min | 10 |
| mahos | flow (built by `make flow` before sign-off, 2 threads) | 1 | 59 s | 1.0 min | 10 |
| mahos | fault leg_a_fingers (loopgain) | 4 | 3 s | 0.1 min | |
| mahos | fault reference_one_side (layout, model at typical) | 1 | 173 s | 2.9 min | |
| mahos | fault ready_single_low (flow and logic) | 1 | 72 s | 1.2 min | |
| mahos_core | core | 3 | 18 s | 0.9 min | 10 |
| mahos_core | DRC, LVS, extraction | | 27 s | 1.0 min | |
| mahos_core | fault c2_size (layout and LVS) | 1 | 36 s | 0.6 min | |

The benches and checks add up to about 42 CPU-minutes (the flow's
2 threads counted twice), against the 120-minute budget. The two
configurations run side by side once the layout and the flow are built, and
`signoff run signoff/mahos.toml` took about 470 s of wall time (295 s of
benches and 173 s of faults, by its report). The whole CI run, with the
layout, the flow, the synthesis check and the tests, took 577 s. The
previous CI run (2026-12-21 on commit 0dd04f9, the body at vss) took
1299 s and about 100 CPU-minutes; every bench's runs are now 2 to 3 times
shorter. That run and this one were made on different sessions of the
machine, and no run of the old design was repeated on this one, so the
share of the body tie in the speed-up is not known. The carrier bench's
15 ps bound costs about three times the unbounded step on the same record
(`doc/failures.md`), which its bursts of 160 ns instead of 310 ns partly
pay for. The quiet bench (supply current with `en` low) has no row and is
not run by `signoff run`; its figures in the datasheet come from
`signoff sim`.

## Files

| Folder | Contents |
|---|---|
| spice/ | One subcircuit per block, the drawn core `mahos_core` and the top level `mahos` |
| layout/ | The drawing script of mahos_core, its merged extraction and picture scripts, the Magic runner that stops on a script error, the decoupling feed's network generator, the isolated p-well junction's insertion and their shared reader and writer of the merged extraction |
| bench/ | ngspice testbenches, their Tcl measurements, the coil model, the bench drivers, the crossings, feed-check and well-junction configurations, the model bench and its Icarus testbench, the logic bench and reset test with their runner, and the run stamp of the recorded targets |
| synth/ | Embedding synthesis, its input of wiring estimates and its report |
| rtl/ | Control logic and its netlist generator |
| model/ | The real-number SystemVerilog model, its parameter files of each corner (generated by the model bench) and its long records |
| flow/ | The control logic's stock-flow configuration, constraints, hooks and report reader |
| signoff/ | The sign-off configurations, the locked limits and the pending list |
| tests/ | Tests of the solver and the measurements, with their input cases, and the planted faults |
| doc/ | The datasheet with its generator and plots, the design review table, the design failures met, the crossings, the model's records and the layout picture |
