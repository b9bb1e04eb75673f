# Design failures

Each entry is a failure met while designing Mahos, with its cause and the fix. Figures name the run that showed them.

## Low-range loop gain below budget
The first core gave a low-range loop gain of 1.60 at typical and 1.26 at slow_hot, 1.62 V (loopgain bench), against 2 and 1.5. At 1.1 mA segment A's gm is about 16 mS, so its negative conductance tops out near 3 mS, while the coil alone loses 1.3 to 1.8 mS at Q = 10. No PSO candidate of the first synthesis met the 1.5 limit. Fix: see the retuned core below.

## Added power unbounded in the load-pull fixture
In the first synthesis, added power kept rising past a 2.5 V gate swing, because nothing in the fixture limits the swing. Fix: search points with a gate-drain amplitude above 1.0 V are rejected, and the optimum sits on that limit.

## Equations (8) and (9) disagree
At the swing limit the two gave -2.14-0.24j and 1.05-0.21j. There, added power does not depend on the source match, so the conjugate-match premise of (9) fails. Fix: (8), which matches the measured phasor ratio to 1e-4, is used, and the report prints both.

## Frequency gap between ranges
The first core ran 5% lower in the low range (2.253 GHz against 2.306 GHz on the power bench, typical). The source follower's bootstrap of c1 depends on the tank conductance, which the range switch changes about threefold. The synthesis also left out the detector tap and the tail capacitance, so both ranges ran below 2.39 GHz. Fix: see the retuned core below.

## Off switch left out of the transformer model
The low-range switch's off capacitance lowered the high-range gate load from 0.983 mS (the solver's value) to 0.875 mS in an ac run. Fix: the PSO's simulations include the switch, and the solver's value is only the start.

## Tail leg headroom
At 1.62 V and typical, sb's low point in the high range is 0.52 V, and a leg with its switch needs about 0.32 V to hold 95% of its current, a margin of 0.2 V against the plan's 0.3 V. The voltage a leg needs is set by channel-length modulation, not overdrive: wider fingers, L = 2 um or a switch twice as wide each moved it by 20 mV or less at ss and -40 C.

## Low range at the -18 dBm edge
With the first hand-sized core, the low range settled at 37.7 to 39.4 mV at rfout, just under the 39.8 mV start level, so the startup and yield benches printed no figure at typical. The cause was the weak low range above, and the synthesized core replaced it.

## Retuned core
Fix of the three entries above. Leg A went from 1.1 mA to 2.6 mA and leg B from 2.3 mA to 3.5 mA (6.1 mA in the high range, inside the 6.5 mA limit). The low range's gate load went from a third to a tenth of the high range's (`low_ratio` 10), which lowers its power and raises its loop gain. A 0.8 pF range trim on leg B's side, closed with leg B and returned to vdd, pulls the high range down onto the low range. The synthesis now simulates each candidate with the mirror, the detector, the range switch and the benches' drivers, rejects candidates whose loop gain, range gap or low-range power miss, and scales the Pi's coil so that the two ranges centre on 2.39 GHz. Segment B was cut from 120 um to 80 um, because its gate capacitance lowers the low range's loop gain (2.01 at 200 um against 2.17 at 80 um in one embedding, loopgain bench, typical). The figures are in the README's table.

## Range trim returned to vss
Returned to vss, the trim's RF current crossed the decoupling, and the carrier moved 0.53% when the supply inductance doubled (power bench, fast_cold), above the 0.5% frequency-pull limit. Fix: the trim returns to vdd through a PMOS in triode, as c2 does.

## Ready carried into the next burst
`ready` was cleared through the two-flop synchroniser, so after a 30 ns gap it stayed high for the first 29 ns of the next burst, and after a 10 ns gap, which no clock edge may see, for 47 ns, while the carrier was not yet up (Icarus, `rtl/mahos_ctrl.sv`, clock edges every 20 ns). The carrier row only checked that `ready` rose after half amplitude. Fix: the decision history, the en-high count and `ready` clear asynchronously while `en` is low, and are released through the synchroniser; the carrier bench prints `ready_lead_ns`, the time from half amplitude to the first moment that `ready` is high, and the project's `ready_lead` row needs it at least 0.

