# Test runner
#
# Sources every tests/*.test file in one interpreter, reports each test as it
# runs, and exits non-zero when a test fails or is skipped unless its name is a
# key of signoff/pending (a listed miss).

package require tcltest 2
tcltest::configure -verbose {start pass fail skip error} -singleproc 1

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Count results per test, since cleanupTests resets the totals per file
set passed {}
set failed {}
rename ::tcltest::test ::tcltest::TestOriginal
proc ::tcltest::test {name args} {
    set failedBefore $::tcltest::numTests(Failed)
    set passedBefore $::tcltest::numTests(Passed)
    uplevel 1 [list ::tcltest::TestOriginal $name {*}$args]
    if {$::tcltest::numTests(Failed) > $failedBefore} {
        lappend ::failed $name
    } elseif {$::tcltest::numTests(Passed) > $passedBefore} {
        lappend ::passed $name
    } else {
        # a test that neither passed nor failed was skipped, which counts as a failure
        lappend ::failed $name
    }
}

# Read the listed misses
set listed {}
set pending [open signoff/pending]
foreach line [split [read $pending] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    set key [lindex [split $line] 0]
    if {[string first : $key] < 0} {lappend listed $key}
}
close $pending

# Run every test file
set files [lsort [glob -nocomplain tests/*.test]]
if {[llength $files] == 0} {
    puts "no test files found under tests/"
    exit 1
}
foreach file $files {
    puts "== $file"
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "$file: $message"
        lappend failed "$file (crashed)"
    }
}

# Report
set unlisted {}
foreach name $failed {
    if {$name in $listed} {
        puts "listed miss: $name"
    } else {
        lappend unlisted $name
    }
}
foreach name $unlisted {puts "FAILED: $name"}
puts "[llength $passed] passed, [llength $failed] failed"
exit [expr {[llength $unlisted] > 0}]
