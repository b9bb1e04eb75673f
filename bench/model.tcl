# Model bench

source [file join [file dirname [file normalize [info script]]] power.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Drive schedule, in seconds and volts at the gate. Each level is held
    # long enough for the source's dc level to settle, and is measured over
    # its last 5 ns. The low range's finer levels are held for two clock
    # periods so that one decision falls late in each.
    variable schedule [dict create \
        high_levels {0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.15 1.3 1.45 1.6} \
        low_fine_levels {0.02 0.04 0.07 0.1 0.13 0.16 0.2 0.3} \
        low_levels {0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.15 1.3 1.45 1.6} \
        hold 25e-9 fine_hold 40e-9 measure 5e-9 ramp 0.5e-9]
}

# Run one ngspice deck in FOLDER, failing on an error in its log
proc model::spice {folder name body {parameters {}}} {
    global env
    variable root
    set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel "* Mahos model bench, $name run"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel ".include $kit"
    puts $channel ".include [file join $root bench coil.spice]"
    puts $channel ".include [file join $root bench drive.spice]"
    dict for {key value} $parameters {
        puts $channel ".param $key=$value"
    }
    puts $channel ".include [file join $root bench $body]"
    puts $channel ".end"
    close $channel

    puts "model: running $name.sp"
    set log [file join $folder $name.log]
    set status [catch {exec -ignorestderr sh -c "cd '$folder' && ngspice -b '$deck' > '$log' 2>&1"} message]
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "ngspice: $name.sp: [string trim $line]"
        }
    }
    if {$status} {
        error "ngspice: $name.sp failed: $message"
    }
}

# Gate admittance tables of the tank with the tails off, from the files
# PREFIX_high and PREFIX_low
proc model::tank {folder {prefix tank}} {
    set result [dict create]
    foreach range {high low} {
        set data [waveform::load [file join $folder ${prefix}_$range] frequency]
        set rows {}
        foreach f [waveform::column $data frequency] g [waveform::column $data g] \
                b [waveform::column $data b] h [waveform::column $data h] {
            lappend rows [list $f $g $b $h]
        }
        dict set result $range $rows
    }
    return $result
}

# Table value of column INDEX at frequency F, linearly interpolated
proc model::interpolate {rows index f} {
    set previous {}
    foreach row $rows {
        if {[lindex $row 0] >= $f} {
            if {$previous eq ""} {
                error "model: $f Hz lies below the table"
            }
            return [waveform::Interpolate [lindex $previous 0] [lindex $previous $index] \
                [lindex $row 0] [lindex $row $index] $f]
        }
        set previous $row
    }
    error "model: $f Hz lies above the table"
}

# Frequency where the tank's susceptance crosses zero upwards
proc model::resonance {rows} {
    set previous {}
    foreach row $rows {
        if {$previous ne "" && [lindex $previous 2] < 0 && [lindex $row 2] >= 0} {
            return [waveform::Interpolate [lindex $previous 2] [lindex $previous 0] \
                [lindex $row 2] [lindex $row 0] 0.0]
        }
        set previous $row
    }
    error "model: the tank's susceptance does not cross zero in the table"
}

