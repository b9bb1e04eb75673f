* Carrier peak detector

.subckt peak_detector coil hold_rst det ref vdd vss

* gate tap
* 0.40 pF against the follower's bootstrapped gate: tap ratio 0.96 at typical
xctap tap coil sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* 20 kohm holds tap at vdd, corner 20 MHz, about 1 uW taken from the gate
xrbias tap vdd vss sky130_fd_pr__res_high_po w=0.35 l=19

* signal follower and hold
* W/L near 100 keeps 20 uA close to weak inversion, so the follower rectifies sharply; L = 0.5 lost 20 mV
xmdet vdd tap hold vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
* 1 pF droops 8 mV a carrier cycle at 20 uA and decays 20 mV/ns once the carrier stops
xchold hold vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* threshold: sink_det's 20 uA in 2.5 kohm sets det 50 mV below hold
xrthr hold det vss sky130_fd_pr__res_high_po w=1 l=6.5
* det gets the same 1 pF as ref, so the comparator's kickback is common mode
xcdet det vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* replica, gate at the tap's DC level
xmref vdd vdd ref vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xcref ref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* hold reset
* hold and ref sit about 0.6 V below vdd, where an NMOS switch has little drive, so a PMOS is added
xmrstn hold hold_rst ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrstp hold hold_rst_b ref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminvn hold_rst_b hold_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xminvp hold_rst_b hold_rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends peak_detector
