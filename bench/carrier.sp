* Mahos whole-circuit OOK bursts

.include spice/mahos.spice
.include bench/coil.spice

* reference current, 100 uA with a 10% tolerance
.param iref=100u

* supply through the package
vsup vbat 0 {vdd}
rsup vbat vl 0.2
lsup vl vdd 0.5n
iiref vbat iref {iref}

* top level with its coil, 50 ohm load and a logic load on ready
xmahos vdd 0 en range_hi clk rst_n iref coil rfout ready mahos
xcoil coil vdd coil_model
rload rfout 0 50
* coil pin, connection estimate
cpad_coil coil 0 50f
xready ready 0 0 vdd vdd ready_n sky130_fd_sc_hd__inv_1

* Bursts: low range 20-180 ns, high range 230-390 ns, then low range
* 420-580 ns after a 30 ns gap. range_hi moves only while en is low.
ven en_src 0 pwl(0 0 20n 0 20.2n {vdd} 180n {vdd} 180.2n 0 230n 0 230.2n {vdd}
+ 390n {vdd} 390.2n 0 420n 0 420.2n {vdd} 580n {vdd} 580.2n 0)
vrange range_src 0 pwl(0 0 205n 0 205.2n {vdd} 405n {vdd} 405.2n 0)
vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
* reset asserted until 10 ns
vrst rst_src 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)

* drivers, each from a 100 ohm source through kit inverters
ren en_src en_pad 100
xen1 en_pad 0 0 vdd vdd en_n sky130_fd_sc_hd__inv_2
xen2 en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_2
rrange range_src range_pad 100
xrange1 range_pad 0 0 vdd vdd range_n sky130_fd_sc_hd__inv_2
xrange2 range_n 0 0 vdd vdd range_hi sky130_fd_sc_hd__inv_2
rclk clk_src clk_pad 100
xclk1 clk_pad 0 0 vdd vdd clk_n sky130_fd_sc_hd__inv_2
xclk2 clk_n 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4
rrst rst_src rst_pad 100
xrst rst_pad 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_2

* Largest step, also the print step. At typical 15 ps read every burst
* within 0.04 dB and 0.4% of a 5 ps run, in under a third of its time.
.param max_step=15p
.csparam max_step={max_step}

.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(en) v(ready)

* Bound the step, which would otherwise default to the print step and leave
* truncation error alone to set it while the carrier runs.
tran $&max_step 600n 0 $&max_step
wrdata carrier.txt v(rfout) v(en) v(ready)
.endc

.end