# Amplitude, en, range and frequency schedules of the driven run, with the
# windows to measure. Each step is {start range amplitude}.
proc model::plan {frequencies vdd} {
    variable schedule
    set hold [dict get $schedule hold]
    set fineHold [dict get $schedule fine_hold]
    set measure [dict get $schedule measure]

    set steps {}
    set levels {}
    set fines {}
    set t 40e-9

    # Tails off, then the low range at rest. The low range runs first, from
    # a detector that en has held clear, because the detector's hold would
    # take longer than a level to fall from the high range's amplitude.
    set currents [dict create off {10e-9 20e-9} low {30e-9 40e-9}]
    foreach level [dict get $schedule low_fine_levels] {
        lappend steps [list $t low $level]
        lappend fines [list $level [expr {$t + 0.5 * $fineHold}] [expr {$t + $fineHold}]]
        set t [expr {$t + $fineHold}]
        lappend levels [list low $level [expr {$t - $measure}] $t]
    }
    foreach level [dict get $schedule low_levels] {
        lappend steps [list $t low $level]
        set t [expr {$t + $hold}]
        lappend levels [list low $level [expr {$t - $measure}] $t]
    }

    # high range at rest, then driven
    lappend steps [list $t high 0]
    set rangeRise [expr {$t + 1e-9}]
    dict set currents high [list [expr {$t + 15e-9}] [expr {$t + 25e-9}]]
    set t [expr {$t + 25e-9}]
    foreach level [dict get $schedule high_levels] {
        lappend steps [list $t high $level]
        set t [expr {$t + $hold}]
        lappend levels [list high $level [expr {$t - $measure}] $t]
    }
    set stop $t

    set edge 0.2e-9
    set en [list 0 0 20e-9 0 [expr {20e-9 + $edge}] $vdd]
    set range [list 0 0 $rangeRise 0 [expr {$rangeRise + $edge}] $vdd]
    set highGhz [expr {[dict get $frequencies high] / 1e9}]
    set lowGhz [expr {[dict get $frequencies low] / 1e9}]
    set frequency [list 0 $lowGhz $rangeRise $lowGhz [expr {$rangeRise + 10e-12}] $highGhz]
    return [dict create steps $steps en $en range $range frequency $frequency \
        currents $currents levels $levels fines $fines stop $stop]
}

proc model::pwl {points} {
    return "pwl([join [lmap value $points {format %.6g $value}] { }])"
}

# Write the schedules, with the gate's second harmonic of each level from
# SECOND (range and level to its cosine and sine amplitudes), zero elsewhere
proc model::write_schedule {folder plan {second {}}} {
    variable schedule
    set ramp [dict get $schedule ramp]
    set amplitude {0 0}
    set cosine {0 0}
    set sine {0 0}
    foreach step [dict get $plan steps] {
        lassign $step t range level
        set c 0.0
        set s 0.0
        if {[dict exists $second "$range $level"]} {
            lassign [dict get $second "$range $level"] c s
        }
        foreach name {amplitude cosine sine} value [list $level $c $s] {
            lappend $name $t [lindex [set $name] end] [expr {$t + $ramp}] $value
        }
    }
    set channel [open [file join $folder drive_schedule.spice] w]
    puts $channel "* written by bench/model.tcl"
    puts $channel "vamplitude amplitude 0 [pwl $amplitude]"
    puts $channel "vsecond_cos second_cos 0 [pwl $cosine]"
    puts $channel "vsecond_sin second_sin 0 [pwl $sine]"
    puts $channel "vfrequency frequency 0 [pwl [dict get $plan frequency]]"
    puts $channel "ven en_src 0 [pwl [dict get $plan en]]"
    puts $channel "vrange range_src 0 [pwl [dict get $plan range]]"
    puts $channel ".csparam tstop=[format %.6g [dict get $plan stop]]"
    close $channel
}

# Complex ratio of two phasors
proc model::divide {numerator denominator} {
    lassign $numerator a b
    lassign $denominator c d
    set magnitude [expr {$c * $c + $d * $d}]
    if {$magnitude == 0} {
        error "model: division by a zero phasor"
    }
    return [list [expr {($a * $c + $b * $d) / $magnitude}] [expr {($b * $c - $a * $d) / $magnitude}]]
}

# Fundamental gate admittance at FREQUENCY over the whole periods in T0..T1,
# as {amplitude g b}, with the fundamental voltage and second-harmonic
# current phasors in the same frame
proc model::admittance {time voltage current frequency t0 t1} {
    set periods [expr {int(floor(($t1 - $t0) * $frequency))}]
    if {$periods < 1} {
        error "model: no whole period of $frequency Hz in $t0..$t1"
    }
    set start [expr {$t1 - $periods / $frequency}]
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set v [waveform::Phasor $time $voltage $omega $start $t1]
    set i [waveform::Phasor $time $current $omega $start $t1]
    set i2 [waveform::Phasor $time $current [expr {2.0 * $omega}] $start $t1]
    return [dict create amplitude [expr {hypot([lindex $v 0], [lindex $v 1])}] \
        y [divide $i $v] v $v i2 $i2]
}

