# Supply carrier with the decoupling feed

# Print the run's log and its supply_carrier figure, and fail when the
# figure is missing or above the specification's 1 mA
lassign $argv values corner log
set limit 1.0

if {$log ne "" && [file readable $log]} {
    set f [open $log]
    puts -nonewline [read $f]
    close $f
}
if {![file readable $values]} {
    puts "feed-check: $corner: no figures in $values"
    exit 1
}
set f [open $values]
set rows [split [read $f] \n]
close $f

set found {}
foreach row $rows {
    set cells [split $row ,]
    if {[lindex $cells 0] eq "supply_carrier" && [lindex $cells 1] eq $corner} { set found [lindex $cells 2] }
}
if {![string is double -strict $found]} {
    puts "feed-check: $corner: no supply_carrier figure in $values"
    exit 1
}
if {$found > $limit} {
    puts [format "feed-check: %s: supply_carrier %.3f mA, above %.1f mA: FAIL" $corner $found $limit]
    exit 1
}
puts [format "feed-check: %s: supply_carrier %.3f mA, within %.1f mA" $corner $found $limit]
