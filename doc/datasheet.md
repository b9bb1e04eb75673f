# Mahos datasheet

Mahos is a 2.4 GHz on-off-keyed carrier oscillator for SKY130. It drives the
50 ohm feedback channel of an isolated gate driver across an on-package
transformer and delivers at least -6 dBm in its high range. `en` keys the
carrier directly, `range_hi` selects one of two output ranges, and `ready`
tells you that the carrier is up. It runs from 1.62 to 1.98 V between -40
and 125 C with no trimming.

The core is a single nfet_01v8 in a common-drain Colpitts with a lossy Pi
embedding and the load at the gate. The device is split into two segments,
each with its own tail leg, in one isolated p-well whose body is tied to
segment A's source. Leg A runs in both ranges and leg B in the high
range only. A capacitive transformer in cap_mim_m3_1 matches the gate to
50 ohm at `rfout`, and in the low range a switched MIM shunt at `rfout`
lightens the gate load. A diode peak detector on a tap of the gate and a
latched comparator, clocked by `clk`, tell the control logic whether the
carrier is present.

## Block diagram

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

The analog blocks and the decoupling form the drawn cell mahos_core. The top
level `mahos` adds the control logic `mahos_ctrl` and the 150 fF estimate of
the `rfout` pad. The coil is off chip.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V. The coil's far end returns here |
| vss | supply | Ground and the only substrate tie |
| en | input | Keys the carrier, high for on |
| range_hi | input | High for the high range, low for the low range |
| clk | input | Detector and control clock, 50 MHz |
| rst_n | input | Asynchronous reset of the control logic, active low |
| iref | input | Reference current of 100 uA ± 10% into the pin, which sits at 0.74 to 0.81 V |
| coil | analog | Gate end of the coil, 2.489 nH with Q of at least 10 at every temperature, whose other end goes to vdd; no diode to vdd |
| rfout | output | Carrier into the 50 ohm channel |
| ready | output | High while the carrier is up |

The logic inputs swing between vss and vdd. The control logic drives the
core's leg switches, range switch and detector reset with its own kit cells
(buf_2, nor2_1 and two inv_1), and the core holds the leg switches' gates
with local drivers and gate capacitors, so each control input of the core is
a small CMOS load (about 5 fF on `on_a` and `on_b`). Every bench drives the
core's control inputs with the same cells, and feeds `en`, `range_hi`, `clk`
and `rst_n` through 100 ohm and kit inverters, the supply through 0.2 ohm
and 0.5 nH, and `iref` from a source at the supply. Every binding row holds
with `iref` at 90 and 110 uA as well as at 100 uA.

| Supply current | Conditions | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| High range, carrier running | every corner | 6.919 | 7.119 | 7.260 | mA | CI run of 2026-12-21 on commit d98340b |
| Low range, carrier running | every corner | 3.525 | 3.625 | 3.701 | mA | same run, power bench |
| `en` low, clock running, `iref` included | every corner | 156.1 | 164.0 | 169.6 | uA | quiet bench, `signoff sim` of 2026-12-21 on commit dc3351e |
| `en` low, with `iref` at 90 and 110 uA | every corner | 142.6 | | 182.7 | uA | `make reference-ends` of 2026-12-21 on commit a0abd48 |

The `iref` pin's voltage is the compliance that the reference source must
meet: 0.75 to 0.80 V at 100 uA and 0.74 to 0.81 V from 90 to 110 uA over
the corners (the same quiet bench runs).

## The coil

