* Pad test top level with the rfout pad

.subckt pads_top vdd vss coil rfout
xcore vdd vss iref on_a on_b low_on hold_rst clk coil rfout cmp mahos_core
cpad rfout vss 150f
.ends pads_top
