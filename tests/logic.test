# Control logic bench tests

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench logic.tcl]
set cases [file join $root tests cases]

proc logic_case {name} {
    set handle [open [file join $::cases logic_$name.txt]]
    set text [read $handle]
    close $handle
    return $text
}

# Copy what the logic bench reads into a scratch folder
proc logic_copy {name} {
    set copy [file join /tmp logic_test_[pid]_$name]
    file delete -force $copy
    file mkdir $copy
    foreach folder {rtl model bench} {
        file copy [file join $::root $folder] $copy
    }
    return $copy
}

# Result lines

test logic-summary-known {a bench's result line gives its count} -body {
    list [logic::summary [logic_case good] failures] \
        [logic::summary [logic_case reset_good] {unknown outputs}]
} -result {3 2}

test logic-summary-missing {a bench that ends without its result line fails} -body {
    logic::summary [logic_case missing] failures
} -returnCodes error -match glob -result {*without its result line*}

test logic-summary-garbled {a garbled count fails} -body {
    logic::summary [logic_case garbled] failures
} -returnCodes error -match glob -result {*cannot read the result line*}

test logic-summary-wrong-bench {the reset test's result does not pass as the bench's} -body {
    logic::summary [logic_case reset_good] failures
} -returnCodes error -match glob -result {*cannot read the result line*}

test logic-summary-twice {two result lines fail} -body {
    logic::summary "[logic_case good][logic_case good]" failures
} -returnCodes error -match glob -result {*2 result lines*}

# Runner

test logic-runner-no-netlist {the runner fails without the netlist} -body {
    list [catch {exec tclsh [file join $root bench logic.tcl] [file join $root build missing 6_final.v] 2>@1} message] \
        [string match {*cannot read the netlist*} $message]
} -result {1 1}

test logic-runner-truncated-netlist {a netlist that does not compile fails} -setup {
    set work [file join /tmp logic_test_[pid]_truncated]
} -body {
    logic::simulate $root $work logic_reset [file join $cases logic_netlist_truncated.v] truncated
} -cleanup {
    file delete -force $work
} -returnCodes error -match glob -result {*iverilog failed on logic_reset*}

# Planted fault, on the RTL alone: signoff's fault entry runs the netlist too

test logic-clean-rtl {the clean RTL passes the bench and the reset test} -setup {
    set work [file join /tmp logic_test_[pid]_clean]
} -body {
    list [logic::simulate $root $work logic_tb rtl clean] \
        [logic::simulate $root $work logic_reset rtl clean]
} -cleanup {
    file delete -force $work
} -result {0 0}

test logic-fault-ready-single-low {the planted fault fails the bench on a copy} -setup {
    set copy [logic_copy fault]
} -body {
    exec patch -p1 -d $copy -i [file join $root tests faults ready_single_low.patch]
    expr {[logic::simulate $copy [file join $copy work] logic_tb rtl fault] > 0}
} -cleanup {
    file delete -force $copy
} -result 1

cleanupTests
