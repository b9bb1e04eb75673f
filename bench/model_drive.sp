* Model bench: the gate driven with the tails on

* core with its coil, pad and 50 ohm load
xcore vdd 0 iref on_a on_b low_on hold_rst clk coil rfout cmp mahos_core
xcoil coil vdd coil_model
rload rfout 0 50
* rfout pad, capacitance estimate
cpad rfout 0 150f
* coil pin, connection estimate
cpad_coil coil 0 50f

* Gate driven about the supply node, as the coil holds it, through a meter.
* The amplitude, second harmonic, frequency, en and range schedules and the
* run's length come from drive_schedule.spice.
vmeter gate_drive coil 0
bgate gate_drive 0 v = v(vdd) + v(amplitude) * sin(2 * pi * 1e9 * v(frequency) * time)
+ + v(second_cos) * cos(4 * pi * 1e9 * v(frequency) * time)
+ + v(second_sin) * sin(4 * pi * 1e9 * v(frequency) * time)
.include drive_schedule.spice
vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)

.control
set wr_singlescale
set wr_vecnames
save v(coil) i(vmeter) i(vsup) v(cmp) v(clk)
tran 10p $&tstop 0 10p
wrdata drive.txt v(coil) i(vmeter) i(vsup) v(cmp) v(clk)
.endc
