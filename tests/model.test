# Model bench tests

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench model.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Gate record driven at FREQUENCY with AMPLITUDE, drawing G + jB, in uneven steps
proc driven_record {frequency amplitude g b span} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set seed 97
    set result [dict create time {} v(coil) {} i(vmeter) {}]
    set t 0.0
    while {$t <= $span} {
        set v [expr {$amplitude * sin($omega * $t)}]
        set i [expr {$g * $v + $b * $amplitude * cos($omega * $t)}]
        dict lappend result time $t
        dict lappend result v(coil) [expr {1.8 + $v}]
        dict lappend result i(vmeter) $i
        set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
        set t [expr {$t + 1e-12 * (1 + ($seed >> 16) % 8)}]
    }
    return $result
}

# Clock and comparator record for the fine levels of a plan, where the
# comparator decides high from LEVEL up
proc decision_record {fines trip} {
    set result [dict create time {} v(cmp) {} v(clk) {}]
    set stop [lindex $fines end 2]
    set decision 0.0
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + 0.1e-9}]} {
        set phase [expr {fmod($t - 5e-9 + 20e-9, 20e-9)}]
        set clk [expr {$phase < 10e-9 ? 1.8 : 0.0}]
        set level 0.0
        foreach fine $fines {
            lassign $fine amplitude t0 t1
            if {$t >= $t0 - 20e-9 && $t < $t1} {set level $amplitude}
        }
        if {$phase < 0.1e-9} {set decision [expr {$level >= $trip ? 1.8 : 0.0}]}
        dict lappend result time $t
        dict lappend result v(cmp) $decision
        dict lappend result v(clk) $clk
    }
    return $result
}

set fines {{0.05 60e-9 80e-9} {0.1 100e-9 120e-9} {0.15 140e-9 160e-9} {0.2 180e-9 200e-9} {0.25 220e-9 240e-9}}

test model-admittance {fundamental admittance of a known load} -body {
    set data [driven_record 2.4e9 0.5 2e-3 3e-3 20e-9]
    set measured [model::admittance [dict get $data time] [dict get $data v(coil)] \
        [dict get $data i(vmeter)] 2.4e9 10e-9 15e-9]
    lassign [dict get $measured y] g b
    lassign [dict get $measured i2] real imaginary
    list [near [dict get $measured amplitude] 0.5 0.001] [near $g 2e-3 1e-5] [near $b 3e-3 1e-5] \
        [near [expr {hypot($real, $imaginary)}] 0 1e-6]
} -result {1 1 1 1}

# A core that draws second-harmonic current (-0.75 - j2.29) mA against a
# gate network of (3.4 + j32.6) mS leaves 0.073 V of second harmonic at the
# gate, which in the frame of a sine drive is -0.061 cos - 0.041 sin
test model-second-harmonic {second harmonic of a free gate} -body {
    lassign [model::second_harmonic {0.7798 0.1504} {-0.7484e-3 -2.2918e-3} {3.396e-3 32.6e-3}] cosine sine
    list [near $cosine -0.0610 0.001] [near $sine -0.0411 0.001]
} -result {1 1}

test model-schedule-harmonic {schedule carries each level's second harmonic} -setup {
    set folder [makeDirectory model_schedule]
} -body {
    set plan [model::plan {high 2.4e9 low 2.45e9} 1.8]
    model::write_schedule $folder $plan [dict create {high 0.5} {0.02 -0.01}]
    set channel [open [file join $folder drive_schedule.spice]]
    set text [read $channel]
    close $channel
    regexp -line {^vsecond_cos .*$} $text line
    list [regexp { 0.02 } $line] [regexp -all { 0.02 } $line] [regexp {\.csparam tstop=} $text]
} -cleanup {
    removeDirectory model_schedule
} -result {1 2 1}

test model-admittance-short {window shorter than a period} -body {
    set data [driven_record 2.4e9 0.5 2e-3 3e-3 5e-9]
    model::admittance [dict get $data time] [dict get $data v(coil)] \
        [dict get $data i(vmeter)] 2.4e9 1e-9 1.2e-9
} -returnCodes error -match glob -result {*no whole period*}

test model-resonance {susceptance zero of a tank table} -body {
    set rows {{2.2e9 1e-3 -4e-3 0.3} {2.3e9 1e-3 -2e-3 0.3} {2.5e9 1e-3 2e-3 0.3}}
    near [model::resonance $rows] 2.4e9 1e3
} -result 1

test model-resonance-none {tank that never crosses zero} -body {
    model::resonance {{2.2e9 1e-3 -4e-3 0.3} {2.3e9 1e-3 -2e-3 0.3}}
} -returnCodes error -match glob -result {*does not cross zero*}

test model-interpolate {tank table between rows} -body {
    set rows {{2.2e9 1e-3 -4e-3 0.3} {2.4e9 3e-3 0 0.5}}
    list [near [model::interpolate $rows 1 2.3e9] 2e-3 1e-9] [near [model::interpolate $rows 3 2.35e9] 0.45 1e-9]
} -result {1 1}

test model-interpolate-outside {frequency outside the table} -body {
    model::interpolate {{2.2e9 1e-3 -4e-3 0.3} {2.4e9 3e-3 0 0.5}} 1 2.5e9
} -returnCodes error -match glob -result {*above the table*}