## Comparator hysteresis
A NAND SR latch behind the StrongARM gave about 15 mV of hysteresis, because the latch loaded the comparator's outputs unequally in its two states (detector bench, typical). Fix: inverter buffers between the StrongARM and a NOR latch.

## Comparator offset
The first sizing gave an offset sigma of 3.7 mV (40 mismatch samples, fast_cold), above the 3 mV of the plan. Fix: larger input pair and latch devices, 1.7 mV.

## Kickback at the detector output
The StrongARM's clock edges kicked the detector output by several millivolts. Fix: 1 pF at the detector output.

## Weak rectification
The first detector follower rectified too little of the gate swing. Fix: a follower of W/L 16/0.15 and a 0.4 pF tap.

## Carrier current in the supply pin
With a 20 pF decoupling, the load current and cl_low's current returned to vdd through the package, so the bench's 0.5 nH supply inductance carried 13.5 mA peak to peak in the high range and 14.6 mA in the low range at fast_cold, and vdd rippled by about 110 mV. The decoupling resonated with the package near 1.6 GHz, which left about 70% of that current on the supply pin. Fix: 131 pF of decoupling inside mahos_core (102 pF of MOS capacitors with 2 um gates under 29 pF of MIM). The power bench at fast_cold then gave 0.48 mA (high range) and 0.55 mA (low range) peak in the supply inductance, and the frequency pull fell from 0.214% to 0.001% (`signoff sim` power, fast_cold, schematic, 2026-12-21).

## Decoupling device outside the model bins
One nfet_01v8 of 6400 um total width failed in the synthesis's ngspice runs with "could not find a valid modelname", because the kit's model bins end near 1000 um of width. Fix: eight devices of 800 um, which LVS merges back into one.

## High-range power lost with the firm supply return
The repaired decoupling cost the high range 0.75 dB at typical (-4.07 against -3.32 dBm) and 1.5 dB at slow_hot (-6.68 against -5.18 dBm, under the -6 dBm limit), with the first cut's embedding (power bench, schematic, 2026-12-21). The loss grows with the decoupling: 20 pF gave -5.15 dBm at slow_hot, 29 pF of MIM alone -5.76 dBm and 131 pF -6.68 dBm, so the first cut's power leaned on the carrier riding on vdd, which the tail switches' gates and the range trim follow. A synthesis with the new decoupling and the same core found only -4.16 dBm at typical. At slow_hot the high range's small-signal loop gain is 1.22, so it is short of transconductance rather than current. Each change below was run once with the power bench at slow_hot on the schematic: leg B at 5 mA gave -6.08 dBm, at 6 mA -6.36 dBm, leg A at 3 mA with leg B at 5 mA -5.20 dBm, leg B's switch doubled -5.97 dBm, segment B at 120 um with leg B at 5 mA -4.66 dBm, and segment B at 160 um with leg B at 5 mA -4.12 dBm. Fix: segment B at 160 um, the width of segment A, and leg B at 5 mA, with the embedding synthesized again for that core.

## Tank capacitance of the drawn core
The first drawing lowered the carrier 4.6% at typical (2.4315 against 2.3194 GHz) and p_high by 1.14 dB, and at slow_hot it gave -7.87 dBm (core bench, merged extraction against the schematic). Removing parts of the extracted capacitance from a copy of the netlist showed that most of it was not wiring: Magic adds 4.6 to 4.9% of each MIM's value between its two plate nets beside the kit's MIM model (1104 fF over the core), the bottom plates of cab, cc and c1 add 299 fF to the supplies, and cl_low's bottom plates add 170 fF on lowsw. The synthesis had assumed 10 to 20 fF a node. Fix: the synthesis input takes each node's capacitance and the plate fringe from the extraction, the synthesis draws every MIM for its value less the fringe, and the embedding was synthesized again.

## Low range at its floor on the extracted core
With the embedding synthesized against the extraction and leg A at 2.6 mA, the extracted core gave p_low of -18.00 dBm and p_high of -5.93 dBm at slow_hot, on both limits, while fast_cold gave -14.57 and -2.87 dBm (power bench, extracted, 2026-12-21). The low range spreads 3.4 dB over the corners because at slow_hot its loop gain (1.6) leaves it only just above its start. Fix: leg A at 3.0 mA, with the embedding synthesized again for it.

