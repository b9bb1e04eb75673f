# Mahos control logic synthesis

# Run inside Yosys: tcl rtl/synth.tcl LIBERTY SOURCE JSON
yosys -import
lassign $argv liberty source json

# Read the kit cells and the design
yosys read_liberty -lib $liberty
yosys read_slang $source --top mahos_ctrl
yosys hierarchy -check -top mahos_ctrl
yosys synth -top mahos_ctrl -flatten

# Map flops and gates to the kit cells
yosys dfflibmap -liberty $liberty
# Keep to plain cells with a usable drive
set avoid {}
foreach pattern {sky130_fd_sc_hd__lpflow_* sky130_fd_sc_hd__clk* sky130_fd_sc_hd__probe* sky130_fd_sc_hd__*_0} {
    lappend avoid -dont_use $pattern
}
yosys abc -liberty $liberty {*}$avoid
yosys opt_clean -purge

# Tie constants to kit tie cells and buffer every port-to-port connection
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys insbuf -buf sky130_fd_sc_hd__buf_2 A X
yosys opt_clean -purge
yosys check -assert
yosys stat -liberty $liberty

yosys write_json $json
