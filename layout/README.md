# Drawn core

`mahos_core` is drawn as one Magic cell from the kit's device generators by `layout/mahos_core.tcl`. It is 248.8 um by 251.7 um and matches `spice/mahos_core.spice` with its five blocks and the decoupling. You build it with `make layout`, which writes the GDS and a merged extraction to `build/layout/` and redraws the picture `doc/mahos_core_layout.png`. The picture is made by `layout/plot.py` with KLayout's Python module.

![mahos_core](../doc/mahos_core_layout.png)

## Floorplan

The RF cluster sits in the middle. The split device (segments A and B, 48 fingers of 5 um) is one generator device with one guard ring in an isolated p-well, and its two-finger units alternate A B A so that both segments are centred. Its sa and sb straps rise straight into the six sa-sb MIM units above it, in two rows of 23.16 um units on a 28.6 um pitch, and c2 (25.39 um) sits to the right of the lower row. c1 is two 23.93 um units placed one above the other to the left of the array, with the coil trunk running between them, so both top plates drop straight onto the trunk. The upper unit's bottom plate joins the sa bus between the rows, and the lower unit's joins leg A's source riser on metal 3. cc and the tap MIM sit to the left of c1 with the coil port. The tail mirror lies below the cluster as five identical rows of the mirror-symmetric order D B1 A1 R1 SD1 SR1 SR2 SD2 R2 A2 B2 D, with the sinks and dummies in the middle row only. Every row holds 35 fingers of leg A and 35 of leg B on each side, and the mirror spans x 41.4 um to 248.6 um. cdet's plates and the det and ref drops to the channel sit over the left end of the mirror, and the vdd strap runs down over its right end. The dummies are therefore tied on metal 2 to leg B's outer source stripes instead of rising to the vss bus, and the outer stripes of leg B at each end (x below 54.5 um and above 236 um) have no collectors. They reach the nearest collector along their own metal 2 straps. The leg switches sit between the mirror and the device. Their gate capacitors and drivers fill the space right of the leg B switch: the two capacitors in a row (leg B's 24 fingers, then leg A's 12), and above them the four inverters, leg A's input and output inverter and then leg B's. Leg B's held gate runs on metal 4 at y 46.5 from its switch past its capacitor and driver to the trim driver, and leg A's on metal 4 at y 36.5 back to its switch. The switched shunt (cl_low and its switch) fills the left side, the range trim the right side, and the detector and comparator sit in a row below the mirror, wired through a channel of metal 4 tracks. The follower and its 20 kohm bias sit beside the tap MIM, which keeps the tap node short. The decoupling fills the top: eight rows of 80 MOS fingers (10 um by 2 um) under sixteen 30 um MIM units in rows of six, five and five on a 34.1 um pitch. The gaps between MIM units are wide enough for a vdd island that keeps 1.34 um from both MIMs (capm.11), and every island feeds the gate bars below it.
| Block | Centre (um) | Notes |
|---|---|---|
| Split device | 145, 57 | sa on two units of every three, sb on the third, bodies on sa in the isolated p-well |
| sa-sb MIM array | 145, 91.5 | bottom plates (sb) joined on metal 3, tops (sa) on a metal 4 bus |
| c1 | 103.5, 61.7 | two units at y 77 and 46.5, tops (coil) on the trunk, bottoms on sa |
| Tail mirror | 145, 12 | 2.5 um by 1 um fingers, drains on the inner stripes |
| Switch gate capacitors | 198, 39.6 | leg B's at 189, leg A's at 215, 10 um by 1 um fingers, diffusion on one vss plate |
| Switch gate drivers | 197, 51 | NMOS and PMOS 6 um apart, inverters at x 174, 186.5 (leg A) and 199, 211.5 (leg B), vdd rail on metal 4 at y 58 |
| Detector and comparator | 160, -15 | NMOS row, 19 tracks, PMOS row |
| Decoupling | 120, 175 | metal 3 vss sheet under the MIM bottoms, metal 4 vdd plane over their tops |

## Ports

| Port | Layer | Place (um) |
|---|---|---|
| vdd | metal 4 | right-hand strap, 237.5, 100 |
| vss | metal 5 | left-hand strap, 4.5, 100 |
| iref | metal 4 | mirror gate bus, 126, 29.6 |
| on_a, on_b | metal 3 | gates of the drivers' input inverters, 172.4, 51.8 and 197.4, 51.8 |
| low_on | metal 3 | shunt switch gate |
| hold_rst, clk, cmp | metal 4 | channel tracks at the left edge |
| coil | metal 4 | end of the coil trunk, 73, 59.8 |
| rfout | metal 4 | end of the rfout line, 12, 62.8 |

