* Output capacitive transformer

.subckt cap_match coil rfout low_on vss

* Values from synth/embedding.report: 479 ohm at the gate in the high range
* and 10 times that in the low range

* Series arm from the gate, 559 fF
xcc coil rfout sky130_fd_pr__cap_mim_m3_1 w=20.0 l=13.72

* The shunt arm has no MIM of its own. The pad and cl_low behind the open
* switch's junctions (about 381 fF) already exceed what it would get.
* pad capacitance estimate
cpad rfout vss 150f

* Low-range shunt, 5.66 pF, closed to vss by the switch
xcllow rfout lowsw sky130_fd_pr__cap_mim_m3_1 w=53.04 l=53.04
* 600 um keeps the closed switch near 1.3 ohm. Even so it takes about 30% of
* the low range's power at rfout, and its open junctions (about 0.4 pF) sit
* in series with cl_low in the high range, which the transformer's design
* includes.
xsw lowsw low_on vss vss sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=120 ad=87 as=88.45 pd=634.8 ps=645.38
* wire estimate
cwire_lowsw lowsw vss 5f

.ends cap_match