The coil is the specification's lumped model, outside the drawn core: it
connects from the `coil` pin to vdd, and the benches simulate it as
2.489 nH with Q = 10 at 2.4 GHz at every temperature, with 50 fF at the
`coil` pin for its connection (a short top-metal feed to a coil beside the
macro, with the coil's inner terminal). The coil must hold Q of at least 10
at 125 C. A metal coil's resistance rises by about a third from 30 to
125 C, and the output falls with Q. The power bench at slow_hot gave these
figures (`make coil-quality` of 2026-12-21 on commit a149475, record "Coil
Q at slow_hot" in `doc/coil_quality.md`):

| Coil Q | p_high, dBm | p_low, dBm |
|---|---|---|
| 7.5 | -4.33 | -17.11 |
| 8.5 | -3.36 | -15.76 |
| 10 | -2.35 | -14.38 |
| 12 | -1.49 | -13.26 |

Both ranges started at every Q of the sweep. The rows of the
specification are signed off with Q = 10, so that stays the coil's
requirement.

The gate sits at vdd and swings above it by the carrier's amplitude, about
0.9 V once settled (the model bench's gate amplitude in the high range) and
more during the high range's start-up overshoot, so the `coil` pin takes no
diode to vdd. An ESD diode there would clamp the carrier.

Capacitance at `coil` beyond the 50 fF lowers the carrier and the output.
At slow_cold, where the carrier is slowest, the high range runs at
2.2805 GHz with the 50 fF alone, 2.2542 GHz with 50 fF added, 2.2290 GHz
with 100 fF added and 2.2047 GHz with 150 fF added, 4.7 MHz above the
specification's 2.2 GHz, and p_high falls from -1.51 to -1.96 dBm
(`make coil-pin` of 2026-12-21 on commit a149475, record "Coil pin
capacitance at slow_cold" in `doc/coil_pin.md`). With the body on its
source the carrier now sits lowest at slow_hot, not at slow_cold: there the
power bench's lowest reading (the high range, with iref at 90 uA) is
2.2162 GHz with 100 fF added, 2.2040 GHz with 125 fF added and 2.1920 GHz,
under the window, with 150 fF added, while p_high with iref at 90 uA is
-3.47, -3.55 and -3.64 dBm (`signoff sim signoff/mahos.toml power --corner
slow_hot --at coil_pin_added=...` of 2026-12-21 on commit a0abd48). Those
runs hold only the part of the isolated p-well's junction that Magic
extracts; the whole junction lowers the carrier by a further 0.4% at
slow_hot (Drawn core, The junction run). 2.2162 GHz less 0.4% is
2.207 GHz, inside the window, while 2.2040 GHz less 0.4% is 2.195 GHz, under
it. The pin can therefore carry at most 100 fF beyond the estimate, 150 fF
in all, and the limit is the frequency window, not the output power.

## Operation

### Keying the carrier

You key the carrier with `en`. `en` switches leg A on directly, and leg B
with it when `range_hi` is high, so the enable edge is never resampled by the
clock. The carrier reaches 90% of its final amplitude a few nanoseconds
after `en` rises (the t90 rows below). When `en` falls, both legs switch off
and the detector's hold node is reset.

### Selecting the range

| range_hi | Legs | rfout shunt | Output power |
|---|---|---|---|
| 1 | A and B, with the range trim | off | -6 dBm or more |
| 0 | A | on | -18 to -10 dBm |

Change `range_hi` only while `en` is low. Every bench changes it between
bursts, and a change during a burst has not been simulated.

### Carrier ready

The comparator decides once per clock period whether the detector's output
is above its threshold, which a replica of the detector sets from `iref`. The
control logic captures each decision on the falling edge of `clk`, half a
period away from the comparator's own change. `ready` rises after two
consecutive high decisions, and decisions count only once `en` has been
high for two rising edges. `ready` therefore rises on the fourth rising edge
of `clk` after `en` at the earliest (60 to 80 ns at 50 MHz). Two
consecutive low decisions clear it.

While `en` is low, the decision history, the count of edges since `en` and
`ready` itself are held clear. `ready` therefore falls as soon as `en`
falls, and it never carries over from one burst into the next, however short
the gap.

<!-- generated ready: written by doc/datasheet.py from build/signoff/mahos and build/signoff/mahos_core of the CI run of 2026-12-21 on commit d98340b, edit the script instead -->
In the carrier bench of the CI run of 2026-12-21 on commit d98340b, `ready` rose 65.2 to 75.6 ns after `en` and fell 0.20 to 0.45 ns after `en` fell, over 12 bursts at 4 corners.
<!-- end of generated ready -->

### Reset and clock

`rst_n` low clears the control logic and holds `ready` low. It does not
touch the keying path, so the carrier follows `en` even during reset. With
`clk` stopped, no decision is made. `ready` then cannot rise, and it keeps
its state until `en` falls, while the carrier still follows `en`.

## Electrical characteristics

Typical is the tt process at 1.8 V and 27 C. Each row is judged at the
corners below unless its conditions name others.

| Corner | Process | Supply, V | Temperature, C | Resistors and capacitors |
|---|---|---|---|---|
| typical | tt | 1.8 | 27 | typical |
| slow_hot | ss | 1.62 | 125 | high |
| slow_cold | ss | 1.62 | -40 | high |
| fast_cold | ff | 1.98 | -40 | low |

The Source column gives what was simulated. "Extracted" is the drawn
mahos_core, extracted with its parallel fingers merged, which every
transistor bench simulates except three. The loopgain, detector and
detector_quiet benches instantiate the core's blocks and simulate their
schematics with the wiring estimates of the synthesis input, so their rows
read "schematic". The source is taken from the bench that made the row.
signoff's own netlist column reads "schematic" for every row, because the
kit's logic cells in the benches are schematics. "Model" rows come from the
real-number model below. The logic rows come from the control logic's
Icarus benches on the RTL and on the routed netlist, and the flow's rows
from the routed logic.

A row that reads "unmet" missed its limit in that run, and `signoff/pending`
gives its reason and the attempts made so far. A stretch row gates nothing
but is printed all the same. A row that reads "not measured" had no bench
in that run, and it too is listed in `signoff/pending`.

<!-- generated electrical: written by doc/datasheet.py from build/signoff/mahos and build/signoff/mahos_core of the CI run of 2026-12-21 on commit d98340b, edit the script instead -->
Figures are from the CI run of 2026-12-21 on commit d98340b.

Rows of the specification:

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Output power, high range, mahos_core alone | typical, slow_hot, fast_cold | -2.33 | -1.33 | -1.33 | at least -6 | dBm | extracted | met |
| Whole circuit, bursts passed | typical | 3 | 3 | 3 | at least 3 |  | extracted | met |
| Whole circuit, bursts passed | every corner | 3 | 3 | 3 | at least 3 |  | extracted | met |
| Output power, high range | every corner | -2.35 | -1.34 | -1.34 | at least -6 | dBm | extracted | met |
| Output power, low range | every corner | -14.38 | -13.22 | -12.89 | -18 to -10 | dBm | extracted | met |
| Start-up to 90% amplitude | high range, every corner, 1.62 V | 3.69 | 4.36 | 5.28 | at most 150 | ns | extracted | met |
| Start-up to 90% amplitude | low range, every corner, 1.62 V | 4.31 | 5.47 | 7.81 | at most 150 | ns | extracted | met |
| Low-range start to 39.8 mV | slow_hot, 1.62 V, -40 and 125 C, 40 samples | 4.04 |  | 5.92 | at most 200 | ns | extracted | met |
| Carrier frequency | high range, every corner | 2.2692 | 2.3854 | 2.5202 | 2.2 to 2.6 | GHz | extracted | met |
| Carrier frequency | low range, every corner | 2.2803 | 2.3936 | 2.5186 | 2.2 to 2.6 | GHz | extracted | met |
| Supply current, high range | typical | 7.119 | 7.119 | 7.119 | at most 10 | mA | extracted | met |
| Model output power error, worse range | every corner | 0.01 | 0.05 | 0.07 | at most 1 | dB | model | met |
| DC-to-RF efficiency, high range | typical | 5.74 | 5.74 | 5.74 | at least 8 | % | extracted | unmet, stretch row, in signoff/pending |
| Start-up to 90% amplitude | high range, slow_cold, 1.4 V | 7.73 |  | 7.73 | at most 150 | ns | extracted | met, stretch row |
| Start-up to 90% amplitude | low range, slow_cold, 1.4 V | 10.20 |  | 10.20 | at most 150 | ns | extracted | met, stretch row |
| Logic bench, failed checks | typical | 0 | 0 | 0 | at most 0 |  | RTL and routed netlist | met |
| Reset test, unknown outputs | typical | 0 | 0 | 0 | at most 0 |  | RTL and routed netlist | met |
| Routed logic, violations | typical | 0 | 0 | 0 | at most 0 |  | routed layout | met |
| Routed logic, worst slack at the slow corner | typical | 0.372 | 0.372 | 0.372 | at least 0 | ns | routed layout | met |
| Routed logic, worst slack at the fast corner | typical | 0.141 | 0.141 | 0.141 | at least 0 | ns | routed layout | met |

The project's own rows:

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Small-signal loop gain, low range | every corner | 2.053 | 2.515 | 2.948 | at least 1.5 |  | schematic | met |
| Frequency pull, supply inductance doubled | every corner | 0.002 | 0.003 | 0.003 | at most 0.5 | % | extracted | met |
| Carrier current in the supply inductance | every corner | 0.696 | 0.743 | 0.797 | at most 1 | mA | extracted | met |
| ready rise after half amplitude | every corner | 59.70 | 61.82 | 62.70 | at least 0 | ns | extracted | met |
| Detector margin, weakest carrier | slow_hot | 54.89 |  | 54.89 | at least 0 | mV | schematic | met |
| Missed decisions, weakest carrier | slow_hot | 0 |  | 0 | at most 0 |  | schematic | met |
| Detector margin, no carrier | fast_cold, 40 samples | 29.43 |  | 50.91 | at least 0 | mV | schematic | met |
| False decisions, no carrier | fast_cold, 40 samples | 0 |  | 0 | at most 0 |  | schematic | met |
| Detector offset, 3 sigma | fast_cold, 3 sigma of 40 samples | -17.86 |  | 15.20 | -25 to 25 | mV | schematic | met |
| Model output power, high range | every corner | -2.33 | -1.38 | -1.38 | at least -6 | dBm | model | met |
| Model output power, low range | every corner | -14.40 | -13.25 | -12.99 | -18 to -10 | dBm | model | met |
| Model supply current, high range | typical | 7.135 | 7.135 | 7.135 | at most 10 | mA | model | met |
| Output power, high range | slow_hot, iref 90 uA | -3.15 |  | -3.15 | at least -6 | dBm | extracted | met |
| Output power, low range | slow_hot, iref 90 uA | -15.15 |  | -15.15 | -18 to -10 | dBm | extracted | met |
| Whole circuit, bursts passed | slow_hot, iref 90 uA | 3 |  | 3 | at least 3 |  | extracted | met |
| Output power, low range | fast_cold, iref 110 uA | -12.46 |  | -12.46 | -18 to -10 | dBm | extracted | met |
| Supply current, high range | typical, iref 110 uA | 7.802 | 7.802 | 7.802 | at most 10 | mA | extracted | met |

Unmet rows:

- The stretch row `efficiency` is unmet: 5.74 % at typical, against at least 8, listed in `signoff/pending`.
<!-- end of generated electrical -->

![Output power over the corners](datasheet_power.png)

![Carrier frequency over the corners](datasheet_frequency.png)

![Supply current over the corners](datasheet_current.png)

The supply current is the mean current from the supply in the high range
with the carrier running, including the 100 uA of `iref`. The power bench
prints it at every corner, and the specification holds it at typical only.

## Start-up envelope

After `en` rises the envelope grows from the enable kick at the
small-signal rate, overshoots its final amplitude and settles. The high range
overshoots by a few dB and takes tens of nanoseconds to stay within 1 dB of
its final amplitude, while the low range overshoots far less. A receiver
that measures power early in a burst will see this overshoot. Every power
figure in this datasheet is measured over a window that opens 90 ns after
`en`, and a bench whose window opens before the envelope has settled fails.

<!-- generated startup: written by doc/datasheet.py from build/signoff/mahos and build/signoff/mahos_core of the CI run of 2026-12-21 on commit d98340b, edit the script instead -->
Figures are from the startup bench in the CI run of 2026-12-21 on commit d98340b.

| Corner | Supply, V | Range | Final amplitude at rfout, mV | t90, ns | Overshoot, dB | Settles within 1 dB, ns |
|---|---|---|---|---|---|---|
| typical | 1.62 | high | 271.77 | 4.36 | 2.57 | 21.35 |
| typical | 1.62 | low | 68.14 | 5.47 | 0.54 | 5.44 |
| slow_hot | 1.62 | high | 246.42 | 5.28 | 2.52 | 26.43 |
| slow_hot | 1.62 | low | 60.93 | 7.81 | 0.42 | 7.77 |
| slow_cold | 1.62 | high | 272.91 | 4.89 | 2.93 | 21.90 |
| slow_cold | 1.62 | low | 67.95 | 5.79 | 0.76 | 5.76 |
| slow_cold | 1.40 | high | 245.90 | 7.73 | 1.89 | 22.87 |
| slow_cold | 1.40 | low | 60.89 | 10.20 | 0.44 | 10.15 |
| fast_cold | 1.62 | high | 270.93 | 3.69 | 2.64 | 18.05 |
| fast_cold | 1.62 | low | 70.10 | 4.31 | 0.69 | 4.28 |
<!-- end of generated startup -->

![Start-up envelope at typical, 1.62 V](datasheet_startup.png)

## Real-number model

`model/mahos_model.sv` models Mahos for chip simulation in SystemVerilog
with real-valued ports, and it is the place for records too long for the
transistors, such as OOK patterns and supply sweeps. Its outputs are
envelopes, not RF waveforms. `rfout` is the carrier's peak amplitude, so
the output power into 50 ohm is rfout² / 100 W. The model contains
`rtl/mahos_ctrl.sv` itself (instance `ctrl`), so `ready` follows the same
logic as the synthesized netlist. The detector and the
comparator are modelled as one decision at each rising edge of `clk`
against the detector's threshold.

| Port | Type | Function |
|---|---|---|
| PARAMS | parameter | Parameter file of one corner, default `model/params/typical.txt` |
| vdd | input real | Supply, V |
| iref | input real | Reference current, A (100 uA nominal) |
| en | input logic | Keys the carrier |
| range_hi | input logic | 1 for the high range, 0 for the low range |
| clk | input logic | 50 MHz detector clock |
| rst_n | input logic | Reset of the control logic, active low |
| coil | output real | Carrier amplitude at the gate, V peak |
| rfout | output real | Carrier amplitude at rfout into 50 ohm, V peak |
| freq | output real | Carrier frequency, Hz, 0 with the carrier off |
| idd | output real | Supply current, A |
| ready | output logic | Carrier-ready flag from mahos_ctrl |

The gate amplitude is where the core's large-signal conductance (its
describing function) equals the tank's conductance in the selected range.
Output power is that amplitude times the tank's gate-to-rfout ratio, into
50 ohm. The frequency is where the gate's susceptance crosses zero. After
`en` rises, the envelope grows at the small-signal rate (the net
conductance over the slope of the gate's susceptance) from the enable kick
to the final amplitude, overshoots, and settles within 1 dB at the time
that the transistor bursts show. After `en` falls, it decays at the tank's
own rate. The current is the sum of the reference, detector and comparator
current and the legs' current at the present amplitude, scaled with `iref`.

The parameter file of a corner holds these tables, all from runs at the
ports of the extracted core with the coil model and its 50 fF pin, the
150 fF pad and 50 ohm:

| Entry | Source |
|---|---|
| tank | ac run at `coil` with both tails off, in each range: gate conductance, susceptance and rfout-to-gate ratio from 1.8 to 3.2 GHz |
| core | Driven gate with the tails on, in steps of amplitude from 0.02 to 1.6 V, less the tank: conductance and susceptance at the tank's resonance, and the legs' supply current |
| current_off | Supply current with `en` low |
| threshold | Gate amplitude midway between the last low and the first high decision of the comparator, on levels 0.02 to 0.3 V apart by 0.02 to 0.1 V |
| envelope | Enable kick, overshoot and settling time of the transistor bursts that the model is compared with |

The core's describing function is taken in two driven runs. The first
drives a sine. The second adds to each level the second harmonic that the
passive gate network would carry from the core's second-harmonic current of
the first run, because the running oscillator's gate carries about 8% of
second harmonic and the core gives more negative conductance with it. The
model's power comes only from these tables, never from the transistor
bursts, which supply only the envelope's shape.

Note that a parameter file holds one supply and temperature. The model
warns when `vdd` differs from its file's supply but does not follow it, so
you take the file of the nearest corner, or make one with the model bench
at your supply. The core's susceptance is taken at the drive frequency
only, so the model's frequency is good to about 0.5%.

`make model-params` writes the parameter files to `model/params/CORNER.txt`
(typical, slow_hot, slow_cold and fast_cold). You pick a corner with
`PARAMS`:

```systemverilog
mahos_model #(.PARAMS("model/params/slow_hot.txt")) oscillator (
    .vdd(vdd), .iref(iref), .en(en), .range_hi(range_hi), .clk(clk), .rst_n(rst_n),
    .coil(coil), .rfout(rfout), .freq(freq), .idd(idd), .ready(ready));
```

Compile it with Icarus Verilog together with the control logic and your
testbench:

```
iverilog -g2012 model/mahos_model.sv rtl/mahos_ctrl.sv your_bench.sv
```

`doc/model_records.md` holds the model's long records: an OOK pattern of 120
bursts with random gaps from 10 to 300 ns in both ranges, in which `ready`
behaves in every burst, and a supply sweep from 1.62 to 1.98 V at the
typical corner, in which the model stays within 0.03 dB of the transistors.

The model bench compares the model with the extracted core in each range at
every corner. Its rows are `model_power` (the larger of the two ranges'
errors on output power, at most 1 dB) and the model's own figures, `model_p_high`, `model_p_low` and
`model_current`, which are held to the limits of p_high, p_low and the
supply current. The own figures make a circuit fault that moves the model,
such as a wrong finger count in a leg, fail a row, because the error row
alone follows the faulty circuit. Each of these rows appears in the
electrical table once the configuration carries it, and reads "not
measured" until the model bench has run.

## Control logic

`mahos_ctrl` (`rtl/mahos_ctrl.sv`) is synthesized to sky130_fd_sc_hd cells
with Yosys, and the carrier bench simulates that netlist as kit-cell SPICE
around the extracted core. The stock OpenROAD flow (`flow/`) places and
routes its own netlist, which buffers the outputs for the switches' gate
loads, and the logic bench simulates both the RTL and that routed netlist. It drives the core as follows.

| Signal | Logic | Function |
|---|---|---|
| on_a | en | Leg A |
| on_b | en and range_hi | Leg B and the range trim |
| low_on | not range_hi | rfout shunt of the low range |
| hold_rst | not en | Resets the detector's hold node |
| ready | registered | Carrier ready, as in Operation |

The control logic is checked by a self-checking Icarus testbench around
the model (`logic_bench`), a reset test in Icarus that fails on any unknown
output (`logic_reset`), and the kit's stock OpenROAD flow at 50 MHz, which
must route it with no violation (`flow_violations`) and leave no negative
slack at the slow and fast corners with a 5% derate (`slack_slow`,
`slack_fast`). These rows read "not measured" in the electrical table until
the logic bench and the flow have run.

## Layout

mahos_core is drawn in Magic from the kit's device generators and measures
248.8 um by 251.7 um. The RF cluster sits in the middle, the tail mirror
below it, the detector and comparator below the mirror, and the decoupling
(131 pF of MOS capacitors under MIM) fills the top. The `coil` and `rfout`
ports are on metal 4 on the left side, vdd is a metal 4 strap on the right
and vss a metal 5 strap on the left. The control logic and the pad sit
outside the cell, in the top level.

![mahos_core layout](mahos_core_layout.png)

<!-- generated layout: written by doc/datasheet.py from build/signoff/mahos and build/signoff/mahos_core of the CI run of 2026-12-21 on commit d98340b, edit the script instead -->
Checks of mahos_core in the CI run of 2026-12-21 on commit d98340b: DRC pass, LVS pass, extraction pass.
<!-- end of generated layout -->

`layout/README.md` gives the floorplan, the port positions and the
resistance of the supply straps.

## Generating this datasheet

The tables and plots above are written by `doc/datasheet.py` from the run
folders of a signoff run. After a CI run, you rerun it with the run's date
and commit:

```
make datasheet RUN_DATE=2026-12-21 RUN_COMMIT=6cc3b59
```

It reads `build/signoff/mahos` and `build/signoff/mahos_core`, rewrites the
blocks between the generated markers and redraws the plots. It needs
Debian's python3-matplotlib for `/usr/bin/python3`, and `--table-only`
writes the tables without it.