test model-threshold {trip between two fine levels} -body {
    model::threshold [decision_record $fines 0.15] [dict create fines $fines]
} -result 0.125

test model-threshold-never {comparator that never trips} -body {
    model::threshold [decision_record $fines 0.5] [dict create fines $fines]
} -returnCodes error -match glob -result {*does not trip*}

test model-plan {schedule covers every level once} -body {
    set plan [model::plan {high 2.4e9 low 2.45e9} 1.8]
    set low [llength [lsearch -all -index 0 [dict get $plan levels] low]]
    set high [llength [lsearch -all -index 0 [dict get $plan levels] high]]
    list $low $high [llength [dict get $plan fines]] [dict keys [dict get $plan currents]]
} -result {19 15 8 {off low high}}

test model-figures {figures of a model run} -body {
    model::figures "model: high range\np_high_dbm = -3.10\np_low_dbm = -14.2\n" {p_high_dbm p_low_dbm}
} -result {p_high_dbm -3.10 p_low_dbm -14.2}

test model-figures-missing {model run without a figure} -body {
    model::figures "p_high_dbm = -3.10\n" {p_high_dbm p_low_dbm}
} -returnCodes error -match glob -result {*printed no p_low_dbm*}

test model-figures-garbled {model run with a garbled figure} -body {
    model::figures "p_high_dbm = -3.1x\np_low_dbm = -14.2\n" {p_high_dbm p_low_dbm}
} -returnCodes error -match glob -result {*not a number*}

test model-tank-garbled {tank table with a garbled number} -setup {
    set folder [makeDirectory model_tank]
    foreach range {high low} {
        set channel [open [file join $folder tank_$range] w]
        puts $channel " frequency g b h"
        puts $channel " 2.2e9 1e-3 -4e-3 0.3"
        puts $channel " 2.4e9 1e-3 0.0x 0.3"
        close $channel
    }
} -body {
    model::tank $folder
} -cleanup {
    removeDirectory model_tank
} -returnCodes error -match glob -result {*garbled number*}

# The model itself in Icarus, on parameters with a known answer: the gate
# settles at 0.75 V, so the high range gives (0.5 * 0.75)^2 / 100 W. The
# net conductance of -2 mS over a susceptance slope of 1.59 pF grows the
# envelope at 1.26e9 /s, so t90 lies ln(1.8) / 1.26e9 s after t50 (2 ns).
test model-icarus-known {model solves the known parameters} -body {
    set folder [makeDirectory model_icarus]
    set figures [model::simulate $folder [file join $root tests cases model_params_known.txt]]
    list [near [dict get $figures p_high_dbm] 1.48 0.05] [near [dict get $figures p_low_dbm] -6.48 0.05] \
        [near [dict get $figures idd_high_ma] 6.7 0.001] [near [dict get $figures freq_high_ghz] 2.4 0.001] \
        [near [dict get $figures t90_high_ns] 2.47 0.05]
} -cleanup {
    removeDirectory model_icarus
} -result {1 1 1 1 1}

test model-icarus-garbled {model refuses a garbled parameter file} -body {
    set folder [makeDirectory model_icarus]
    model::simulate $folder [file join $root tests cases model_params_garbled.txt]
} -cleanup {
    removeDirectory model_icarus
} -returnCodes error -match glob -result {*garbled core row*}

test model-icarus-missing {model refuses a missing parameter file} -body {
    set folder [makeDirectory model_icarus]
    model::simulate $folder [file join $root tests cases no_such_params.txt]
} -cleanup {
    removeDirectory model_icarus
} -returnCodes error -match glob -result {*cannot open*}

# The supply check on a testbench that gives vdd in its declaration only
proc supply_run {folder vdd} {
    global root
    set binary [file join $folder supply_tb.vvp]
    set sources [lmap name {model/mahos_model.sv rtl/mahos_ctrl.sv tests/cases/model_supply_tb.sv} {file join $root $name}]
    set parameters [file join $root tests cases model_params_known.txt]
    puts "model: supply check with vdd declared at $vdd V"
    exec iverilog -g2012 -I [file join $root model] -o $binary "-Pmodel_supply_tb.PARAMS=\"$parameters\"" \
        -Pmodel_supply_tb.VDD=$vdd {*}$sources 2>@1
    exec vvp -n $binary -none 2>@1
}

test model-supply-declared-differs {a declared supply of 1.62 V on parameters taken at 1.8 V warns once} -body {
    set folder [makeDirectory model_supply]
    set output [supply_run $folder 1.62]
    list [regexp -all {warning: vdd 1\.620 V differs from the parameters' 1\.800 V} $output] \
        [string match "*model_supply_tb: done*" $output]
} -cleanup {
    removeDirectory model_supply
} -result {1 1}

test model-supply-declared-matches {a declared supply of 1.8 V on parameters taken at 1.8 V is silent} -body {
    set folder [makeDirectory model_supply]
    set output [supply_run $folder 1.8]
    list [string match "*warning*" $output] [string match "*model_supply_tb: done*" $output]
} -cleanup {
    removeDirectory model_supply
} -result {0 1}

cleanupTests
