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

RESULTS_TABLE

## Use

You need the tools below on your PATH and the SKY130 PDK under `$PDK_ROOT`
(default `/opt/pdk`).

| Command | What it does |
|---|---|
| `make` | The main job: the synthesis check, the logic netlist, then the whole circuit (carrier bench) and the power bench at the typical corner, printing their figures |
| `make test` | Continuous integration: builds everything from source, runs the tests, then `signoff run signoff/mahos.toml` whole, and prints `signoff/pending` |
| `make synth` | The full embedding synthesis, which rewrites `synth/embedding.report` (15 minutes of wall time on two ngspice processes, 27 CPU-minutes) |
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

CPU_TABLE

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
