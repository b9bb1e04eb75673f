# Layout step failure tests

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]

# Run make layout into a temporary folder that holds an earlier build, with a
# copy of the drawing script that has one garbled line after the device's
# centre. Returns the exit status, the output, whether the earlier build is
# still there, and the garbled line's number.
proc layout_run {args} {
    set folder [file join $::scratch mahos_layout_test_[pid]_[clock clicks]]
    file mkdir [file join $folder layout]
    close [open [file join $folder layout earlier_build] w]

    # Write the garbled copy
    set f [open [file join $::root layout mahos_core.tcl]]
    set lines [split [read $f] \n]
    close $f
    set at [expr {[lsearch -exact $lines {set X0 145.0}] + 1}]
    set f [open [file join $folder mahos_core.tcl] w]
    puts -nonewline $f [join [linsert $lines $at {rect m1 0 0 1}] \n]
    close $f

    # Run the layout step
    set command [list make --no-print-directory -C $::root layout \
        LAYOUT_DIR=[file join $folder layout] LAYOUT_PLOT=[file join $folder plot.png]]
    foreach setting $args { lappend command [string map [list @ $folder] $setting] }
    puts "layout test: [join $command]"
    set status [catch {exec {*}$command 2>@1} output]
    puts $output
    set kept [file exists [file join $folder layout earlier_build]]
    file delete -force $folder
    return [list $status $output $kept [expr {$at + 1}]]
}

test layout-nokit {a kit path without the kit stops with a message naming it} -body {
    lassign [layout_run PDK_ROOT=nokit] status output kept
    list $status [string match "*no Magic start-up file nokit/*PDK_ROOT (nokit)*" $output] $kept
} -result {1 1 1}

test layout-garbled {a garbled drawing script stops with its line and error} -body {
    lassign [layout_run LAYOUT_SCRIPT=@/mahos_core.tcl] status output kept line
    list $status [string match "*mahos_core.tcl failed at line $line: wrong # args: should be \"rect layer x1 y1 x2 y2\"*" $output] \
        [string match *Traceback* $output] $kept
} -result {1 1 0 1}

cleanupTests