## Low range under the carrier bench's floor at slow_hot
On the extracted core with leg A at 3.0 mA, the carrier bench's two low-range bursts settle at 38.97 and 38.93 mV at rfout at slow_hot, under the 39.8 mV floor (-18 dBm into 50 ohm) below which the measurement counts the carrier as not started, so only the high-range burst passes (CI run of 2026-12-21 on commit e83cfdf; 38.99 and 38.98 mV in the CI run on commit 436d0b1). The power bench gives -17.18 dBm of fundamental for the same range and corner, which is 43.8 mV peak, so the low range's waveform is flattened by about 1 dB. Driving the range switch's gate from a buf_4 instead of the logic's inv_1 gave 38.97 mV, no change. Fix: leg A at 3.5 mA (35 fingers a side a row) with the embedding synthesized again. The synthesis's own simulation gave -1.46 and -12.61 dBm at typical (against -1.89 and -13.63 dBm for 3.0 mA) with a 2.499 nH coil, and its capacitors grew (the sa-sb units from 23.97 to 25.32 um, c2 from 26.27 to 27.75 um, cc from 11.99 to 13.39 um long, cl_low's units from 27.18 to 27.58 um). On the old 27.2 um pitch the sa-sb units sat 1.9 um apart, and the first drawing failed the MIM, metal 3 and metal 4 spacing rules and shorted sb to the vdd strap. The redrawn cluster puts the sa-sb units on a 28.6 um pitch with the upper row 0.8 um higher, c1 1.7 um further left, the sa bus 0.4 um higher, the vdd strap 1 um further right, and cl_low's units on a 29.46 um pitch with the upper row 0.8 um higher. It passes DRC and LVS, and `signoff sim` of the carrier bench on its extraction passed all three bursts at every corner, with the low-range bursts at 44.08 mV at slow_hot (2026-12-21).

## Detector hold carried over in the model bench
The model bench's first driven run took the comparator's trip point in the low range after driving the high range, with en low for 4 ns in between. Every decision of the low range came out high, down to 0.05 V at the gate, because the detector's hold fell more slowly from the high range's amplitude than a level lasted (model bench, typical, extracted). Fix: the low range runs first, from a detector that en has held clear for 20 ns.

## Trip point below the first level at fast_cold
At fast_cold the comparator decided high at the first level of 0.05 V, so the bench found no trip point. Fix: the low range's fine levels start at 0.02 V. The trip point now lies between 0.02 and 0.04 V at fast_cold and between 0.1 and 0.13 V at slow_hot.

## Model's frequency outside its tank table
At fast_cold the model found no susceptance zero in the tank table of 2.0 to 2.8 GHz. The core's susceptance at small amplitude is about -4 mS, which moves the small-signal zero above 2.8 GHz, and the model first solved the frequency at zero amplitude. Fix: the tank table spans 1.8 to 3.2 GHz, and the model solves the amplitude with the frequency found afresh at each amplitude.

## Leg currents at rest above their design
With the gate held still, leg A drew 3.35 mA and leg B 3.74 mA at typical instead of 3.0 and 3.5 mA, so the first model's high-range current was 7.26 mA against 6.63 mA on the transistors. The source node sits higher without a carrier, which gives the mirror's outputs more drain voltage. Fix: the model takes the legs' current from each driven level, against gate amplitude, and gives 6.63 mA.

## Sine-driven describing function under the oscillator's power
In the first model bench run on all four corners the model's high range lay 0.57 to 0.80 dB under the transistors (p_error_db 0.69 at typical, 0.80 at slow_cold), and its p_high at slow_hot was -5.87 dBm against -5.11 dBm on the transistors. The oscillator's gate carries 8% of second harmonic (66 mV with 0.81 V of fundamental, typical), while the sine drive holds the gate free of it, and the core then gives less negative conductance, so the model's gate settled at 0.75 V instead of 0.81 V. A series trap and a parallel trap between the source and the gate, meant to leave the second harmonic free, let the core oscillate on its own beside the drive. Fix: a second driven run adds to each level the second harmonic that the passive gate network would carry from the core's second-harmonic current of the first run. The error at typical fell to 0.06 dB.

## Planted fault against an old comment
The leg A fault's patch was made before the tail mirror's comment on leg A gained a line, so in the CI run on commit ce92a8c it no longer applied and signoff counted the fault as an error. Fix: the patch was made again against the current file.