# Second harmonic that the passive gate network would develop from the
# core's second-harmonic current, as cosine and sine amplitudes in the frame
# of a drive of sin(omega t)
#
# The drive's source takes the core's second-harmonic current CURRENT when
# it holds the gate free of it, so the free gate carries -CURRENT / Y2.
proc model::second_harmonic {voltage current y2} {
    lassign [divide $current $y2] real imaginary
    set magnitude [expr {hypot($real, $imaginary)}]
    set relative [expr {atan2(-$imaginary, -$real) - 2.0 * atan2([lindex $voltage 1], [lindex $voltage 0])}]
    set phase [expr {$relative - acos(-1)}]
    return [list [expr {$magnitude * cos($phase)}] [expr {-$magnitude * sin($phase)}]]
}

# Describing function, leg currents and detector threshold of a driven run,
# and the second harmonic of each level for the next run
proc model::driven {data plan tank second frequencies} {
    set time [waveform::column $data time]
    set voltage [waveform::column $data v(coil)]
    set current [waveform::column $data i(vmeter)]
    set supply [waveform::column $data i(vsup)]

    # supply current with the tails off, leg A, legs A and B
    dict for {name window} [dict get $plan currents] {
        lassign $window t0 t1
        set currents($name) [expr {-[waveform::mean $time $supply $t0 $t1]}]
    }
    set legA [expr {$currents(low) - $currents(off)}]
    set legB [expr {$currents(high) - $currents(low)}]
    if {$legA <= 0 || $legB <= 0} {
        error "model: leg currents must be positive (leg A $legA A, leg B $legB A)"
    }

    # core admittance: driven gate less the tank with the tails off
    set core [dict create high {} low {}]
    set harmonics [dict create]
    foreach window [dict get $plan levels] {
        lassign $window range level t0 t1
        set f [dict get $frequencies $range]
        set measured [admittance $time $voltage $current $f $t0 $t1]
        set amplitude [dict get $measured amplitude]
        if {abs($amplitude - $level) > 0.05 * $level} {
            error "model: the gate reached $amplitude V instead of $level V"
        }
        lassign [dict get $measured y] g b
        set g [expr {$g - [interpolate [dict get $tank $range] 1 $f]}]
        set b [expr {$b - [interpolate [dict get $tank $range] 2 $f]}]
        set legs [expr {-[waveform::mean $time $supply $t0 $t1] - $currents(off)}]
        dict lappend core $range [list $amplitude $g $b $legs]

        set rows [dict get $second $range]
        set y2 [list [interpolate $rows 1 [expr {2 * $f}]] [interpolate $rows 2 [expr {2 * $f}]]]
        dict set harmonics "$range $level" [second_harmonic [dict get $measured v] [dict get $measured i2] $y2]
    }

    return [dict create current_off $currents(off) leg_a $legA leg_b $legB core $core \
        harmonics $harmonics threshold [threshold $data $plan]]
}

# Gate amplitude of the comparator's trip, from the decisions that fall in
# the second half of each fine level
proc model::threshold {data plan} {
    set time [waveform::column $data time]
    set cmp [waveform::column $data v(cmp)]
    set clk [waveform::column $data v(clk)]
    set high [::tcl::mathfunc::max {*}$clk]
    set lows {}
    set highs {}
    foreach window [dict get $plan fines] {
        lassign $window level t0 t1
        set falls [waveform::Crossings $time $clk [expr {0.5 * $high}] fall $t0 $t1]
        if {[llength $falls] == 0} {
            error "model: no clock edge in the fine level at $level V"
        }
        foreach fall $falls {
            set decision [sample $time $cmp [expr {$fall - 0.5e-9}]]
            if {$decision > 0.5 * $high} {
                lappend highs $level
            } else {
                lappend lows $level
            }
        }
    }
    if {[llength $highs] == 0 || [llength $lows] == 0} {
        error "model: the comparator does not trip between the fine levels (low at {$lows}, high at {$highs})"
    }
    set lowest [::tcl::mathfunc::min {*}$highs]
    set highest [::tcl::mathfunc::max {*}$lows]
    if {$highest >= $lowest} {
        error "model: the comparator's decisions are not monotonic in amplitude (low at {$lows}, high at {$highs})"
    }
    return [expr {0.5 * ($lowest + $highest)}]
}

