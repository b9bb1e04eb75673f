# Mahos core extraction with merged devices

set gds [lindex $argv end-1]
set out [lindex $argv end]
set ports {vdd vss iref on_a on_b low_on hold_rst clk coil rfout cmp}

# Read and flatten, as sign-off's own extraction does
gds read $gds
load mahos_core
cellname rename mahos_core mahos_core_cells
select top cell
flatten mahos_core
load mahos_core

# Ports in the schematic's order
set index 0
foreach name $ports {
    goto $name
    port make [incr index]
}

# Capacitance only; parallel fingers merged into one device each
extract style ngspice()
extract do capacitance
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice subcircuit top on
ext2spice format ngspice
ext2spice -o $out
puts "extract: wrote $out"
quit -noprompt
