# Control logic benches in Icarus
#
# Usage: tclsh bench/logic.tcl ?NETLIST?

namespace eval logic {
    # Final netlist of the stock flow
    variable netlist build/flow/results/sky130hd/mahos_ctrl/base/6_final.v
    variable rtl rtl/mahos_ctrl.sv
    variable model model/mahos_model.sv

    # Top module of each bench, its sources besides the design (model stands
    # for the model's file), and the words of its result line
    variable benches {
        logic_tb    {{model bench/logic_tb.sv} failures}
        logic_reset {{bench/logic_reset.sv} {unknown outputs}}
    }
}

# Count on the single result line of a bench's output
proc logic::summary {text words} {
    set lines [regexp -all -inline -line {^result:.*$} $text]
    if {[llength $lines] == 0} {
        error "logic: the bench ended without its result line"
    }
    if {[llength $lines] > 1} {
        error "logic: the bench printed [llength $lines] result lines"
    }
    set line [string trimright [lindex $lines 0]]
    if {![regexp "^result: (\[0-9\]+) [string map {{ } {\s+}} $words]\$" $line -> count]} {
        error "logic: cannot read the result line \"$line\""
    }
    return [scan $count %d]
}

# The kit's cell models with functional gates and a unit delay on every flop
proc logic::cell_models {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "logic: PDK_ROOT is not set"
    }
    set folder $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    set files [list $folder/primitives.v $folder/sky130_fd_sc_hd.v]
    foreach file $files {
        if {![file readable $file]} {
            error "logic: cannot read $file"
        }
    }
    return [list -DFUNCTIONAL -DUNIT_DELAY=#1 {*}$files]
}

# Compile and run one bench on DESIGN (rtl or a netlist file) in ROOT
#
# Every line of the bench is echoed with LABEL in front, and the count on its
# result line is returned.
proc logic::simulate {root work bench design label} {
    variable benches
    variable rtl
    variable model

    set sources {}
    set options {}
    foreach source [lindex [dict get $benches $bench] 0] {
        if {$source eq "model"} {
            set source $model
        }
        lappend sources [file join $root $source]
    }
    if {$design eq "rtl"} {
        set sources [linsert $sources end-1 [file join $root $rtl]]
    } else {
        set sources [linsert $sources end-1 [file normalize $design]]
        set options [cell_models]
    }
    foreach source $sources {
        if {![file readable $source]} {
            error "logic: cannot read $source"
        }
    }

    # Compile
    file mkdir $work
    set image [file join [file normalize $work] $bench.$label.vvp]
    set log [file join [file normalize $work] $bench.$label.log]
    file delete $image
    puts "$label: compiling $bench"
    if {[catch {exec iverilog -g2012 -s $bench -o $image {*}$options {*}$sources 2>@1} message]} {
        error "logic: iverilog failed on $bench ($label): $message"
    }

    # Run from the root, where the model finds its parameter file
    puts "$label: running $bench"
    set here [pwd]
    cd $root
    set status [catch {
        set channel [open |[list vvp -n $image 2>@1] r]
        set text ""
        set handle [open $log w]
        while {[gets $channel line] >= 0} {
            puts "$label: $line"
            puts $handle $line
            append text $line \n
        }
        close $handle
        close $channel
    } message]
    cd $here
    if {$status} {
        error "logic: vvp failed on $bench ($label): $message"
    }
    return [summary $text [lindex [dict get $benches $bench] 1]]
}

# Run both benches on the RTL and on the netlist, and print the figures
proc logic::main {root netlist} {
    global env
    if {[info exists env(SIGNOFF_DIR)]} {
        set work $env(SIGNOFF_DIR)
    } else {
        set work [file join $root build logic_bench]
    }
    if {![file readable $netlist]} {
        error "logic: cannot read the netlist $netlist"
    }

    set totals {logic_tb 0 logic_reset 0}
    foreach {design label} [list rtl rtl $netlist netlist] {
        foreach bench {logic_tb logic_reset} {
            set count [simulate $root $work $bench $design $label]
            puts "$label: $bench ends with $count [lindex [dict get $logic::benches $bench] 1]"
            dict incr totals $bench $count
        }
    }
    puts "failures = [dict get $totals logic_tb]"
    puts "reset_unknowns = [dict get $totals logic_reset]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh bench/logic.tcl ?NETLIST?"
        exit 2
    }
    if {[llength $argv] == 1} {
        set netlist [file normalize [lindex $argv 0]]
    } else {
        set netlist [file join $root $logic::netlist]
    }
    if {[catch {logic::main $root $netlist} message]} {
        puts stderr $message
        exit 1
    }
}
