* Four-finger decoupling row for the feed network tests
.subckt mahos_core vdd vss
X0 vss vdd vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=10 l=2 M=4
X1 vdd vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends
