* Mahos analog core

.include osc_core.spice
.include tail_mirror.spice
.include cap_match.spice
.include peak_detector.spice
.include latch_comparator.spice

.subckt mahos_core vdd vss iref on_a on_b low_on hold_rst clk coil rfout cmp

* oscillator and tails
xosc coil sa sb vdd vss osc_core
xtail iref on_a on_b sa sb det ref vdd vss tail_mirror

* output match
xmatch coil rfout low_on vss cap_match

* carrier detector and comparator
xdet coil hold_rst det ref vdd vss peak_detector
xcmp clk det ref cmp vdd vss latch_comparator

* Supply decoupling, 131 pF, sized for the carrier rather than the supply:
* at 2.4 GHz it is about 0.5 ohm against the package's 7.5 ohm, so the load
* current and cl_low's current return here instead of through the supply pin.
* MOS gate capacitance, 102 pF in 10 um fingers. The 2 um gate length keeps
* the channel's series resistance near 0.1 ohm, which the kit's model leaves
* out. Eight parts, because the kit's model bins end near 1000 um of width.
xcdecmos1 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=800 l=2 nf=80 ad=116 as=118.9 pd=823.2 ps=843.78
xcdecmos2 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=800 l=2 nf=80 ad=116 as=118.9 pd=823.2 ps=843.78
xcdecmos3 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=800 l=2 nf=80 ad=116 as=118.9 pd=823.2 ps=843.78
xcdecmos4 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=800 l=2 nf=80 ad=116 as=118.9 pd=823.2 ps=843.78
xcdecmos5 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=800 l=2 nf=80 ad=116 as=118.9 pd=823.2 ps=843.78
xcdecmos6 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=800 l=2 nf=80 ad=116 as=118.9 pd=823.2 ps=843.78
xcdecmos7 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=800 l=2 nf=80 ad=116 as=118.9 pd=823.2 ps=843.78
xcdecmos8 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=800 l=2 nf=80 ad=116 as=118.9 pd=823.2 ps=843.78
* MIM above the MOS capacitors, 29 pF in sixteen units
xcdec1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec5 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec6 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec7 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec8 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec9 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec10 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec11 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec12 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec13 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec14 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec15 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec16 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends mahos_core
