# Coil sweep record tests

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench coil_sweep.tcl]

# Run folders of a sweep, as signoff sim names them, with no records in them
proc runs {names} {
    set folder [file join [temporaryDirectory] coil_sweep_[incr ::runCount]]
    file delete -force $folder
    foreach name $names {
        file mkdir [file join $folder spec power $name]
    }
    return $folder
}
set runCount 0

puts "coil sweep: values and folders"
test value-suffixes {run folder values with and without SPICE suffixes} -body {
    list [sweep::number 0.0] [sweep::number 50f] [sweep::number 7.5]
} -result {0.0 5e-14 7.5}

test value-garbled {a garbled value fails} -body {
    sweep::number 5x0f
} -returnCodes error -match glob -result {*is not a value}

test rows-sorted {runs come back in the order of the swept value, each once} -body {
    set folder [runs {slow_cold_coil_pin_added_100f slow_cold_coil_pin_added_0.0 slow_cold_coil_pin_added_50f}]
    lmap row [sweep::rows $folder coil_pin_added slow_cold] {dict get $row value}
} -result {0.0 5e-14 1e-13}

test rows-skip-reference {the reference-tolerance rows' runs of a sweep are left out} -body {
    set folder [runs {slow_cold_coil_pin_added_0.0 slow_cold_coil_pin_added_0.0_iref_90u slow_cold_coil_pin_added_50f_iref_110u slow_cold_coil_pin_added_50f}]
    lmap row [sweep::rows $folder coil_pin_added slow_cold] {dict get $row value}
} -result {0.0 5e-14}

test rows-unmeasured {a run without records is kept with its error} -body {
    set folder [runs {slow_hot_qcoil_10.0}]
    set row [lindex [sweep::rows $folder qcoil slow_hot] 0]
    list [dict exists $row error] [dict get $row verdict]
} -result {1 {no log}}

test rows-none {a sweep with no run fails} -body {
    sweep::rows [runs {}] qcoil slow_hot
} -returnCodes error -match glob -result {sweep: no run of the power bench*}

for {set k 1} {$k <= $runCount} {incr k} {
    file delete -force [file join [temporaryDirectory] coil_sweep_$k]
}
cleanupTests
