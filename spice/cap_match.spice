* Output capacitive transformer

.subckt cap_match coil rfout low_on vss

* Values from synth/embedding.report: 1017 ohm at the gate in the high range
* and about 2.6 times that in the low range (AC at typical, switch included)

* Series arm from the gate, 0.329 pF. It is narrower than 20 um on one side,
* so its corner spread is a little wider than that of c1 and c2.
xcc coil rfout sky130_fd_pr__cap_mim_m3_1 w=20 l=8.01

* Shunt arm, 0.179 pF MIM plus the pad
xcl rfout vss sky130_fd_pr__cap_mim_m3_1 w=9.3 l=9.3
* pad capacitance estimate
cpad rfout vss 150f

* Low-range shunt, 1.537 pF, closed to vss by the switch
xcllow rfout lowsw sky130_fd_pr__cap_mim_m3_1 w=27.57 l=27.57
* Wide switch, so the low-range transformer loss stays near 0.3 dB
xsw lowsw low_on vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.9 pd=318 ps=328.6
* wire estimate
cwire_lowsw lowsw vss 5f

.ends cap_match
