* Mahos top level

.include mahos_core.spice
.include mahos_ctrl.spice

.subckt mahos vdd vss en range_hi clk rst_n iref coil rfout ready

* analog core
xcore vdd vss iref on_a on_b low_on hold_rst clk coil rfout cmp mahos_core

* control logic, synthesized netlist
xctrl clk rst_n en range_hi cmp on_a on_b low_on hold_rst ready vdd vss mahos_ctrl

* rfout pad, capacitance estimate
cpad rfout vss 150f

.ends mahos