## Benches drove the core harder than the product
The benches' drive file put an inv_4 on `on_a`, an and2_4 on `on_b` and an inv_4 on `low_on`, while the product drives them from the control logic's buf_2, nor2_1 and inv_1. The leg switches are cascodes on sa and sb, so their gate-drain capacitance puts the carrier on their gates, and a weak driver lets the gates follow and modulate the legs. With the product's cells the power bench gave -3.26 and -14.53 dBm at typical against -2.48 and -13.74 dBm with the bench's drivers, and -5.52 dBm of p_high at slow_hot (design review, finding H9). Fix: the tail mirror drives its own switch gates through a small input inverter and a strong output inverter, with a MOS capacitor of 1 pF (leg A) and 2 pF (leg B) at each gate, and every bench drives the control inputs with the logic's own cells (a test holds them to the logic netlist). On the extracted core with the product's cells, the power bench gave -2.31 and -13.84 dBm at typical and -4.26 and -15.77 dBm at slow_hot, and an inv_1 on every control input left both ranges unchanged at the bench's 0.01 dB resolution (`make drive-margin`, signoff sim, 2026-12-21, branch gates). The carrier bench, which runs the logic itself, read its bursts at 63.65, 236.95 and 63.38 mV at typical, within 0.2 dB of the power bench, where it had read 0.6 dB under it (signoff sim carrier at typical, 2026-12-21, branch gates).

## Decoupling gates fed from one end
Each row's two gate bars (metal 1, 0.23 um wide, about 185 um long) reached the vdd plane through one via stack at their right end, so a row acted as a lossy line of about 50 ohm over 12.75 pF. The power bench at typical with the bars modelled as a 10-section ladder gave supply_carrier 2.14 mA (Design review, H1) against the specification's 1 mA. Extraction is capacitance only and the kit's models have no gate resistance, so no bench saw it. Fix: every bar is fed at both ends and at every gap between MIM units, which brings a row's series resistance from 23.3 ohm to 1.4 to 1.6 ohm by the drawing's estimate, and `make feed-check` runs the power bench with that estimate inserted (figures in the layout README).

## vdd islands too close to the MIMs
The first feed islands sat in 1.64 um gaps (MIM columns on a 33.6 um pitch, 1.1 um further apart), with 0.3 um of metal 3 clearance on each side. `signoff run signoff/mahos_core.toml --only drc,lvs,pex` (2026-12-21, branch feed) passed LVS and failed DRC: capm.11 in Magic's rules (856 errors) and capm.2b_a in the kit's KLayout deck (85), and the 0.4 um spacing to wide metal 3 (met3.3d, 1114). The kit keeps unrelated metal 3 1.34 um from a MIM's top plate, not just the 0.3 um of metal 3 spacing, and the vss sheet counts as wide metal. Fix: a 34.1 um pitch, islands 1.44 um from the next MIM, 0.4 um holes around the islands, and the array's centre moved from 135 um to 134 um, so that no bottom-plate strip lands over c2's vdd riser.

## Layout step that hid its own errors
`make layout` with a wrong kit path or a garbled line in the drawing script ended in a Python traceback from the picture step, because Magic prints a Tcl error in its script and still exits 0, and the extraction step then printed "wrote" for a file that it never wrote. The same run had already deleted the last good build. Fix: both Magic scripts run under `layout/run.tcl`, which exits 1 with the script's line and error; the Makefile checks the start-up file under `PDK_ROOT` and every file that a step should have written, and builds into a new folder that replaces `build/layout` only at the end (tests in `tests/layout.test`).

## Carrier bench's step set by truncation error
The carrier bench ran `tran 1n 1200n` with no bound on the step. ngspice's largest step defaults to the print step, so truncation-error control alone chose 55 to 70 ps steps while the carrier ran, about 7.5 points a cycle. The trapezoidal rule then lags the carrier's phase and the record's linear segments cut its peaks, and the bursts were read low in power and frequency, at slow_hot 5% under the power bench (design review, H2). Fix: the deck bounds the step with its parameter `max_step`, at 15 ps, and its bursts are 160 ns long, 600 ns in all instead of 1200 ns, to pay for the finer step. The bound was chosen against a 5 ps run of the same deck (`signoff sim signoff/mahos.toml carrier --corner typical --at max_step=...`, 2026-12-21, branch bench, with the 50 fF coil pin). Each burst's power and frequency are taken over the power bench's window once settled, and CPU time is that of the ngspice process.

