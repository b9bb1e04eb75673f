* Tail current mirror

* Every mirror device is built from 2.5 um by 1 um fingers at 10 uA each, so
* the ratios are finger counts. The row is mirror-symmetric, which puts every
* group's centroid on the row's centre line:
*
*   D  B1  A1  R1  SD1  SR1  SR2  SD2  R2  A2  B2  D
*
* The row is drawn five times over, so the reference and the legs have one
* instance per drawn row; the sinks and dummies are in the middle row only.
* Junction areas follow the kit's finger formulas (0.29 um diffusion), with
* the drains on the inner stripes.

.subckt tail_mirror iref on_a on_b tail_a tail_b sink_det sink_ref vdd vss

* reference diode, 10 fingers for 100 uA
xr1_1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xr1_2 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xr1_3 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xr1_4 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xr1_5 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xr2_1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xr2_2 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xr2_3 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xr2_4 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xr2_5 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Leg A, 350 fingers for 3.5 mA. The low range runs on this leg alone, and
* its loop gain and power at slow_hot need the current: 1.1 mA left the loop
* gain at 1.3, 2.6 mA left the extracted core's p_low at -18.0 dBm, and
* 3.0 mA left the whole circuit's low-range bursts just under -18 dBm.
xa1_1 drain_a iref vss vss sky130_fd_pr__nfet_01v8 w=87.5 l=1 nf=35 ad=13.05 as=13.05 pd=100.44 ps=100.44
xa1_2 drain_a iref vss vss sky130_fd_pr__nfet_01v8 w=87.5 l=1 nf=35 ad=13.05 as=13.05 pd=100.44 ps=100.44
xa1_3 drain_a iref vss vss sky130_fd_pr__nfet_01v8 w=87.5 l=1 nf=35 ad=13.05 as=13.05 pd=100.44 ps=100.44
xa1_4 drain_a iref vss vss sky130_fd_pr__nfet_01v8 w=87.5 l=1 nf=35 ad=13.05 as=13.05 pd=100.44 ps=100.44
xa1_5 drain_a iref vss vss sky130_fd_pr__nfet_01v8 w=87.5 l=1 nf=35 ad=13.05 as=13.05 pd=100.44 ps=100.44
xa2_1 drain_a iref vss vss sky130_fd_pr__nfet_01v8 w=87.5 l=1 nf=35 ad=13.05 as=13.05 pd=100.44 ps=100.44
xa2_2 drain_a iref vss vss sky130_fd_pr__nfet_01v8 w=87.5 l=1 nf=35 ad=13.05 as=13.05 pd=100.44 ps=100.44
xa2_3 drain_a iref vss vss sky130_fd_pr__nfet_01v8 w=87.5 l=1 nf=35 ad=13.05 as=13.05 pd=100.44 ps=100.44
xa2_4 drain_a iref vss vss sky130_fd_pr__nfet_01v8 w=87.5 l=1 nf=35 ad=13.05 as=13.05 pd=100.44 ps=100.44
xa2_5 drain_a iref vss vss sky130_fd_pr__nfet_01v8 w=87.5 l=1 nf=35 ad=13.05 as=13.05 pd=100.44 ps=100.44

* leg B, 350 fingers for 3.5 mA
xb1_1 drain_b iref vss vss sky130_fd_pr__nfet_01v8 w=87.5 l=1 nf=35 ad=13.05 as=13.05 pd=100.44 ps=100.44
xb1_2 drain_b iref vss vss sky130_fd_pr__nfet_01v8 w=87.5 l=1 nf=35 ad=13.05 as=13.05 pd=100.44 ps=100.44
xb1_3 drain_b iref vss vss sky130_fd_pr__nfet_01v8 w=87.5 l=1 nf=35 ad=13.05 as=13.05 pd=100.44 ps=100.44
xb1_4 drain_b iref vss vss sky130_fd_pr__nfet_01v8 w=87.5 l=1 nf=35 ad=13.05 as=13.05 pd=100.44 ps=100.44
xb1_5 drain_b iref vss vss sky130_fd_pr__nfet_01v8 w=87.5 l=1 nf=35 ad=13.05 as=13.05 pd=100.44 ps=100.44
xb2_1 drain_b iref vss vss sky130_fd_pr__nfet_01v8 w=87.5 l=1 nf=35 ad=13.05 as=13.05 pd=100.44 ps=100.44
xb2_2 drain_b iref vss vss sky130_fd_pr__nfet_01v8 w=87.5 l=1 nf=35 ad=13.05 as=13.05 pd=100.44 ps=100.44
xb2_3 drain_b iref vss vss sky130_fd_pr__nfet_01v8 w=87.5 l=1 nf=35 ad=13.05 as=13.05 pd=100.44 ps=100.44
xb2_4 drain_b iref vss vss sky130_fd_pr__nfet_01v8 w=87.5 l=1 nf=35 ad=13.05 as=13.05 pd=100.44 ps=100.44
xb2_5 drain_b iref vss vss sky130_fd_pr__nfet_01v8 w=87.5 l=1 nf=35 ad=13.05 as=13.05 pd=100.44 ps=100.44

* detector bias sinks, 2 fingers each for 20 uA
xsd1 sink_det iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsd2 sink_det iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsr1 sink_ref iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsr2 sink_ref iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* row-end dummies
xd1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xd2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16

* Enable switches at the leg drains keep the mirror gate biased while a leg
* is off. At the source's DC level they run saturated, as cascodes, and a
* leg with its switch holds 95% of its current down to about 0.3 V at the
* tail. They are kept narrow because their gate capacitance loads the source
* node: doubling both cost 0.4 dB in the high range. The smaller diffusion
* faces the oscillator source.
xsa tail_a gate_a drain_a vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xsb tail_b gate_b drain_b vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* Switch gate drivers. Each switch's gate-drain capacitance (about 10 fF
* for leg A, 20 fF for leg B) puts the source's swing on its gate, and a
* gate that follows it modulates the leg, so the gates are held here at an
* RF ground and the logic sees only the input inverters.
* input inverters, about 5 fF of load each
xgai enable_a_n on_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgaip enable_a_n on_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgbi enable_b_n on_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgbip enable_b_n on_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Output inverters. The 8 um PMOS, about 150 ohm in triode, holds the gate
* at vdd and charges it with its capacitor within about 1 ns of the input.
xgao gate_a enable_a_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xgaop gate_a enable_a_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xgbo gate_b enable_b_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xgbop gate_b enable_b_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* Gate decoupling, MOS capacitors to vss in inversion while the leg is on,
* about 1 pF for leg A and 2 pF for leg B in 1 um gates: 66 and 33 ohm at
* 2.4 GHz, a hundredth of each switch's gate-drain reactance.
xcga vss gate_a vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
xcgb vss gate_b vss vss sky130_fd_pr__nfet_01v8 w=240 l=1 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54

* Range trim, closed with leg B. It adds 0.8 pF at sb, and so to c2 through
* the sa-sb MIM, in the high range only. The high range's heavier gate load
* weakens the source follower's bootstrap of c1 less than the low range's
* light load does, which without the trim puts the high range about 3% above
* the low range. The trim returns to vdd, as c2 does, through a PMOS in
* triode: returned to vss, its RF current crossed the decoupling and the
* carrier moved 0.53% when the supply inductance doubled (fast_cold).
xctrim tail_b trim sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xstrim trim on_b_n vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98

* Trim gate driver, fed from leg B's held gate. It holds the PMOS gate at an
* RF ground, so it is sized well above what the edge alone would need.
xtn on_b_n gate_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xtp on_b_n gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

.ends tail_mirror
