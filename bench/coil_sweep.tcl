# Coil sweep records
#
# Usage: tclsh bench/coil_sweep.tcl stamp STAMP
#        tclsh bench/coil_sweep.tcl quality|pin RUNS OUTPUT VALUES STATUS STAMP
#
# The first form, run before the sweep, writes the date, the commit and the
# files with uncommitted changes to STAMP. VALUES is the sweep as given to
# signoff sim's --at, STATUS its exit status.

source [file join [file dirname [file normalize [info script]]] power.tcl]

namespace eval sweep {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # The record measures a range that settles under the bench's 39.8 mV
    # floor too, down to this amplitude, and marks it
    variable recordFloor 0.005

    variable kinds [dict create \
        quality [dict create parameter qcoil corner slow_hot target coil-quality \
            title "Coil Q at slow_hot" heading "Coil Q"] \
        pin [dict create parameter coil_pin_added corner slow_cold target coil-pin \
            title "Coil pin capacitance at slow_cold" heading "Added at the coil pin, fF"]]
}

# SPICE value of a run folder's name as a number
proc sweep::number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnum]?)$} $text -> number suffix]} {
        error "sweep: '$text' is not a value"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# The bench's own verdict from a run's log: the line that the power bench
# failed with, or that it printed its figures
proc sweep::verdict {log} {
    if {![file readable $log]} {
        return "no log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -line {^p_high_dbm = } $text] && [regexp -line {^p_low_dbm = } $text]} {
        return "figures printed"
    }
    foreach {-> message} [regexp -all -inline -line {^power: (.+)$} $text] {
        if {![string match "reading records*" $message]} {
            return "fails: [string trim $message]"
        }
    }
    return "printed no power"
}

# Figures of one run folder, measured from the power bench's records
proc sweep::measure {folder} {
    variable recordFloor
    set data [waveform::load [file join $folder power_l0p5n.txt]]
    set edges [power::edges $data]
    if {[llength $edges] != 2} {
        error "expected two enable edges, found [llength $edges]"
    }
    set time [waveform::column $data time]
    set rfout [waveform::column $data v(rfout)]
    lassign [dict get $power::settings window] start stop
    set result [dict create]
    foreach range {high low} edge $edges {
        set burst [power::burst $data $edge [dict create floor $recordFloor]]
        dict set burst amplitude [waveform::amplitude $time $rfout [expr {$edge + $start}] [expr {$edge + $stop}]]
        dict set result $range $burst
    }
    return $result
}

# Rows of a sweep's run folders, in the order of the parameter's value
proc sweep::rows {runs parameter corner} {
    set folders [glob -nocomplain -type d [file join $runs spec power ${corner}_${parameter}_*]]
    if {[llength $folders] == 0} {
        error "sweep: no run of the power bench at $corner over $parameter in $runs"
    }
    set rows {}
    foreach folder $folders {
        # Skip the runs of the reference-tolerance rows, whose folders add
        # iref after the swept value
        if {![regexp "^${corner}_${parameter}_(\[^_\]+)\$" [file tail $folder] -> text]} continue
        set row [dict create value [number $text] verdict [verdict [file join $folder post.log]]]
        puts "sweep: reading [file tail $folder]"
        if {[catch {measure $folder} figures]} {
            dict set row error $figures
        } else {
            dict set row figures $figures
        }
        lappend rows $row
    }
    return [lsort -real -index 1 $rows]
}

# One table cell of a range's figure, marked under the bench's floor
proc sweep::cell {row range key format scale} {
    if {[dict exists $row error]} {
        return "no figure"
    }
    set burst [dict get $row figures $range]
    set text [format $format [expr {$scale * [dict get $burst $key]}]]
    if {[dict get $burst amplitude] < $power::floor} {
        append text " (under the floor)"
    }
    return $text
}

# Write the date, the commit and the files with uncommitted changes
proc sweep::stamp {file} {
    variable root
    set lines [list [clock format [clock seconds] -format %Y-%m-%d -gmt 1] [exec git -C $root rev-parse --short HEAD]]
    foreach line [split [exec git -C $root status --porcelain --untracked-files=no] \n] {
        if {$line ne ""} {lappend lines [string range $line 3 end]}
    }
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
    puts "sweep: wrote $file"
}

proc sweep::write {kind rows output values status stamp} {
    variable kinds
    set settings [dict get $kinds $kind]
    set parameter [dict get $settings parameter]
    set corner [dict get $settings corner]
    set channel [open $stamp]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        error "sweep: $stamp holds no date and commit"
    }
    set changed [lassign $lines date commit]
    set dirty [expr {[llength $changed] ? " with uncommitted changes to [join $changed {, }]" : ""}]

    set channel [open $output w]
    puts $channel "# [dict get $settings title]"
    puts $channel ""
    puts $channel "Generated by bench/coil_sweep.tcl (make [dict get $settings target]) from the run"
    puts $channel "`signoff sim signoff/mahos.toml power --corner $corner --at $parameter=$values`"
    puts $channel "of $date on commit $commit$dirty. Do not edit."
    puts $channel ""
    if {$kind eq "quality"} {
        puts $channel "The power bench runs at slow_hot with the coil's series resistance set for"
        puts $channel "each Q at 2.4 GHz (bench/coil.spice, parameter qcoil), and everything else"
        puts $channel "as in sign-off, where Q is 10."
    } else {
        puts $channel "The power bench runs at slow_cold with capacitance added at the coil pin"
        puts $channel "(bench/coil.spice, parameter coil_pin_added), beside the 50 fF connection"
        puts $channel "estimate that every bench carries."
    }
    puts $channel ""
    puts $channel "Power and frequency are taken as the power bench takes them, over its window"
    puts $channel "after the envelope has settled. A range whose amplitude stays under the"
    puts $channel "bench's 39.8 mV floor is still measured here and is marked, and the bench"
    puts $channel "then fails, as its last column says. The specification's limits are judged"
    puts $channel "by signoff sim, not here."
    puts $channel ""
    puts $channel "| [dict get $settings heading] | p_high, dBm | p_low, dBm | High range, GHz | Low range, GHz | Power bench |"
    puts $channel "|---|---|---|---|---|---|"
    foreach row $rows {
        set value [dict get $row value]
        set label [expr {$kind eq "quality" ? [format %g $value] : [format %g [expr {$value * 1e15}]]}]
        set verdict [dict get $row verdict]
        if {[dict exists $row error]} {
            append verdict "; not measured: [dict get $row error]"
        }
        puts $channel [format "| %s | %s | %s | %s | %s | %s |" $label \
            [cell $row high dbm %.2f 1] [cell $row low dbm %.2f 1] \
            [cell $row high frequency %.4f 1e-9] [cell $row low frequency %.4f 1e-9] $verdict]
    }
    if {$status != 0} {
        puts $channel ""
        puts $channel "signoff sim exited with status $status, because a run above failed or"
        puts $channel "missed one of the specification's limits."
    }
    close $channel
    puts "sweep: wrote $output"
}

proc sweep::main {arguments} {
    variable kinds
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "stamp"} {
        stamp [lindex $arguments 1]
        return
    }
    if {[llength $arguments] != 6 || ![dict exists $kinds [lindex $arguments 0]]} {
        error "usage: tclsh bench/coil_sweep.tcl stamp STAMP, or quality|pin RUNS OUTPUT VALUES STATUS STAMP"
    }
    lassign $arguments kind runs output values status stamp
    set settings [dict get $kinds $kind]
    set rows [rows $runs [dict get $settings parameter] [dict get $settings corner]]
    set expected [llength [split $values ,]]
    if {[llength $rows] != $expected} {
        error "sweep: found [llength $rows] runs in $runs, expected $expected"
    }
    write $kind $rows $output $values $status $stamp
    foreach row $rows {
        if {[dict exists $row error]} {
            error "sweep: a run could not be measured: [dict get $row error]"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sweep::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