| Bound | Low range, dBm and GHz | High range, dBm and GHz | Low range after 30 ns, dBm and GHz | t90, ns | CPU, s |
|---|---|---|---|---|---|
| 5 ps | -14.73, 2.3467 | -3.45, 2.3545 | -14.74, 2.3455 | 3.01, 3.31, 2.32 | 585 |
| 10 ps | -14.74, 2.3435 | -3.46, 2.3513 | -14.76, 2.3423 | 3.02, 3.32, 2.33 | 321 |
| 15 ps | -14.76, 2.3383 | -3.48, 2.3460 | -14.78, 2.3371 | 3.03, 3.34, 2.35 | 172 |
| none (1 ns print step) | -15.25, 2.2365 | -4.06, 2.2553 | -15.33, 2.2336 | 3.33, 3.58, 2.75 | 57 |

At 15 ps every burst lies within 0.04 dB and 0.36% of the 5 ps run. At fast_cold, where the carrier is fastest, the same comparison gave -13.70, -2.78 and -13.71 dBm at 2.4558, 2.4699 and 2.4546 GHz against -13.67, -2.74 and -13.68 dBm at 2.4656, 2.4799 and 2.4643 GHz (0.04 dB and 0.40%, 165 s against 450 s of CPU). Without a bound the same deck read every burst 0.5 to 0.6 dB low and 4.2 to 4.7% low in frequency. The power bench at typical on the same branch gives -2.68 dBm at 2.3493 GHz and -13.97 dBm at 2.3468 GHz. The carrier bench's bursts lie 0.77 dB under it because mahos_ctrl's own cells drive the core there, where the power bench has stronger drivers, while the frequencies agree within 0.22%. At slow_hot the bounded bench read -17.32, -5.84 and -17.33 dBm at 2.2353, 2.2440 and 2.2340 GHz (138 s of CPU), within 0.21% of the power bench's 2.2387 and 2.2445 GHz in the Q = 10 run of `make coil-quality` on the same day, and its low-range bursts settled at 43.40 and 43.35 mV, 0.75 dB over the 39.8 mV floor. The other benches that carry the carrier already bounded their step (5 ps in the power, start-up, core and model benches, 10 ps in the yield bench and the model bench's driven runs). The detector bench's ideal carrier ran at its 20 ps print step, and a 10 ps bound moved its signal margin at slow_hot from 54.89 to 54.90 mV (`signoff sim signoff/mahos.toml detector --corner slow_hot --at max_step=10p,20p`, 2026-12-21, branch bench, 55 s against 90 s of CPU), so it keeps 20 ps, now written as its bound.

## Leg B raised for the reference's low end
With iref at 90 uA, p_high at slow_hot keeps only about half a decibel over the specification's -6 dBm once the switch gates are held, so leg B was tried at 4.5 and 4.0 mA with the embedding synthesized again for each (`make synth`, 2026-12-21). On the old embedding, 4.5 mA gave -4.52 dBm at slow_hot with 90 uA against -5.25 dBm at 3.5 mA (power bench, extracted core, switch gates held by ideal drivers). At 4.5 mA the synthesis accepted no candidate: its best kept a low-range loop gain of 1.96 at typical (against 2) and 1.52 at slow_hot, with the coil pin's 50 fF at the gate, and it made c2 two units and the sa-sb units 27.69 um, which no longer fit the cluster's pitch. At 4.0 mA it found -1.67 dBm at typical against -1.74 dBm at 3.5 mA, with the ranges 1.4% apart against 0.34%, and its larger MIMs (the sa-sb units 25.64 um, c2 28.10 um) broke the metal 3, metal 4 and MIM spacing rules in 437 to 601 places (signoff run mahos_core --only drc,lvs,pex). Leg B stays at 3.5 mA. The synthesis at 3.5 mA with the coil pin's estimate shrank every MIM slightly, and c2's corner then left a notch against the drain strap that broke met3.3c; c2 keeps its lower left corner where the 27.75 um unit had it. The margin at the reference's low end comes from the held switch gates: -5.46 dBm of p_high and -16.92 dBm of p_low at slow_hot with 90 uA, and low-range carrier bursts of 45.2 mV against the 39.8 mV floor (signoff sim power and carrier, 2026-12-21).

