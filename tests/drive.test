# Control drive tests

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench drive.tcl]

set logic [file join $root spice mahos_ctrl.spice]
set cases [file join $root tests cases]

test drive-bench-1 {the bench drive uses the logic's cells on every control input} -body {
    drive::compare $logic [list [file join $root bench drive.spice]] -all
} -result {}

test drive-bench-2 {no bench deck drives a control input with other cells} -body {
    drive::compare $logic [lsort [glob [file join $root bench *.sp]]]
} -result {}

test drive-bench-3 {the detector benches drive hold_rst themselves} -body {
    lmap name {detector detector_quiet} {
        dict exists [drive::drivers [file join $root bench $name.sp]] hold_rst
    }
} -result {1 1}

test drive-bench-4 {every deck that the model bench writes includes the bench drive} -body {
    set channel [open [file join $root bench model.tcl]]
    set text [read $channel]
    close $channel
    string match {*bench drive.spice*} $text
} -result 1

test drive-mismatch-1 {earlier cells on on_a, on_b and low_on are caught} -body {
    llength [drive::compare $logic [list [file join $cases drive_mismatch.spice]]]
} -result 3

test drive-mismatch-2 {swapped nor2_1 inputs are caught} -body {
    drive::compare $logic [list [file join $cases drive_swapped.spice]]
} -match glob -result {*on_b from nor2_1 (hold_rst low_on)*}

test drive-mismatch-3 {a bench file that leaves a control input undriven fails with -all} -body {
    drive::compare $logic [list [file join $root bench detector.sp]] -all
} -match glob -result {*no bench file drives on_a*}

test drive-logic-1 {a logic netlist cut short fails} -body {
    drive::compare [file join $cases ctrl_garbled.spice] [list [file join $root bench drive.spice]]
} -returnCodes error -result "drive: [file join $cases ctrl_garbled.spice] holds no complete mahos_ctrl subcircuit"

test drive-logic-2 {a logic netlist without the on_b cell fails} -body {
    drive::compare [file join $cases ctrl_no_on_b.spice] [list [file join $root bench drive.spice]]
} -returnCodes error -result "drive: [file join $cases ctrl_no_on_b.spice] drives no on_b"

test drive-logic-3 {a missing logic netlist fails} -body {
    drive::compare [file join $cases nothing.spice] [list [file join $root bench drive.spice]]
} -returnCodes error -match glob -result {drive: cannot read *nothing.spice}

test drive-logic-4 {a missing bench file fails} -body {
    drive::compare $logic [list [file join $cases nothing.spice]]
} -returnCodes error -match glob -result {drive: cannot read *nothing.spice}

cleanupTests