vss is the only substrate tie. Every guard ring of an NMOS is a p-tap on vss, except the split device's, which taps its isolated p-well to sa, and every PMOS sits in an n-well tied to vdd.

## Supply straps

Extraction is capacitance only, so the return path between the decoupling and the tank is estimated by hand from the kit's sheet resistances (metal 1 and 2: 0.125 ohm, metal 3 and 4: 0.047 ohm, metal 5: 0.029 ohm per square) and via resistances (via 2 and 3: 3.41 ohm, via 4: 0.38 ohm per cut).

| Path | Straps | Resistance |
|---|---|---|
| Decoupling to c2's bottom plate | 30 via 3 cuts; metal 3, 4.9 um by 35 um; c2's plate | 0.5 ohm |
| c2 to the drains | metal 3, 3 um by 6 um; metal 3 doubling the drain strap, 4.7 um by 20 um; 96 via 2 cuts; the drain strap over the device, 1.25 um by 23 um, fed from one end | 1.1 ohm more (0.76 ohm of it in the strap over the device) |
| Decoupling to the cl_low switch | metal 5, 8 um by 80 um; via array; source strap on metal 2 and 3, 3.8 um wide | 0.55 ohm |
| Decoupling to the mirror sources | metal 5, 8 um by 102 um, then 10 um by 169 um over the mirror; 25 via 4 cuts; vss bus and 39 collectors | 0.6 ohm |

The coil's vdd end is off the cell. Wherever it lands on the decoupling plane, the plane adds under 0.1 ohm on its way to c2.

### Decoupling gate feed

Extraction is capacitance only and the kit's MOS models have no gate resistance, so the feed of the decoupling's gates is estimated from the drawing as well. Each of the eight rows joins its 80 fingers with two metal 1 gate bars (0.23 um wide, 1.245 ohm a 2.29 um finger pitch), one along the top contacts and one along the bottom contacts. Every bar is fed from the vdd plane at both ends and at every gap between the MIM units above it, which gives seven feeds a bar under the row of six units and six under the rows of five. The resistances below use the kit's sheet and via values (metal 1 and 2: 0.125 ohm, metal 3 and 4: 0.047 ohm per square, via 1: 4.5 ohm, via 2 and 3: 3.41 ohm per cut, poly 48 ohm per square, a poly contact about 150 ohm).

| Path | Drawn as | Resistance |
|---|---|---|
| Bar to one finger's gate, each end | five poly contacts, 0.275 um of poly head 2 um wide, and a sixth of the 10 um gate's 240 ohm, since the gate is fed from both ends | 76.6 ohm |
| Feed at a MIM gap | two via 1 cuts on the bar, one via 2 and one via 3 through a metal 3 island in the vss sheet | 9.07 ohm |
| Feed at the left end | two via 1 cuts on the bar, metal 2 under the first MIM unit to an island beside it, one via 2 and one via 3 | 9.46 to 9.86 ohm |
| Feed at the right end | 2.1 um of bar, one cut each of via 1, 2 and 3 (x 238.6 um) | 12.49 ohm |

The drawing script writes these figures, with every bar and every feed position, to `build/layout/mahos_core.feed`. `layout/feed.tcl` joins them into a network and prints each row's series resistance (the power lost in the network when every finger draws the same current, over that current squared):

| Rows | Series resistance, ohm | Fingers' own share, ohm |
|---|---|---|
| 0 and 1 (seven feeds a bar) | 1.39 | 0.48 |
| 2 (seven and six) | 1.45 | 0.48 |
| 3 to 7 (six feeds a bar) | 1.55 | 0.48 |
| All eight in parallel | 0.187 | 0.060 |

These figures are from a network of 40 sections a row (`tclsh layout/feed.tcl -sections 40`, 2026-12-21, branch feed). With the right-end feeds alone, as the bars were fed before, the same network gives 23.3 ohm a row. At 2.39 GHz a row's series resistance times its 12.75 pF gives an ωRC of about 0.3, so the row still acts mostly as a lumped capacitor. The estimate leaves out the local interconnect and the five metal 1 contacts (mcon) at each finger end, the metal 4 plane (under 0.1 ohm to any feed) and the vss side of the fingers.

