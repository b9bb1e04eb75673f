* Mahos supply current with en low

.include spice/mahos_core.spice
.include bench/coil.spice
.include bench/drive.spice

* core with its coil, pads and 50 ohm load
xcore vdd 0 iref on_a on_b low_on hold_rst clk coil rfout cmp mahos_core
xcoil coil vdd coil_model
rload rfout 0 50
* rfout pad, capacitance estimate
cpad rfout 0 150f
* coil pin, connection estimate
cpad_coil coil 0 50f

* en low, low range, clock running, so the comparator's switching current
* is counted
ven en_src 0 0
vrange range_src 0 0
vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)

.control
save i(vsup) v(iref)

* No carrier runs, so the print step alone bounds the step.
tran 50p 65n

* Average over two clock periods after the first edge has settled
meas tran supply_avg avg i(vsup) from=25n to=65n
meas tran iref_avg avg v(iref) from=25n to=65n
let idd_off_ua = -supply_avg * 1e6
let iref_v = iref_avg
print idd_off_ua
print iref_v
.endc

.end
