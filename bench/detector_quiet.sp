* Mahos detector without a carrier

.include spice/tail_mirror.spice
.include spice/peak_detector.spice
.include spice/latch_comparator.spice

* reference current, 100 uA with a 10% tolerance
.param iref=100u

* supply through the package
vsup vbat 0 {vdd}
rsup vbat vl 0.2
lsup vl vdd 0.5n
iiref vbat iref {iref}

* mirror for the detector sinks, tail legs off
xtail iref 0 0 vdd vdd det ref vdd 0 tail_mirror

* detector and comparator, as placed in the core
xdet coil hold_rst det ref vdd 0 peak_detector
xcmp clk det ref cmp vdd 0 latch_comparator
* wire estimates
cwire_coil coil 0 20f
cwire_det det 0 3f
cwire_ref ref 0 3f
* the decision drives a logic input
xload cmp 0 0 vdd vdd cmp_n sky130_fd_sc_hd__inv_1

* gate held at vdd through the 50 ohm source, no carrier
vrf rf_src 0 {vdd}
rrf rf_src coil 50

* Ramp a current into det after the quiet window, so det rises through the
* comparator's trip point without a carrier. About 10 uA of the sink's 20 uA
* brings det to ref, and from 5 to 15 uA over 400 ns det rises about 3 mV a
* decision, as on the carrier ramp of the detector bench.
itrip 0 det pwl(0 0 420n 0 430n 5u 830n 15u)

* en and clk through kit inverters, 100 ohm source impedance. hold_rst comes
* from an inv_1, as in mahos_ctrl
.param ten=20n
ven en_src 0 pwl(0 0 {ten} 0 {ten + 0.2n} {vdd})
ren en_src en_pad 100
xen en_pad 0 0 vdd vdd hold_rst sky130_fd_sc_hd__inv_1
vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rclk clk_src clk_pad 100
xclk1 clk_pad 0 0 vdd vdd clk_n sky130_fd_sc_hd__inv_2
xclk2 clk_n 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

.control
set wr_singlescale
set wr_vecnames

* Write one record for bench/detector.tcl: the quiet window up to 412 ns,
* then the trip ramp. Decisions come on clk edges at 5 ns + k x 20 ns.
save v(det) v(ref) v(cmp) v(clk) v(xdet.hold)
tran 200p 832n
wrdata detector_quiet.txt v(det) v(ref) v(cmp) v(clk) v(xdet.hold)
.endc

.end
