* Tail current mirror

* Every mirror device is built from 2.5 um by 1 um fingers at 10 uA each, so
* the ratios are finger counts. The row is mirror-symmetric, which puts every
* group's centroid on the row's centre line:
*
*   D  B1  A1  R1  SD1  SR1  SR2  SD2  R2  A2  B2  D
*
* Junction areas follow the kit's finger formulas (0.29 um diffusion).

.subckt tail_mirror iref on_a on_b tail_a tail_b sink_det sink_ref vdd vss

* reference diode, 10 fingers for 100 uA
xr1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=12.5 l=1 nf=5 ad=2.175 as=2.175 pd=16.74 ps=16.74
xr2 iref iref vss vss sky130_fd_pr__nfet_01v8 w=12.5 l=1 nf=5 ad=2.175 as=2.175 pd=16.74 ps=16.74

* Leg A, 260 fingers for 2.6 mA. The low range runs on this leg alone, and
* its loop gain needs the current: 1.1 mA left it at 1.3 at slow_hot.
xa1 drain_a iref vss vss sky130_fd_pr__nfet_01v8 w=325 l=1 nf=130 ad=47.125 as=47.85 pd=362.7 ps=368.28
xa2 drain_a iref vss vss sky130_fd_pr__nfet_01v8 w=325 l=1 nf=130 ad=47.125 as=47.85 pd=362.7 ps=368.28

* leg B, 350 fingers for 3.5 mA
xb1 drain_b iref vss vss sky130_fd_pr__nfet_01v8 w=437.5 l=1 nf=175 ad=63.8 as=63.8 pd=491.04 ps=491.04
xb2 drain_b iref vss vss sky130_fd_pr__nfet_01v8 w=437.5 l=1 nf=175 ad=63.8 as=63.8 pd=491.04 ps=491.04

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
xsa tail_a on_a drain_a vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xsb tail_b on_b drain_b vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* Range trim, closed with leg B. It adds 0.8 pF at sb, and so to c2 through
* the sa-sb MIM, in the high range only. The high range's heavier gate load
* weakens the source follower's bootstrap of c1 less than the low range's
* light load does, which without the trim puts the high range about 3% above
* the low range. The trim returns to vdd, as c2 does, through a PMOS in
* triode: returned to vss, its RF current crossed the decoupling and the
* carrier moved 0.53% when the supply inductance doubled (fast_cold).
xctrim tail_b trim sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xstrim trim on_b_n vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98

* Trim gate driver. It holds the PMOS gate at an RF ground, so it is sized
* well above what the edge alone would need.
xtn on_b_n on_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xtp on_b_n on_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

.ends tail_mirror
