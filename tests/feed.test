# Decoupling feed network tests

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout feed.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test feed-ladder {two sections on one bar fed at one end: 4 ohm by hand} -body {
    set est [feed::read_estimate $cases/feed_small.feed]
    set esr [dict get [feed::row_esr [feed::network $est 2]] 0]
    near $esr 4.0 1e-9
} -result 1

test feed-two-bars {one section fed from both bars: 7.5 ohm twice in parallel} -body {
    set est [feed::read_estimate $cases/feed_two_bars.feed]
    set esr [dict get [feed::row_esr [feed::network $est 1]] 0]
    near $esr 3.75 1e-9
} -result 1

test feed-insert {the device is split by section with its gates on the network} -body {
    set est [feed::read_estimate $cases/feed_small.feed]
    set text [dict get [feed::insert $cases/feed_small.spice $est 2] text]
    list [regexp -all -line {^Xfeed_0_[01] vss g0_[01] vss vss sky130_fd_pr__nfet_01v8 .* M=2$} $text] \
        [regexp -all -line {^X0 } $text] [regexp -all -line {^R} $text] [regexp -all -line {^X1 vdd vss} $text]
} -result {2 0 4 1}

test feed-garbled-estimate {a bad number in the estimate fails} -body {
    feed::read_estimate $cases/feed_garbled.feed
} -returnCodes error -match glob -result {*bad number 'four'*}

test feed-missing-netlist {a missing netlist fails} -body {
    set est [feed::read_estimate $cases/feed_small.feed]
    feed::insert $cases/no_such_netlist.spice $est 2
} -returnCodes error -match glob -result {feed: no netlist *}

test feed-garbled-netlist {a netlist without the core's subcircuit fails} -body {
    set est [feed::read_estimate $cases/feed_small.feed]
    feed::insert $cases/feed_no_subckt.spice $est 2
} -returnCodes error -match glob -result {*has no .subckt mahos_core*}

test feed-wrong-count {an estimate that misses fingers of the netlist fails} -body {
    set est [feed::read_estimate $cases/feed_small.feed]
    feed::insert $cases/feed_wrong_count.spice $est 2
} -returnCodes error -match glob -result {*estimate has 4 fingers and * has 6*}

cleanupTests
