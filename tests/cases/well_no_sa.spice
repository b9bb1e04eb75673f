* Small core without a split device

.subckt mahos_core vdd vss coil rfout
X2 coil n_a sky130_fd_pr__cap_mim_m3_1 l=21.86 w=21.86
X3 n_a vdd sky130_fd_pr__cap_mim_m3_1 l=27.39 w=27.39
X4 n_a n_b sky130_fd_pr__cap_mim_m3_1 l=24.99 w=24.99
X5 coil rfout sky130_fd_pr__cap_mim_m3_1 l=13.17 w=20
C0 vdd n_a 0.1p
C1 n_a vss 32f
C2 n_b vdd 24f
.ends