`make feed-check` inserts the network into a copy of the merged extraction, `build/feed/mahos_core.spice`. It splits the decoupling's merged device into ten sections a row, each a device with its gate on its own node, and joins each section's gate to both bars and each bar's feeds to vdd through the estimated resistances. Ten sections read 0.196 ohm for the eight rows in parallel, 5% above the finer network, so the check errs on the safe side. It then runs the power bench on that netlist at typical and fast_cold through `bench/feed.toml`, prints supply_carrier and fails when it exceeds the specification's 1 mA.

In the run of 2026-12-21 on commit a0abd48 (`make feed-check`, the split device in its isolated p-well), both corners passed. The last column is the same bench on the merged extraction without the network (CI run of 2026-12-21 on commit d98340b, same drawing).

| Corner | supply_carrier, mA | p_high, dBm | p_low, dBm | freq_pull, % | supply_carrier without the network, mA |
|---|---|---|---|---|---|
| typical | 0.772 | -1.36 | -13.26 | 0.005 | 0.743 |
| fast_cold | 0.728 | -1.37 | -12.93 | 0.004 | 0.696 |

The network costs about 0.03 mA of supply carrier and 0.02 to 0.04 dB of output power.

## Isolated p-well

The split device sits in one isolated p-well. The kit's `sky130::deep_nwell_draw` draws the deep n-well with its n-well ring (1.43 um wide, 0.4 um outside the deep n-well and 1.03 um inside it) and the ring's n-taps. Metal 1 covers the n-taps all round, and the drain strap and c2's plate feed them from vdd at the right-hand corner. The n-well ring's inner edge keeps the p-tap spacing of 0.13 um (difftap.11) from the device ring's tap, so the p-well is no wider than the device ring. That ring taps the p-well on all four sides and is joined to sa on metal: contacts and metal 1 on its left and right sides, between the gate bars, meet the sa strap, and stacks on its top and bottom meet the sa risers and a metal 2 strap to leg A's source riser. The schematic has no device for the well junction.

