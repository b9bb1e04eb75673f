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

* Supply decoupling, 20 pF. It carries only the load and tail current because
* the tank returns to vdd.
xcdec1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcdec2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* wire estimates
cwire_coil coil vss 20f
cwire_sa sa vss 10f
cwire_sb sb vss 10f
cwire_rfout rfout vss 15f
cwire_det det vss 3f
cwire_ref ref vss 3f

.ends mahos_core
