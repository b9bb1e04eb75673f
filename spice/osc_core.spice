* Oscillator core

.subckt osc_core coil sa sb vdd vss

* Segment A carries the whole c1/c2 divider and runs alone in the low range,
* on its 2.6 mA leg. W = 160 um in 5 um fingers.
xma vdd coil sa vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
* Segment B joins in the high range through the sa-sb MIM, on its 3.5 mA leg.
* It is kept at half of segment A because its gate capacitance, on or off,
* lowers both ranges' frequency and the low range's loop gain (2.01 at
* 200 um against 2.17 at 80 um in one embedding, typical).
xmb vdd coil sb vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* Divider from synth/embedding.report, drawn with sides of at least 20 um
* so that the MIM corners stay within the frequency budget
* c1, gate to source, 1.39 pF
xc1 coil sa sky130_fd_pr__cap_mim_m3_1 w=26.23 l=26.23
* c2, source to vdd, 1.50 pF; returned to vdd with the coil and the drains
xc2 sa vdd sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
* sa-sb coupling, 7.50 pF (five times c2), so segment B sees the same divider
xcab sa sb sky130_fd_pr__cap_mim_m3_1 w=61.12 l=61.12

.ends osc_core
