* Decoupling row with more fingers than the estimate
.subckt mahos_core vdd vss
X0 vss vdd vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=10 l=2 M=6
.ends
