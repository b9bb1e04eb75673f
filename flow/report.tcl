# Control logic flow figures
#
# Usage: tclsh flow/report.tcl WORK_HOME

package require json

proc fail {message} {
    puts stderr "report: $message"
    exit 1
}

proc readText {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc readMetric {path key} {
    if {[catch {json::json2dict [readText $path]} metrics]} {
        fail "$path is not JSON: $metrics"
    }
    if {![dict exists $metrics $key]} {
        fail "$path has no $key"
    }
    return [dict get $metrics $key]
}

proc count {value what} {
    if {![string is entier -strict $value] || $value < 0} {
        fail "$what is not a count: '$value'"
    }
    return $value
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh flow/report.tcl WORK_HOME"
    exit 2
}
set work [lindex $argv 0]
set logs [file join $work logs sky130hd mahos_ctrl base]
set reports [file join $work reports sky130hd mahos_ctrl base]

# Count the detailed router's violations
set route [file join $logs 5_2_route.json]
puts "report: reading $route"
set routeDrc [count [readMetric $route detailedroute__route__drc_errors] "routing DRC errors"]
set antenna [count [readMetric $route detailedroute__antenna__violating__nets] "antenna nets"]
puts "report: detailed routing left $routeDrc DRC errors and $antenna antenna nets"

# Count the final DRC's violations
set drc [file join $reports 6_drc_count.rpt]
puts "report: reading $drc"
set finalDrc [count [string trim [readText $drc]] "final DRC count in $drc"]
puts "report: final DRC found $finalDrc violations"

# Read each corner's worst setup and hold slack
set corners [file join $reports 6_corner_slack.rpt]
puts "report: reading $corners"
set corner ""
set slack {}
foreach line [split [readText $corners] \n] {
    if {[regexp {^corner\s+(\S+)\s*$} $line -> corner]} {
        if {[dict exists $slack $corner]} {
            fail "corner $corner appears twice in $corners"
        }
        dict set slack $corner {}
        continue
    }
    if {[regexp {^worst slack (max|min)\s+(.*)$} $line -> side value]} {
        set value [string trim $value]
        if {$corner eq ""} {
            fail "worst slack $side before any corner in $corners"
        }
        if {![string is double -strict $value]} {
            fail "worst $side slack of corner $corner is not a number: '$value'"
        }
        if {[dict exists $slack $corner $side]} {
            fail "worst $side slack of corner $corner appears twice in $corners"
        }
        dict set slack $corner $side $value
    }
}
foreach name {slow fast} {
    foreach side {max min} {
        if {![dict exists $slack $name $side]} {
            fail "no worst $side slack of corner $name in $corners"
        }
    }
    puts "report: $name corner, setup [dict get $slack $name max] ns, hold [dict get $slack $name min] ns"
}

# Hold both corners to the flow's own finish metrics, which give the worst
# over the two, so that a stale or foreign slack report is caught.
set finish [file join $logs 6_report.json]
puts "report: reading $finish"
foreach {side key} {max finish__timing__setup__ws min finish__timing__hold__ws} {
    set metric [readMetric $finish $key]
    if {![string is double -strict $metric]} {
        fail "$key in $finish is not a number: '$metric'"
    }
    set worst [expr {min([dict get $slack slow $side], [dict get $slack fast $side])}]
    if {abs($worst - $metric) > 0.001} {
        fail "worst $side slack of the corners ($worst ns) differs from $key ($metric ns)"
    }
}
puts "report: corners agree with the finish metrics"

puts "violations = [expr {$routeDrc + $antenna + $finalDrc}]"
foreach name {slow fast} {
    set worst [expr {min([dict get $slack $name max], [dict get $slack $name min])}]
    puts [format "slack_%s_ns = %.4f" $name $worst]
}
