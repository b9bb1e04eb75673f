* Oscillator core

.subckt osc_core coil sa sb vdd vss

* Segment A carries the whole c1/c2 divider and runs alone in the low range.
* W = 160 um in 5 um fingers gives gm/Id near 15 at 1.1 mA.
xma vdd coil sa vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.7 pd=169.3 ps=180
* Segment B joins in the high range through the sa-sb MIM, sized for its 2.3 mA leg
xmb vdd coil sb vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.9 pd=127 ps=137.6

* Divider from synth/embedding.report, drawn with sides of at least 20 um
* so that the MIM corners stay within the frequency budget
* c1, gate to source, 1.034 pF
xc1 coil sa sky130_fd_pr__cap_mim_m3_1 w=22.59 l=22.59
* c2, source to vdd, 0.901 pF; returned to vdd with the coil and the drains
xc2 sa vdd sky130_fd_pr__cap_mim_m3_1 w=21.07 l=21.07
* sa-sb coupling, 4.50 pF (five times c2), so segment B sees the same divider
xcab sa sb sky130_fd_pr__cap_mim_m3_1 w=47.3 l=47.3

.ends osc_core
