* Mahos detector with the weakest low-range carrier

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

* Carrier at the gate from a 50 ohm source, weakest low-range amplitude. The
* amplitude ramps up from en to tfull so the comparator's trip point can be
* found, then holds.
.param amplitude=0.25 frequency=2.39g ten=20n tfull=1020n
brf rf_src 0 v = {vdd} + {amplitude} * min(max((time - ten) / (tfull - ten), 0), 1) * sin(2 * pi * {frequency} * time)
rrf rf_src coil 50

* en and clk through kit inverters, 100 ohm source impedance. hold_rst comes
* from an inv_1, as in mahos_ctrl
ven en_src 0 pwl(0 0 {ten} 0 {ten + 0.2n} {vdd})
ren en_src en_pad 100
xen en_pad 0 0 vdd vdd hold_rst sky130_fd_sc_hd__inv_1
vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rclk clk_src clk_pad 100
xclk1 clk_pad 0 0 vdd vdd clk_n sky130_fd_sc_hd__inv_2
xclk2 clk_n 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

* Largest step, also the print step. At slow_hot 10 ps moved the signal
* margin by 0.01 mV against 20 ps, for 1.7 times the run time.
.param max_step=20p
.csparam max_step={max_step}

.control
set wr_singlescale
set wr_vecnames

* Write the record for bench/detector.tcl, which takes every figure from it.
* Decisions come on clk edges at 5 ns + k x 20 ns. The run without a carrier
* is the detector_quiet bench.
save v(coil) v(det) v(ref) v(cmp) v(clk)
tran $&max_step 1412n 0 $&max_step
wrdata detector_ramp.txt v(coil) v(det) v(ref) v(cmp) v(clk)
.endc

.end
