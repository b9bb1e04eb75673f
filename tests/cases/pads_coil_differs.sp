* Pad test deck with a coil pin of 100 fF

xcore vdd 0 iref on_a on_b low_on hold_rst clk coil rfout cmp mahos_core
xcoil coil vdd coil_model
rload rfout 0 50
cpad rfout 0 150f
cpad_coil coil 0 100f

.end
