* Pad test deck whose rfout pad sits in the included top level

.include pads_top.spice
xtop vdd 0 coil rfout pads_top
xcoil coil vdd coil_model
rload rfout 0 50
cpad_coil coil 0 50f

.end
