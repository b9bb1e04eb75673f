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

* leg A, 110 fingers for 1.1 mA
xa1 drain_a iref vss vss sky130_fd_pr__nfet_01v8 w=137.5 l=1 nf=55 ad=20.3 as=20.3 pd=156.24 ps=156.24
xa2 drain_a iref vss vss sky130_fd_pr__nfet_01v8 w=137.5 l=1 nf=55 ad=20.3 as=20.3 pd=156.24 ps=156.24

* leg B, 230 fingers for 2.3 mA
xb1 drain_b iref vss vss sky130_fd_pr__nfet_01v8 w=287.5 l=1 nf=115 ad=42.05 as=42.05 pd=323.64 ps=323.64
xb2 drain_b iref vss vss sky130_fd_pr__nfet_01v8 w=287.5 l=1 nf=115 ad=42.05 as=42.05 pd=323.64 ps=323.64

* detector bias sinks, 2 fingers each for 20 uA
xsd1 sink_det iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsd2 sink_det iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsr1 sink_ref iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsr2 sink_ref iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* row-end dummies
xd1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xd2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16

* Enable switches at the leg drains keep the mirror gate biased while a leg is
* off. Each drops about 50 mV at its leg current, and the smaller diffusion
* faces the oscillator source.
xsa tail_a on_a drain_a vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xsb tail_b on_b drain_b vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

.ends tail_mirror