The well moved nothing else. The device, its straps and the gate join stay where they were, and the gate join now runs over the n-well ring, which no rule forbids. Only the ring's former vss feed from the mirror's bus is gone. The nearest other n-well (leg A's input inverter at x 179 um) is 20.6 um from the deep n-well, against the 4.5 um of nwell.7. The RF cluster's MIM plates span 137.9 um by 83.9 um with the embedding synthesized for the body on sa (139.9 um by 82.7 um before), since c2 shrank and c1 grew. The well stack grows the device from 24.6 um by 7.0 um (its ring's implant) to 27.5 um by 9.9 um (the n-well ring's outer edge), inside the room that it already had.

`make layout` writes the well's geometry and resistance estimate to `build/layout/mahos_core.well`. The figures below are from `make layout` of 2026-12-21 on commit a149475.

| Quantity | Value |
|---|---|
| p-well inside the n-well ring (its junction with the deep n-well) | 24.61 um by 7.00 um, 172.27 um2, 63.22 um of perimeter |
| Deep n-well | 26.67 um by 9.06 um, 241.63 um2, 71.46 um of perimeter |
| Junction capacitance at zero bias, typical | 88.7 fF |
| Junction capacitance at 0.8 V reverse bias, typical | 67.6 fF |
| Junction capacitance at 0.8 V reverse bias, slow_hot | 81.0 fF |
| Junction capacitance in Magic's extraction | 20.7 fF |
| Series resistance of the p-well to its sa taps, typical | 84.8 ohm |
| Series resistance of the deep n-well to its vdd ring, typical | 62.3 ohm |

The junction capacitance is the kit's junction model (`sky130_fd_pr__model__parasitic__diode_pw2dn`, 0.389 fF/um2 and 0.374 fF/um of perimeter at zero bias) with the tt and ss multipliers of its area and perimeter terms and its temperature terms at 27 C and 125 C. The reverse bias vdd - sa is taken as 0.8 V at both corners. An ngspice AC run of the bare model with the drawn area and perimeter gives the same figures.

Magic counts only the overlap of the p-well with the deep n-well, at 120 aF/um2 with no sidewall and no loss, so the extraction holds under a third of the junction. Of the 31 fF that sa to vdd gained in the merged extraction (102.4 fF before, 133.5 fF now), 20.7 fF is that overlap, and the rest is mostly the device's drain wiring over the p-well, which Magic counted to vss before. The gate wiring likewise moved 10 fF from coil to vss over to coil to sa.

The series resistance is estimated from the drawing. The junction current is taken as spread evenly over the well and collected on its two long sides, which gives Rs a / (12 b) for a well of short side a and long side b. The p-well (3816 ohm/sq at typical) is taken between the ring's inner tap edges, 24.01 um by 6.40 um, and the deep n-well (about 2.2 kohm/sq) as drawn, which gives 147 ohm in all. The ends, the pinch of the p-well under the n+ fingers and the n-well ring's own path to its taps are left out. At slow_hot the p-well's 4120 ohm/sq, 1.4 times higher at 125 C (design review, finding K1), raise the p-well's share to about 128 ohm and the total to about 190 ohm. With the capacitance above, the junction's Q at 2.4 GHz is about 6.7 at typical and 4.3 at slow_hot.

### The junction run

`make well-junction` shows what the junction costs. `layout/well.tcl` reads `build/layout/mahos_core.well` and writes a copy of the merged extraction into `build/well/`, in which segment A's and B's source nets are named sa and sb, the p-well is reached from sa through the p-well's estimated resistance (node pwell) and the deep n-well from vdd through its own (node dnwell). It takes Magic's share of the junction, 120 aF/um2 over the drawn p-well (21.0 fF), off the extracted capacitance between sa and vdd, so that the junction is not counted twice. signoff accepts only kit devices, resistors and capacitors in an extraction, so copies of the power and loop-gain benches place the kit's junction model (`sky130_fd_pr__model__parasitic__diode_pw2dn` with the drawn area and perimeter) between pwell and dnwell. The model is copied with its series resistance set to zero, because its 900e-12 ohm cannot be resolved by ngspice: the junction's DC current was lost and the core's operating point with `en` low failed. The two resistors carry the series loss instead. The loop-gain copy puts the same junction and resistors at sa in place of the `cwell_sa` estimate. The target runs the power bench at slow_hot with iref at 100 and 90 uA and the loop gain at typical, slow_hot and fast_cold, and fails when a figure misses the specification's limit.

In the run of 2026-12-21 on commit a149475 (`make well-junction`), every figure was met and both aims were reached. The last two columns are the same bench on the merged extraction without the junction (`signoff sim signoff/mahos.toml power --corner slow_hot`, 2026-12-21, same drawing).

| iref | p_high, dBm | p_low, dBm | Frequency, high and low, GHz | Efficiency | p_high without the junction, dBm | p_low without, dBm |
|---|---|---|---|---|---|---|
| 100 uA | -2.51 | -14.63 | 2.2604, 2.2690 | 4.97% | -2.35 | -14.38 |
| 90 uA | -3.33 | -15.45 | 2.2587, 2.2685 | 4.56% | -3.15 | -15.15 |

The junction costs 0.16 to 0.18 dB of p_high and 0.25 to 0.30 dB of p_low at slow_hot, and lowers the carrier by 0.4%. The low range's loop gain with the junction was 2.49 and 2.38 at typical, 2.03 and 1.93 at slow_hot and 2.93 and 2.83 at fast_cold, for iref at 100 and 90 uA, against the 1.5 of `loopgain_low`.

### The well stack

`make well-stack` records the largest forward voltage across each junction of the well stack in `doc/well_stack.md`, over copies of the power and start-up benches on the junction's netlist at slow_hot, fast_cold and at 1.98 V (slow and typical process), with `en` low, in each range and through the high range's overshoot. The limit is 0.3 V forward, where the kit's junctions at 125 C carry at most 16 uA (the deep n-well to substrate) and the device's own junctions about 1 uA, under 0.5% of one leg.

## Checks

You check the cell with `signoff run signoff/mahos_core.toml --only drc,lvs,pex`. The kit's KLayout deck and Magic's full rules find no violation, and LVS matches 128 devices and the 11 ports, with the isolated p-well extracted as its own net that its taps join to sa (CI run of 2026-12-21 on commit d98340b). The device counts and the wiring capacitance below are from that run's `make layout`.

Magic extracts every finger as its own transistor, so its flat netlist holds 1684 devices (1565 NMOS, 82 PMOS, 35 MIM units and 2 resistors). `layout/extract.tcl` repeats the same flat, capacitance-only extraction and merges parallel fingers into one instance each with `m`, which leaves 91 devices (34 NMOS, 20 PMOS, 35 MIM units and 2 resistors) with the same wiring capacitance, 7888 fF. The configuration signs off on that netlist through its `extracted` key. The merged mirror devices carry half a stripe's junction area on every finger, so leg B's drain junction is 163 um2 against the flat extraction's 167 um2. The sa, sb, lowsw and trim junctions equal the flat extraction's.
The merged extraction puts the parasitic capacitance of the tank nets here:

| Capacitance | Value (fF) |
|---|---|
| Between the two plate nets of every tank, shunt and detector MIM (Magic adds about 5% of each MIM's value there, and sa to vdd also holds the well junction) | 1158 |
| coil to vss and vdd | 21 |
| sa to vss (its coupling to vdd is counted with c2's plates) | 33 |
| sb to vss and vdd | 90 |
| rfout to vss and vdd | 49 |
| cl_low's bottom plates (lowsw) to vss | 172 |

The core bench (`bench/core.sp`) simulates the merged extraction alone in the high range, against the -6 dBm of `core_p_high`. With the bodies on sa in the isolated p-well and the embedding synthesized for it, it gave -1.33 dBm at typical, -2.33 dBm at slow_hot and -1.34 dBm at fast_cold (CI run of 2026-12-21 on commit d98340b). With the bodies on vss it gave -2.52 dBm at 2.3914 GHz at typical, -4.40 dBm at slow_hot and -2.03 dBm at fast_cold (CI run of 2026-12-21 on commit 0dd04f9).

## Switch gates

The leg switches (xsa, xsb) are cascodes whose drains sit on sa and sb, so their gate-drain capacitance puts the source's swing on their gates. A gate that follows it modulates its leg, and with the control logic's own cells on the old core (a buf_2 on `on_a`, a nor2_1 on `on_b`) the power bench lost 0.78 dB in the high range and 0.79 dB in the low range at typical against the inv_4 and and2_4 that the benches then used (design review, finding H9). The core now holds both gates itself. Each leg has a small input inverter (1 um NMOS, 2 um PMOS), a strong output inverter (4 um and 8 um, as the trim driver) and a MOS capacitor from the gate to vss (leg A 1 pF in 12 fingers, leg B 2 pF in 24 fingers, 10 um by 1 um). The capacitors hold the gates to about a hundredth of the switches' gate-drain reactance at 2.4 GHz. The trim driver takes its input from leg B's held gate, so `on_a` and `on_b` see only an input inverter each (about 5 fF).

`low_on`, `hold_rst` and `clk` get no local driver. `low_on` drives the shunt switch's 600 um gate (about 1 pF), whose source is vss and whose drain carries little swing while it is closed, so the gate is already an RF ground: an inv_1 there moved neither range. Its load is in the logic's timing constraints (1 pF on `low_on`), and it changes only while `en` is low. `hold_rst` drives the detector's reset switch and its inverter (about 5 fF), and `clk` the comparator's clock devices (under 10 fF), and neither gate sees the carrier.

You check the margin with `make drive-margin`. It runs the power bench at typical with the product's cells (`bench/drive.spice`) and with an inv_1 on every control input (`bench/drive_inv1.spice`, configuration `bench/drive_margin.toml`), and fails when p_high or p_low moves by more than 0.1 dB. Its run of 2026-12-21 on commit a0abd48 (the split device in its isolated p-well), on the extracted core, printed:

| Drive | p_high, dBm | p_low, dBm |
|---|---|---|
| Product cells (buf_2, nor2_1, inv_1, inv_1) | -1.34 | -13.22 |
| inv_1 on on_a, on_b, low_on and hold_rst | -1.34 | -13.22 |
| Change | 0.00 | 0.00 |

The output inverters add about 1 ns to the legs' turn-on. In the start-up bench at typical and 1.62 V (CI run of 2026-12-21 on commit 0dd04f9) t90 is 5.84 ns in the high range and 6.90 ns in the low range, against 4.41 and 2.59 ns with the bench's earlier drive on the earlier core. With the body on sa the same bench gives 4.36 and 5.47 ns (CI run of 2026-12-21 on commit d98340b).

Extraction holds no gate resistance, so it was estimated from the drawing: about 60 ohm from leg A's capacitor to its switch's channel (the switch's 5 um poly fingers, contacts, the metal 4 run of 84 um and its vias), 40 ohm for leg B, and 15 and 10 ohm in the capacitors' own 1 um fingers. Inserted into the merged extraction, these moved the power bench at slow_hot from -4.26 to -4.20 dBm in the high range, from -15.77 to -15.73 dBm in the low range, and the frequency by -0.08% (signoff sim power at slow_hot, 2026-12-21, branch gates).
