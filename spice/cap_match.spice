* Output capacitive transformer

.subckt cap_match coil rfout low_on vss

* Values from synth/embedding.report: 526 ohm at the gate in the high range
* and 10 times that in the low range

* Series arm from the gate, 575 fF
xcc coil rfout sky130_fd_pr__cap_mim_m3_1 w=20.0 l=13.47

* The shunt arm has no MIM of its own. The pad outside this cell and cl_low
* behind the open switch and its drain wiring already exceed what it would
* get.

* Low-range shunt, 6.46 pF in four equal units, closed to vss by the switch
xcllow1 rfout lowsw sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6
xcllow2 rfout lowsw sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6
xcllow3 rfout lowsw sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6
xcllow4 rfout lowsw sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6
* 600 um in 10 um fingers keeps the closed switch near 1.3 ohm. Even so it takes about 30% of
* the low range's power at rfout, and its open junctions (about 0.4 pF) sit
* in series with cl_low in the high range, which the transformer's design
* includes.
xsw lowsw low_on vss vss sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=60 ad=87 as=89.9 pd=617.4 ps=637.98

.ends cap_match