# Value of a record at time T, linearly interpolated
proc model::sample {time values t} {
    set n [llength $time]
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $time $i] >= $t} {
            return [waveform::Interpolate [lindex $time [expr {$i - 1}]] [lindex $values [expr {$i - 1}]] \
                [lindex $time $i] [lindex $values $i] $t]
        }
    }
    error "model: time $t lies beyond the record"
}

# Power and envelope of the transistor core's two bursts
proc model::bursts {data} {
    set edges [power::edges $data]
    if {[llength $edges] != 2} {
        error "expected two enable edges in the core run, found [llength $edges]"
    }
    set time [waveform::column $data time]
    set rfout [waveform::column $data v(rfout)]
    set result [dict create]
    foreach range {high low} edge $edges {
        set burst [power::burst $data $edge]
        set stop [expr {$edge + [lindex [dict get $power::settings window] 1]}]
        dict set burst half [waveform::settle_time $time $rfout $edge $stop 0.5 $power::floor]
        dict set result $range $burst
    }
    return $result
}

# Write the model's parameter file
proc model::write_parameters {file corner frequencies tank driven bursts} {
    global env
    set channel [open $file w]
    puts $channel "# Mahos model parameters, corner $corner: $env(SIGNOFF_PROCESS), $env(SIGNOFF_VDD) V, $env(SIGNOFF_TEMP) C"
    puts $channel "# Generated by bench/model.tcl, the model bench, from runs of the extracted"
    puts $channel "# mahos_core at its ports (make model-params). Do not edit."
    puts $channel "corner $corner"
    puts $channel "vdd $env(SIGNOFF_VDD)"
    puts $channel "iref 100e-6"
    puts $channel "# supply current with en low: reference, detector and comparator, A"
    puts $channel [format "current_off %.6e" [dict get $driven current_off]]
    puts $channel "# gate amplitude at which the comparator decides high, V"
    puts $channel [format "threshold %.4f" [dict get $driven threshold]]

    puts $channel "# drive RANGE FREQUENCY_HZ: the tank's resonance with the tails off"
    foreach range {high low} {
        puts $channel [format "drive %s %.6e" $range [dict get $frequencies $range]]
    }
    puts $channel "# tank RANGE FREQUENCY_HZ G_S B_S RFOUT_OVER_GATE, tails off"
    foreach range {high low} {
        foreach row [dict get $tank $range] {
            puts $channel [format "tank %s %.6e %.6e %.6e %.6e" $range {*}$row]
        }
    }
    puts $channel "# core RANGE GATE_AMPLITUDE_V G_S B_S LEGS_A: driven gate less the tank,"
    puts $channel "# and the legs' supply current at that amplitude"
    foreach range {high low} {
        foreach row [dict get $driven core $range] {
            puts $channel [format "core %s %.4f %.6e %.6e %.6e" $range {*}$row]
        }
    }
    puts $channel "# envelope RANGE HALF_NS OVERSHOOT_DB SETTLE_NS, from the core's bursts: time from"
    puts $channel "# en to half the final amplitude, overshoot, and time to settle within 1 dB"
    foreach range {high low} {
        set burst [dict get $bursts $range]
        puts $channel [format "envelope %s %.3f %.3f %.2f" $range \
            [expr {[dict get $burst half] * 1e9}] [dict get $burst overshoot_db] \
            [expr {[dict get $burst settle] * 1e9}]]
    }
    close $channel
}

