# Drive margin of the power bench

# Figure NAME printed as "NAME = VALUE" in the post log FILE
proc figure {file name} {
    if {![file readable $file]} {
        error "drive margin: cannot read $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]} {
        error "drive margin: $file prints no $name"
    }
    return $value
}

lassign $argv reference weak limit
if {$limit eq "" || ![string is double -strict $limit]} {
    puts stderr "usage: tclsh bench/drive_margin.tcl REFERENCE_LOG INV1_LOG LIMIT_DB"
    exit 2
}

# Compare each range's power
set status 0
puts [format "%-10s %14s %14s %10s" figure "product, dBm" "inv_1, dBm" "change, dB"]
foreach name {p_high_dbm p_low_dbm} {
    if {[catch {
        set product [figure $reference $name]
        set inverter [figure $weak $name]
    } message]} {
        puts $message
        exit 1
    }
    set change [expr {$inverter - $product}]
    puts [format "%-10s %14.2f %14.2f %10.2f" $name $product $inverter $change]
    if {abs($change) > $limit} {
        puts "drive margin: $name moves by [format %.2f [expr {abs($change)}]] dB, more than $limit dB"
        set status 1
    }
}
if {$status == 0} {
    puts "drive margin: both ranges within $limit dB"
}
exit $status
