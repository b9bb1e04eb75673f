* The cells of bench power
* mahos_core, extracted by the project
.subckt mahos_core vdd vss iref on_a on_b low_on hold_rst clk coil rfout cmp
.ends mahos_core
