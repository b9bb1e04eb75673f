# Flow report reader tests

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass fail skip error}

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] flow.test.[pid]]

# Lay out case files as a finished run and read it.
# The cut-down run of rtl/mahos_ctrl.sv gave slow 4.0567 ns setup and 0.3721 ns
# hold (removal at rst_n), fast 4.5875 and 0.1405 ns, and no violations.
proc run_reader {{route route} {drc drc_count} {corners corner_slack} {finish finish}} {
    global root cases scratch
    file delete -force $scratch
    set logs [file join $scratch logs sky130hd mahos_ctrl base]
    set reports [file join $scratch reports sky130hd mahos_ctrl base]
    file mkdir $logs $reports
    foreach {name target} [list \
            flow_$route.json $logs/5_2_route.json \
            flow_$drc.rpt $reports/6_drc_count.rpt \
            flow_$corners.rpt $reports/6_corner_slack.rpt \
            flow_$finish.json $logs/6_report.json] {
        if {[file exists [file join $cases $name]]} {
            file copy [file join $cases $name] $target
        }
    }
    set status [catch {exec [info nameofexecutable] [file join $root flow report.tcl] $scratch 2>@1} output]
    file delete -force $scratch
    return [list $status $output]
}

# Pick the figures out of the reader's output
proc figures {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Known run

test flow-known {the cut-down run gives its known figures} -body {
    lassign [run_reader] status output
    set found [figures $output]
    list $status [dict keys $found] [dict get $found violations] \
        [near [dict get $found slack_slow_ns] 0.3721 1e-4] [near [dict get $found slack_fast_ns] 0.1405 1e-4]
} -result {0 {violations slack_slow_ns slack_fast_ns} 0 1 1}

test flow-setup-worst {setup is taken where it is below hold, hold elsewhere} -body {
    lassign [run_reader route drc_count corner_slack_setup finish_setup] status output
    set found [figures $output]
    list $status [near [dict get $found slack_slow_ns] 0.1834 1e-4] [near [dict get $found slack_fast_ns] 0.1405 1e-4]
} -result {0 1 1}

test flow-violations {routing, antenna and final DRC violations add up} -body {
    lassign [run_reader route_violations drc_count_violations] status output
    list $status [dict get [figures $output] violations]
} -result {0 6}

# Missing or garbled input

test flow-no-fast {a missing corner section fails} -body {
    lassign [run_reader route drc_count corner_slack_no_fast] status output
    list $status [string match "*no worst max slack of corner fast*" $output] [dict size [figures $output]]
} -result {1 1 0}

test flow-garbled {a garbled slack fails} -body {
    lassign [run_reader route drc_count corner_slack_garbled] status output
    list $status [string match "*slack of corner slow is not a number: '0.37.21'*" $output] [dict size [figures $output]]
} -result {1 1 0}

test flow-no-drc {a missing final DRC count fails} -body {
    lassign [run_reader route nothing] status output
    list $status [string match "*cannot read*6_drc_count.rpt*" $output]
} -result {1 1}

test flow-no-metric {route metrics without the DRC count fail} -body {
    lassign [run_reader finish] status output
    list $status [string match "*has no detailedroute__route__drc_errors*" $output]
} -result {1 1}

test flow-stale {corner slack that disagrees with the finish metrics fails} -body {
    lassign [run_reader route drc_count corner_slack_setup finish] status output
    list $status [string match "*differs from finish__timing__setup__ws*" $output]
} -result {1 1}

cleanupTests
