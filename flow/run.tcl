# Control logic through the stock OpenROAD flow
#
# Usage: tclsh flow/run.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Check the tools and the kit
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "flow: $name is not set"
        exit 1
    }
}
set flowHome $env(FLOW_HOME)
if {![file readable $flowHome/Makefile] || ![file isdirectory $flowHome/platforms/sky130hd]} {
    puts stderr "flow: no stock flow with sky130hd under $flowHome"
    exit 1
}
foreach tool {make openroad yosys klayout} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "flow: $tool is not on PATH"
        exit 1
    }
}

# Start from an empty work folder
set work [file join $root build flow]
file delete -force $work
file mkdir $work
set log [file join $work flow.log]

# Copy the flow's DRC deck to run it on one thread
set deck [file join $flowHome platforms sky130hd drc sky130hd.lydrc]
set handle [open $deck]
set text [read $handle]
close $handle
if {[regsub -all -line {^threads\(\d+\)$} $text {threads(1)} text] != 1} {
    puts stderr "flow: expected one threads() line in $deck"
    exit 1
}
file mkdir $work/deck
set handle [open $work/deck/sky130hd.lydrc w]
puts -nonewline $handle $text
close $handle

# Keep the caller's make options out of the flow
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain env($name)
}
set env(TMPDIR) /tmp

set options [list -C $flowHome \
    DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work \
    NUM_CORES=2 \
    KLAYOUT_DRC_FILE=$work/deck/sky130hd.lydrc]

# Run each stage, then the final DRC
puts "flow: log in build/flow/flow.log"
foreach stage {synth floorplan place cts route finish drc} {
    set start [clock seconds]
    puts -nonewline "flow: $stage ... "
    flush stdout
    if {[catch {exec make {*}$options $stage >>& $log} message]} {
        puts "failed"
        puts stderr "flow: $stage failed, last lines of build/flow/flow.log:"
        set handle [open $log]
        set lines [split [string trimright [read $handle]] \n]
        close $handle
        puts stderr [join [lrange $lines end-30 end] \n]
        exit 1
    }
    puts "[expr {[clock seconds] - $start}] s"
}

set netlist build/flow/results/sky130hd/mahos_ctrl/base/6_final.v
if {![file readable $netlist]} {
    puts stderr "flow: the flow ended without $netlist"
    exit 1
}
set handle [open $work/flow.stamp w]
puts $handle [clock format [clock seconds] -format %Y-%m-%dT%H:%M:%S]
close $handle
puts "flow: wrote $netlist"