# Run the model in Icarus and read its figures
proc model::simulate {folder parameters} {
    variable root
    set binary [file join $folder model_tb.vvp]
    set sources [lmap name {model/mahos_model.sv rtl/mahos_ctrl.sv bench/model_tb.sv} {file join $root $name}]
    puts "model: compiling the model"
    if {[catch {exec iverilog -g2012 -I [file join $root model] -o $binary "-Pmodel_tb.PARAMS=\"$parameters\"" {*}$sources 2>@1} message]} {
        error "iverilog: $message"
    }
    puts "model: simulating the model"
    if {[catch {exec vvp -n $binary -none 2>@1} output]} {
        error "vvp: $output"
    }
    set log [open [file join $folder model_tb.log] w]
    puts $log $output
    close $log
    return [figures $output {p_high_dbm p_low_dbm freq_high_ghz freq_low_ghz idd_high_ma idd_low_ma t90_high_ns t90_low_ns}]
}

# Figures NAMES from the printed lines of a run, each exactly once
proc model::figures {text names} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {[dict exists $result $name]} {
                error "model: $name is printed twice"
            }
            if {![waveform::CheckNumber $value]} {
                error "model: $name is not a number ('$value')"
            }
            dict set result $name $value
        }
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "model: the model printed no $name"
        }
    }
    return $result
}

proc model::main {folder} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_PROCESS SIGNOFF_TEMP PDK_ROOT} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set vdd $env(SIGNOFF_VDD)
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel

    # Tank with the tails off
    spice $folder tank model_tank.sp
    set tank [tank $folder]
    set frequencies [dict create]
    foreach range {high low} {
        dict set frequencies $range [resonance [dict get $tank $range]]
    }

    # Driven gate with the tails on: a sine first, then with the second
    # harmonic that the sine's run shows the gate would carry
    set second [tank $folder second]
    set plan [plan $frequencies $vdd]
    write_schedule $folder $plan
    spice $folder drive model_drive.sp
    file rename -force [file join $folder drive.txt] [file join $folder drive_sine.txt]
    puts "model: reading the sine-driven run"
    set sine [driven [waveform::load [file join $folder drive_sine.txt]] $plan $tank $second $frequencies]
    write_schedule $folder $plan [dict get $sine harmonics]
    spice $folder drive_harmonic model_drive.sp
    puts "model: reading the run with the second harmonic"
    set driven [driven [waveform::load [file join $folder drive.txt]] $plan $tank $second $frequencies]

    # Transistor core, both ranges
    spice $folder core model_core.sp
    puts "model: reading the core run"
    set bursts [bursts [waveform::load [file join $folder core.txt]]]

    # Model
    set parameters [file join $folder params.txt]
    write_parameters $parameters $env(SIGNOFF_CORNER) $frequencies $tank $driven $bursts
    set figures [simulate $folder $parameters]

    puts "model, both ranges"
    foreach name {p_high_dbm p_low_dbm freq_high_ghz freq_low_ghz idd_high_ma t90_high_ns t90_low_ns} {
        waveform::figure $name [dict get $figures $name]
    }
    waveform::figure threshold_v [format %.3f [dict get $driven threshold]]
    waveform::figure leg_a_rest_ma [format %.3f [expr {[dict get $driven leg_a] * 1e3}]]
    waveform::figure leg_b_rest_ma [format %.3f [expr {[dict get $driven leg_b] * 1e3}]]

    puts "transistor core, both ranges"
    set coreHigh [dict get $bursts high dbm]
    set coreLow [dict get $bursts low dbm]
    waveform::figure core_p_high_dbm [format %.3f $coreHigh]
    waveform::figure core_p_low_dbm [format %.3f $coreLow]
    waveform::figure core_idd_high_ma [format %.3f [expr {[dict get $bursts high current] * 1e3}]]

    puts "model less transistors"
    set errorHigh [expr {[dict get $figures p_high_dbm] - $coreHigh}]
    set errorLow [expr {[dict get $figures p_low_dbm] - $coreLow}]
    waveform::figure p_error_high_db [format %.3f $errorHigh]
    waveform::figure p_error_low_db [format %.3f $errorLow]
    waveform::figure p_error_db [format %.3f [expr {max(abs($errorHigh), abs($errorLow))}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        waveform::fail model "SIGNOFF_DIR is not set"
    }
    if {[catch {model::main $env(SIGNOFF_DIR)} message]} {
        waveform::fail model $message
    }
}
