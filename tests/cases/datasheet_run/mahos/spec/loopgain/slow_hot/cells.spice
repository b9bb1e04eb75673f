* The cells of bench loopgain
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
.ends
