# Waveform measurement tests

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench waveform.tcl]
set cases [file join $root tests cases]

# Sample EXPRESSION of t from T0 to T1 with uneven steps of 1 to 10 ps
#
# A fixed linear congruential sequence picks the steps, which stands in for
# ngspice's adaptive step.
proc sampled {expression t0 t1} {
    set seed 12345
    set time {}
    set values {}
    set t $t0
    while {$t <= $t1} {
        lappend time $t
        lappend values [expr $expression]
        set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
        set t [expr {$t + 1e-12 * (1 + ($seed >> 16) % 10)}]
    }
    return [list $time $values]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set pi [expr {acos(-1)}]
set f0 2.4e9
set w0 [expr {2 * $pi * $f0}]

# Sine of 0.25 V, 2.4 GHz, phase 0.7 rad on 1.8 V
lassign [sampled {1.8 + 0.25 * sin($::w0 * $t + 0.7)} 0 20e-9] sineTime sineValues

# Sine at -6 dBm into 50 ohm
set peak6 [expr {sqrt(2 * 50 * 1e-3 * pow(10, -0.6))}]
lassign [sampled {$::peak6 * sin($::w0 * $t)} 0 20e-9] dbmTime dbmValues

# Same fundamental with a second harmonic, in both orders of peak height
lassign [sampled {$::peak6 * sin($::w0 * $t) + 0.4 * $::peak6 * cos(2 * $::w0 * $t)} 0 20e-9] upperTime upperValues
lassign [sampled {-$::peak6 * sin($::w0 * $t) - 0.4 * $::peak6 * cos(2 * $::w0 * $t)} 0 20e-9] lowerTime lowerValues

# Growing sine from an enable edge at 10 ns, tau 20 ns, final 0.1 V
set tau 20e-9
lassign [sampled {$t < 10e-9 ? 0.0 : 0.1 * (1 - exp(-($t - 10e-9) / $::tau)) * sin($::w0 * ($t - 10e-9))} 0 260e-9] growTime growValues

# Ring of an enable kick that decays, as from a carrier that never starts
lassign [sampled {$t < 10e-9 ? 0.0 : 0.2 * exp(-($t - 10e-9) / 5e-9) * sin($::w0 * ($t - 10e-9))} 0 260e-9] ringTime ringValues

# Carrier that settles at 30 mV, under the 39.8 mV floor
lassign [sampled {$t < 10e-9 ? 0.0 : 0.03 * (1 - exp(-($t - 10e-9) / $::tau)) * sin($::w0 * ($t - 10e-9))} 0 260e-9] weakTime weakValues

# Load

test load-columns {a wrdata file gives its columns by name} -body {
    set data [waveform::load [file join $cases wave_three_rows.txt]]
    list [dict keys $data] [dict get $data v(rfout)] [lindex [dict get $data time] 2]
} -result {{time v(rfout) v(coil)} {0.0 0.15 -0.05} 3e-10}

test load-comment {lines that begin with # ahead of the column names are skipped} -body {
    set data [waveform::load [file join $cases wave_comment.txt]]
    list [dict keys $data] [dict get $data v(rfout)]
} -result {{time v(rfout) v(coil)} {0.0 0.15 -0.05}}

test load-comment-inside {a # line among the rows fails} -body {
    waveform::load [file join $cases wave_comment_inside.txt]
} -returnCodes error -match glob -result {*line 3 has 6 fields, expected 3*}

test load-missing-file {a missing file fails} -body {
    waveform::load [file join $cases wave_does_not_exist.txt]
} -returnCodes error -match glob -result {*cannot read*}

test load-garbled-number {a garbled number fails} -body {
    waveform::load [file join $cases wave_garbled.txt]
} -returnCodes error -match glob -result {*garbled number '1.5000x000e-01'*}

test load-nan {a NaN written by a failed run fails} -body {
    waveform::load [file join $cases wave_nan.txt]
} -returnCodes error -match glob -result {*garbled number 'nan'*}

test load-short-row {a row with a missing field fails} -body {
    waveform::load [file join $cases wave_short_row.txt]
} -returnCodes error -match glob -result {*line 3 has 2 fields, expected 3*}

test load-no-time {a file without a time column fails} -body {
    waveform::load [file join $cases wave_no_time.txt]
} -returnCodes error -match glob -result {*does not start with a time column*}

test load-backwards {time that runs backwards fails} -body {
    waveform::load [file join $cases wave_backwards.txt]
} -returnCodes error -match glob -result {*time runs backwards*}

test column-missing {asking for a column that was not written fails} -body {
    set data [waveform::load [file join $cases wave_three_rows.txt]]
    waveform::column $data v(sa)
} -returnCodes error -match glob -result {*no column 'v(sa)'*}

# Mean

test mean-sine {mean of a sine over whole cycles is its offset} -body {
    set value [waveform::mean $sineTime $sineValues 1e-9 [expr {1e-9 + 20 / $f0}]]
    near $value 1.8 1e-4
} -result 1

test mean-ramp {mean of a ramp over uneven steps} -body {
    lassign [sampled {1e9 * $t} 0 10e-9] time values
    near [waveform::mean $time $values 2e-9 6e-9] 4.0 1e-9
} -result 1

test mean-outside {a window outside the data fails} -body {
    waveform::mean $sineTime $sineValues 1e-9 30e-9
} -returnCodes error -match glob -result {*outside the data*}

test mean-lengths {unequal time and value lists fail} -body {
    waveform::mean {0 1e-9 2e-9} {0 1} 0 2e-9
} -returnCodes error -match glob -result {*3 time points against 2 values*}

test mean-garbled {a garbled value fails} -body {
    waveform::mean {0 1e-9 2e-9} {0 1 x} 0 2e-9
} -returnCodes error -match glob -result {*garbled value 'x'*}

# Amplitude and frequency

test amplitude-sine {amplitude of a 0.25 V sine} -body {
    set value [waveform::amplitude $sineTime $sineValues 1e-9 19e-9]
    near $value 0.25 1e-3
} -result 1

test amplitude-upper {an uneven waveform with the higher peak below} -body {
    # peaks of sin x + 0.4 cos 2x are 0.7125 and -1.4, so half the swing is 1.05625
    set value [waveform::amplitude $upperTime $upperValues 1e-9 19e-9]
    near $value [expr {1.05625 * $peak6}] 1e-3
} -result 1

test amplitude-lower {the same waveform inverted, with the higher peak on top} -body {
    # peaks of sin x + 0.4 cos 2x are 0.7125 and -1.4, so half the swing is 1.05625
    set value [waveform::amplitude $lowerTime $lowerValues 1e-9 19e-9]
    near $value [expr {1.05625 * $peak6}] 1e-3
} -result 1

test amplitude-flat {a flat trace has no cycle and fails} -body {
    waveform::amplitude {0 1e-9 2e-9} {1 1 1} 0 2e-9
} -returnCodes error -match glob -result {*no whole cycle*}

test frequency-sine {frequency of a 2.4 GHz sine} -body {
    set value [waveform::frequency $sineTime $sineValues 1e-9 19e-9]
    near $value 2.4e9 1e5
} -result 1

test frequency-flat {a flat trace fails} -body {
    waveform::frequency {0 1e-9 2e-9} {1 1 1} 0 2e-9
} -returnCodes error -match glob -result {*fewer than two rising crossings*}

# Power

test power-minus-6-dbm {a sine at -6 dBm into 50 ohm} -body {
    set watts [waveform::power $dbmTime $dbmValues 1e-9 19e-9 50]
    near [expr {10 * log10($watts / 1e-3)}] -6.0 0.01
} -result 1

test power-harmonic-upper {the second harmonic is left out of the fundamental} -body {
    set watts [waveform::power $upperTime $upperValues 1e-9 19e-9 50]
    near [expr {10 * log10($watts / 1e-3)}] -6.0 0.01
} -result 1

test power-harmonic-lower {the same with the waveform inverted} -body {
    set watts [waveform::power $lowerTime $lowerValues 1e-9 19e-9 50]
    near [expr {10 * log10($watts / 1e-3)}] -6.0 0.01
} -result 1

test power-load {power scales inversely with the load} -body {
    set watts [waveform::power $dbmTime $dbmValues 1e-9 19e-9 100]
    near [expr {10 * log10($watts / 1e-3)}] -9.01 0.01
} -result 1

test power-bad-load {a load that is not positive fails} -body {
    waveform::power $dbmTime $dbmValues 1e-9 19e-9 0
} -returnCodes error -match glob -result {*must be positive*}

# Component at a given frequency

test fundamental-sine {a 3 mA sine on a 5 mA dc level gives 3 mA} -body {
    lassign [sampled {-5e-3 + 3e-3 * sin($::w0 * $t + 1.1)} 0 20e-9] time values
    set value [waveform::fundamental $time $values $f0 1.3e-9 18.9e-9]
    near $value 3e-3 1e-5
} -result 1

test fundamental-other-frequency {a sine at twice the frequency is left out} -body {
    lassign [sampled {1e-3 * sin($::w0 * $t) + 4e-3 * sin(2 * $::w0 * $t + 0.4)} 0 20e-9] time values
    set value [waveform::fundamental $time $values $f0 1.3e-9 18.9e-9]
    near $value 1e-3 1e-5
} -result 1

test fundamental-short {a window shorter than one period fails} -body {
    waveform::fundamental $sineTime $sineValues $f0 1e-9 1.2e-9
} -returnCodes error -match glob -result {*no whole period*}

test fundamental-bad-frequency {a frequency that is not positive fails} -body {
    waveform::fundamental $sineTime $sineValues 0 1e-9 19e-9
} -returnCodes error -match glob -result {*must be positive*}

test fundamental-garbled {a garbled value fails} -body {
    waveform::fundamental {0 1e-9 2e-9} {0 x 0} 1e9 0 2e-9
} -returnCodes error -match glob -result {*garbled value 'x'*}

# Crossings

test crossing-rise {first rising crossing of a sine with phase 0.7 rad} -body {
    set expected [expr {(2 * $pi - 0.7) / $w0 + 1 / $f0}]
    set value [waveform::crossing $sineTime $sineValues 1.8 rise 0.5e-9]
    near $value $expected 0.2e-12
} -result 1

test crossing-fall {first falling crossing is half a period from the rising one} -body {
    set expected [expr {($pi - 0.7) / $w0 + 1 / $f0}]
    set value [waveform::crossing $sineTime $sineValues 1.8 fall 0.5e-9]
    near $value $expected 0.2e-12
} -result 1

test crossing-none {a level never crossed fails} -body {
    waveform::crossing $sineTime $sineValues 2.5 rise 0
} -returnCodes error -match glob -result {*no rise crossing*}

test crossing-direction {an unknown direction fails} -body {
    waveform::crossing $sineTime $sineValues 1.8 up 0
} -returnCodes error -match glob -result {*must be rise or fall*}

# Envelope and settling

test envelope-grows {envelope of the growing sine follows 1 - exp(-t/tau)} -body {
    set cycles [waveform::envelope $growTime $growValues 10e-9 250e-9]
    set worst 0.0
    foreach cycle $cycles {
        lassign $cycle t amplitude
        if {$t < 20e-9} continue
        set expected [expr {0.1 * (1 - exp(-($t - 10e-9) / $tau))}]
        set worst [expr {max($worst, abs($amplitude - $expected))}]
    }
    list [expr {[llength $cycles] > 500}] [expr {$worst < 1e-3}]
} -result {1 1}

test settle-t90 {t90 of the growing sine is tau ln 10} -body {
    set value [waveform::settle_time $growTime $growValues 10e-9 250e-9 0.9 0.0398]
    near $value [expr {$tau * log(10)}] 0.5e-9
} -result 1

test settle-t50 {t50 of the growing sine is tau ln 2} -body {
    set value [waveform::settle_time $growTime $growValues 10e-9 250e-9 0.5 0.0398]
    near $value [expr {$tau * log(2)}] 0.5e-9
} -result 1

test settle-ring {a decaying ring after the enable edge fails} -body {
    waveform::settle_time $ringTime $ringValues 10e-9 250e-9 0.9 0.0398
} -returnCodes error -match glob -result {*has not started*}

test settle-weak {a carrier that settles under the floor fails} -body {
    waveform::settle_time $weakTime $weakValues 10e-9 250e-9 0.9 0.0398
} -returnCodes error -match glob -result {*below the floor*}

test settle-weak-passes-lower-floor {the same carrier passes a floor under its amplitude} -body {
    set value [waveform::settle_time $weakTime $weakValues 10e-9 250e-9 0.9 0.02]
    near $value [expr {$tau * log(10)}] 0.5e-9
} -result 1

test settle-fraction {a fraction above one fails} -body {
    waveform::settle_time $growTime $growValues 10e-9 250e-9 1.5 0.0398
} -returnCodes error -match glob -result {*fraction must lie*}

# Overshoot and settled envelope

# Envelope from an edge at 10 ns: rises with tau 2 ns toward 0.3 V, then falls
# to a final 0.2 V with tau 30 ns. It enters the band 1 dB above 0.2 V at
# 30 ns ln(0.1 / (0.2 (10^(1/20) - 1))) after the edge, and its peak is found
# from the same formula on a 1 ps grid.
proc overshoot_envelope {x} {
    expr {(1 - exp(-$x / 2e-9)) * (0.2 + 0.1 * exp(-$x / 30e-9))}
}
proc overshoot {t} {
    if {$t < 10e-9} {return 0.0}
    set x [expr {$t - 10e-9}]
    return [expr {[overshoot_envelope $x] * sin($::w0 * $x)}]
}
lassign [sampled {[overshoot $t]} 0 260e-9] overTime overValues
set overUpper [expr {0.2 * pow(10, 0.05)}]
set overSettle [expr {30e-9 * log(0.1 / ($overUpper - 0.2))}]
set overPeak 0.0
for {set step 0} {$step < 50000} {incr step} {
    set overPeak [expr {max($overPeak, [overshoot_envelope [expr {$step * 1e-12}]])}]
}

test settling-overshoot {overshoot and settling time of a known envelope} -body {
    set result [waveform::settling $overTime $overValues 10e-9 250e-9 1.0 0.0398]
    list [near [dict get $result final] 0.2 1e-3] \
        [near [dict get $result overshoot_db] [expr {20 * log10($overPeak / 0.2)}] 0.05] \
        [near [dict get $result settle] $overSettle 0.5e-9]
} -result {1 1 1}

test settling-growth {a growing sine settles within 1 dB at tau ln(1 / (1 - 10^(-1/20)))} -body {
    set result [waveform::settling $growTime $growValues 10e-9 250e-9 1.0 0.0398]
    list [near [dict get $result settle] [expr {$tau * log(1 / (1 - pow(10, -0.05)))}] 0.5e-9] \
        [expr {abs([dict get $result overshoot_db]) < 0.02}]
} -result {1 1}

test settling-ring {a decaying ring fails} -body {
    waveform::settling $ringTime $ringValues 10e-9 250e-9 1.0 0.0398
} -returnCodes error -match glob -result {*has not started*}

test settling-squegging {an envelope that swings 2 dB to the end never settles} -body {
    lassign [sampled {$t < 10e-9 ? 0.0 : 0.2 * (1 + 0.25 * sin(2 * $::pi * 50e6 * $t)) * sin($::w0 * $t)} 0 260e-9] time values
    waveform::settling $time $values 10e-9 250e-9 1.0 0.0398
} -returnCodes error -match glob -result {*has not settled*}

test settling-drift {an envelope that still grows linearly never settles} -body {
    lassign [sampled {$t < 10e-9 ? 0.0 : 0.4 * ($t - 10e-9) / 250e-9 * sin($::w0 * $t)} 0 260e-9] time values
    waveform::settling $time $values 10e-9 250e-9 1.0 0.0398
} -returnCodes error -match glob -result {*has not settled*}

test settling-garbled {a garbled value fails} -body {
    waveform::settling {0 1e-9 2e-9} {0 nan 0} 0 2e-9 1.0 0.0398
} -returnCodes error -match glob -result {*garbled value 'nan'*}

test settling-bad-band {a band that is not positive fails} -body {
    waveform::settling $overTime $overValues 10e-9 250e-9 0 0.0398
} -returnCodes error -match glob -result {*band must be positive*}

test settled-window {a window after the settling time passes} -body {
    set result [waveform::require_settled $overTime $overValues 10e-9 160e-9 250e-9 0.0398]
    near [dict get $result settle] $overSettle 0.5e-9
} -result 1

test settled-window-early {a window inside the overshoot fails} -body {
    waveform::require_settled $overTime $overValues 10e-9 40e-9 250e-9 0.0398
} -returnCodes error -match glob -result {*before the envelope settles within 1.0 dB*}

test settled-window-never {a window on a carrier that never settles fails} -body {
    lassign [sampled {$t < 10e-9 ? 0.0 : 0.2 * (1 + 0.25 * sin(2 * $::pi * 50e6 * $t)) * sin($::w0 * $t)} 0 260e-9] time values
    waveform::require_settled $time $values 10e-9 150e-9 250e-9 0.0398
} -returnCodes error -match glob -result {*has not settled*}

test settled-window-order {a window that starts before the edge fails} -body {
    waveform::require_settled $overTime $overValues 10e-9 5e-9 250e-9 0.0398
} -returnCodes error -match glob -result {*does not follow the edge*}

# Start against a fixed level

test start-growing {the growing sine reaches 39.8 mV at -tau ln(1 - 0.398)} -body {
    set value [waveform::start_time $growTime $growValues 10e-9 210e-9 0.0398]
    near $value [expr {-$tau * log(1 - 0.398)}] 0.5e-9
} -result 1

test start-ring {a decaying ring after the enable edge fails} -body {
    waveform::start_time $ringTime $ringValues 10e-9 210e-9 0.0398
} -returnCodes error -match glob -result {*has not started*}

test start-weak {a carrier that settles under the level fails} -body {
    waveform::start_time $weakTime $weakValues 10e-9 210e-9 0.0398
} -returnCodes error -match glob -result {*has not started*}

test start-after-ring {a ring above the level before a late start is not taken for the start} -body {
    lassign [sampled {$t < 10e-9 ? 0.0 : (0.2 * exp(-($t - 10e-9) / 5e-9) + ($t < 60e-9 ? 0.0 : 0.1 * (1 - exp(-($t - 60e-9) / $::tau)))) * sin($::w0 * ($t - 10e-9))} 0 220e-9] time values
    set value [waveform::start_time $time $values 10e-9 210e-9 0.0398]
    near $value [expr {50e-9 - $tau * log(1 - 0.398)}] 0.5e-9
} -result 1

# Pulses of a logic signal

# en high from 20.5 to 120.5 ns, then from 150.5 ns to the end, with 200 ps edges
set logicTime {0 20e-9 20.2e-9 120e-9 120.2e-9 150e-9 150.2e-9 200e-9}
set logicValues {0 0 1.8 1.8 0 0 1.8 1.8}

test pulses-known {pulses give each rise and fall at half the rail, the last fall empty} -body {
    set result {}
    foreach pulse [waveform::pulses $logicTime $logicValues] {
        lappend result [lmap t $pulse {if {$t eq ""} {string cat open} else {format %.2f [expr {1e9 * $t}]}}]
    }
    set result
} -result {{20.10 120.10} {150.10 open}}

test pulses-high-start {a signal already high at the start fails} -body {
    waveform::pulses {0 1e-9 2e-9} {1.8 1.8 0}
} -returnCodes error -match glob -result {*high at the start*}

test pulses-never {a signal that never rises fails} -body {
    waveform::pulses {0 1e-9 2e-9} {0 0.1 0}
} -returnCodes error -match glob -result {*never rises*}

test run-data-unset {reading run data with no run folder set fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    waveform::run_data power.txt
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {*SIGNOFF_DIR is not set*}

test run-data-folder {run data comes from the run folder} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $cases
} -body {
    dict keys [waveform::run_data wave_three_rows.txt]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -match glob -result {time *}

# Figures

test figure-print {a figure prints as name = value} -body {
    waveform::figure t90_ns 46.1
} -output "t90_ns = 46.1\n"

test figure-garbled {a figure that is not a number fails} -body {
    waveform::figure t90_ns {}
} -returnCodes error -match glob -result {*has no number*}

cleanupTests