## Coil sweep record stopped on the reference rows' runs
Once the power bench's reference-tolerance rows existed, `signoff sim` ran every swept value at 90 and 110 uA too, and `make coil-pin` stopped with a Tcl error while reading a run folder whose name ends in the reference after the swept value (2026-12-21, commit 6042349). Fix: the record reads only the folders named by the corner and the swept value alone (tests in `tests/coil_sweep.test`); the reference rows' runs stay in the run folder.

## Leg A judged again on the corrected benches
Leg A went from 3.0 to 3.5 mA when the carrier bench, which then read its bursts with an unbounded step and with the logic's weak cells on the switch gates, showed the low range under its floor at slow_hot. With the step bounded and the switch gates held, leg A was set back to 3.0 mA in a copy of commit 0dd04f9 (schematic and merged extraction, the embedding unchanged) and the power bench was run at slow_hot (signoff sim, 2026-12-21). At 100 uA it gave -17.30 dBm in the low range and -5.30 dBm in the high range, against -15.90 and -4.43 dBm at 3.5 mA, and with iref at 90 uA the low range settled at 37.96 mV, under the 39.8 mV floor, so the bench failed. Leg A stays at 3.5 mA, now for the reference's low end.

## Synthesis swarm alternating between two optima
With the body on the source, `make synth` was run six times on 2026-12-21, each time with the MIM sizes of the run before in `spice/`. The load-pull fixture carries the sa-sb MIM at its drawn size from `spice/osc_core.spice`, so each run sees a slightly different device, and the two-particle swarm settled in one of two optima according to that size. With the sa-sb units at 24.99, 24.12 and 23.65 um in the fixture it settled at A = -1.86+1.00j (-0.86 dBm at typical in its own simulation, sa-sb units 23.16 to 23.30 um, c2 25.39 to 25.54 um). With 23.16, 23.30 and 23.38 um it settled at A = -1.68+0.90j (-0.97 dBm, sa-sb units 24.04 to 24.12 um, c2 26.35 to 26.44 um). No drawn size lies within 2% of the result that it gives, so the iteration alternates. The committed report is the run with 23.65 um in the fixture (A = -1.8578+0.99618j, -0.86 dBm and -12.63 dBm at 2.3829 and 2.3974 GHz), and the netlists and the drawing hold its sizes. Because the fixture now sees 23.16 um, a rerun of `make synth` on the committed netlists settles on the other optimum, with MIMs 2 to 4% off the committed report, and `make synth-check` then fails until the netlists follow it. The swarm's iteration count and seed were left as they are.

## Redrawn tank MIMs broke their straps
The embedding's new sizes (sa-sb units 23.16 um against 24.99 um, c1 23.93 um against 21.86 um, c2 25.39 um against 27.39 um) left the straps of the drawing at their old coordinates: the sb joiners and the sa pads of the upper row fell short of the smaller plates, the lower c1 unit's top plate came within 0.01 um of the coil trunk, and c2's vdd riser started beyond c2's plate, which left the drains and c2 off vdd. `signoff run signoff/mahos_core.toml --only drc,lvs,pex` found 11 kinds of DRC violation and an LVS mismatch (2026-12-21). Fix: the joiners, pads and risers are now drawn from the MIM sizes, the lower c1 unit keeps its top plate 1 um under the trunk, and c2's riser starts 1 um inside its plate. DRC and LVS then passed. The planted fault c2_size was remade for the new sizes.

## Kit junction model stalled the junction run
The first junction run placed the kit's `sky130_fd_pr__model__parasitic__diode_pw2dn` between the p-well and deep n-well nodes as it stands. Its series resistance, 900e-12 ohm over the junction's area, is too small for ngspice to resolve: the junction's DC current was lost, the core's operating point with `en` low failed under both gmin and source stepping, and the power bench's transient then ran into signoff's 10-minute time-out instead of finishing in about 85 s (2026-12-21, on the drawing before the well). Fix: the junction run copies the kit's model with its series resistance set to zero (`layout/well.tcl`), and the drawn p-well and deep n-well resistances carry the series loss. The copy and the kit's model gave loop gains within 0.3% of each other at slow_hot, where both converge.
