* Oscillator core

.subckt osc_core coil sa sb vdd vss

* Segment A carries the whole c1/c2 divider and runs alone in the low range,
* on its 3.5 mA leg. W = 160 um in 5 um fingers, drawn as two-finger units
* interleaved with segment B's (A B A repeated) on shared drain stripes, so
* each segment's drain area takes half of every stripe it shares. Both
* segments sit in one isolated p-well (deep n-well on vdd) tapped to sa, so
* the body follows the source and the threshold carries no body effect. The
* p-well to deep n-well junction has no device here; its capacitance is a
* synthesis estimate (well_sa) and its loss is shown by make well-junction.
xma vdd coil sa sa sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=24.65 as=23.2 pd=179.86 ps=169.28
* Segment B joins in the high range through the sa-sb MIM, on its 3.5 mA leg.
* It is kept at half of segment A because its gate capacitance, on or off,
* lowers both ranges' frequency and the low range's loop gain (2.01 at
* 200 um against 2.17 at 80 um in one embedding, typical). Its body is on
* sa too: on, sb sits within 0.1 V of sa, and off, sb floats above sa, so
* the body-source junction stays reversed.
xmb vdd coil sb sa sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=11.6 pd=84.64 ps=84.64

* Divider from synth/embedding.report, drawn with sides of at least 20 um
* so that the MIM corners stay within the frequency budget. Each MIM is
* drawn for its value less the 4.8% that extraction adds between its
* plates.
* c1, gate to source, 2.43 pF in two units, since one would exceed 30 um
xc11 coil sa sky130_fd_pr__cap_mim_m3_1 w=23.93 l=23.93
xc12 coil sa sky130_fd_pr__cap_mim_m3_1 w=23.93 l=23.93
* c2, source to vdd, 1.37 pF; returned to vdd with the coil and the drains
xc2 sa vdd sky130_fd_pr__cap_mim_m3_1 w=25.39 l=25.39
* sa-sb coupling, 6.83 pF (five times c2), so segment B sees the same
* divider. Six equal units, because the MIM generator draws at most 30 um a
* side; the bottom plates sit on sb, which tolerates their substrate
* capacitance.
xcab1 sa sb sky130_fd_pr__cap_mim_m3_1 w=23.16 l=23.16
xcab2 sa sb sky130_fd_pr__cap_mim_m3_1 w=23.16 l=23.16
xcab3 sa sb sky130_fd_pr__cap_mim_m3_1 w=23.16 l=23.16
xcab4 sa sb sky130_fd_pr__cap_mim_m3_1 w=23.16 l=23.16
xcab5 sa sb sky130_fd_pr__cap_mim_m3_1 w=23.16 l=23.16
xcab6 sa sb sky130_fd_pr__cap_mim_m3_1 w=23.16 l=23.16

.ends osc_core
