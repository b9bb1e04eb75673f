# Embedding check

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root synth/pi.tcl]
source [file join $root synth/embedding.tcl]

namespace eval check {
    variable misses 0

    proc compare {label expected actual tolerance} {
        variable misses
        set diff [expr {$expected == 0 ? abs($actual) : abs($actual/$expected - 1)}]
        set ok [expr {$diff <= $tolerance}]
        if {!$ok} {incr misses}
        puts [format "%-40s report %-12.5g found %-12.5g diff %6.3f%%  %s" $label $expected $actual [expr {$diff*100}] \
            [expr {$ok ? "ok" : "MISS (limit [expr {$tolerance*100}]%)"}]]
        return $ok
    }

    proc require {label condition} {
        variable misses
        if {!$condition} {incr misses}
        puts [format "%-40s %s" $label [expr {$condition ? "ok" : "MISS"}]]
    }

    # Synthesis input against the report, which must come from it
    proc estimates {path r} {
        set found [estimates::read $path]
        puts "Synthesis estimates against the report"
        foreach name $estimates::names {
            # A name that the report lacks is a miss, and the rest are still compared
            if {[catch {report::number $r [estimates::key $name]} expected]} {
                require "estimate $name in the report" 0
                continue
            }
            compare "estimate $name" $expected [dict get $found $name] 0.001
        }
        return $found
    }

    # Re-solve the Pi from the report's Y-parameters and final A
    proc solver {r estimates} {
        set y [report::yparams $r]
        set freq [report::number $r freq_hz]
        set w [expr {2*acos(-1)*$freq}]
        set a [cx::new [report::number $r aopt_final_re] [report::number $r aopt_final_im]]
        set qcap [report::number $r qcap]
        set qcoil [report::number $r qcoil]
        if {[report::number $r load_position] != 3} {error "the report's load position is not 3"}
        set fixed [report::number $r gate_fixed_cap_f]
        lassign [pi::solve $y $a $qcap $qcap [expr {-$qcoil}] 3 [expr {$w*$fixed}]] g b1 b2 bl
        puts "Pi re-solved from the report's Y-parameters at A = [cx::fmt $a 6]"
        require "B*Q > 0 in every branch" [expr {$b1 > 0 && $b2 > 0 && $bl < 0}]
        set load [expr {$g - [report::number $r det_g_s]}]
        require "load conductance positive" [expr {$load > 0}]
        compare "branch 3 conductance (S)" [report::number $r branch3_g_s] $g 0.001
        compare "load conductance (S)" [report::number $r load_s] $load 0.001
        compare "c1 (F)" [report::number $r c1_f] [expr {$b1/$w}] 0.001
        compare "c2 (F)" [report::number $r c2_f] [expr {$b2/$w - [dict get $estimates wire_sa] - [dict get $estimates well_sa]}] 0.001
        set coil [expr {-1.0/($w*$bl)}]
        compare "coil from the Pi (H)" [report::number $r coil_pi_h] $coil 0.001
        compare "coil aligned (H)" [report::number $r coil_h] [expr {$coil*[report::number $r coil_align]}] 0.001

        # transformer realising that load at 50 ohm in both ranges
        set yoff [cx::new [report::number $r switch_off_re_s] [report::number $r switch_off_im_s]]
        set yon [cx::new [report::number $r switch_on_re_s] [report::number $r switch_on_im_s]]
        set shunt [expr {[dict get $estimates pad] + [dict get $estimates wire_rfout]}]
        lassign [xfmr::design_ranges $load [expr {$load/[report::number $r low_ratio]}] $shunt $yoff $yon $w] cc cl cllow cin
        compare "cc (F)" [report::number $r cc_f] $cc 0.001
        if {[report::number $r cl_f] == 0 || $cl == 0} {
            require "cl MIM left out in the report and in the re-solve" [expr {[report::number $r cl_f] == 0 && $cl == 0}]
        } else {
            compare "cl MIM (F)" [report::number $r cl_f] $cl 0.001
        }
        compare "cl_low (F)" [report::number $r cl_low_f] $cllow 0.001
        compare "gate fixed capacitance (F)" $fixed [expr {$cin + [dict get $estimates wire_coil] + [dict get $estimates pad_coil] + [report::number $r det_c_f]}] 0.001
    }

    # Units of a MIM array: present, equal, at most 30 um a side and at
    # least MINSIDE; returns the array's total
    proc mim_rules {label instances prefix {minside 0}} {
        set units [netlist::mim_units $instances $prefix]
        if {![llength $units]} {
            require "$label present" 0
            return 0.0
        }
        set equal 1
        foreach unit $units {
            if {[lrange $unit 1 2] != [lrange [lindex $units 0] 1 2]} {set equal 0}
        }
        set sides [concat {*}[lmap unit $units {lrange $unit 1 2}]]
        require "$label units equal ([llength $units])" $equal
        require "$label sides at most $mim::maxside um" [expr {[tcl::mathfunc::max {*}$sides] <= $mim::maxside}]
        if {$minside > 0} {
            require "$label sides at least $minside um" [expr {[tcl::mathfunc::min {*}$sides] >= $minside}]
        }
        netlist::mim_total $instances $prefix
    }

    # MIM array against the report, its total with the plate fringe within 2%
    proc mim_array {label instances prefix expected fringe {minside 0}} {
        set total [mim_rules $label $instances $prefix $minside]
        compare "$label total with fringe (F)" $expected [expr {$total*(1.0 + $fringe)}] 0.02
        return $total
    }

    # Range switch against the report: model, total width and length
    proc range_switch {instances r} {
        if {![dict exists $instances xsw]} {
            require "cap_match xsw present" 0
            return
        }
        lassign [dict get $instances xsw] nodes params
        set model [lindex $nodes end]
        require "cap_match xsw is [report::word $r switch_model]" [expr {$model eq [report::word $r switch_model]}]
        foreach {key name} {w switch_w_um l switch_l_um} {
            set value [expr {[dict exists $params $key] ? [dict get $params $key] : 0}]
            compare "cap_match xsw $key (um)" [report::number $r $name] [spice_number $value] 0.001
        }
    }

    # Compare the netlists with the report
    proc netlists {root r estimates} {
        set fringe [dict get $estimates mim_fringe]
        set core [netlist::instances [file join $root spice/osc_core.spice]]
        set match [netlist::instances [file join $root spice/cap_match.spice]]
        set coil [netlist::instances [file join $root bench/coil.spice]]
        puts "Netlists against the report (MIMs at typical from w and l)"
        mim_array "osc_core xc1" $core xc1 [report::number $r c1_f] $fringe 20
        set c2 [mim_array "osc_core xc2" $core xc2 [report::number $r c2_f] $fringe 20]
        set cab [mim_array "osc_core xcab" $core xcab [report::number $r cab_f] $fringe 20]
        require "osc_core xcab at least 5 c2" [expr {$cab >= 5*$c2*0.999}]
        mim_array "cap_match xcc" $match xcc [report::number $r cc_f] $fringe
        if {[report::number $r cl_f] == 0} {
            require "cap_match has no xcl, as the report has no cl MIM" [expr {![llength [netlist::mim_units $match xcl]]}]
        } else {
            mim_array "cap_match xcl" $match xcl [report::number $r cl_f] $fringe
        }
        mim_array "cap_match xcllow" $match xcllow [report::number $r cl_low_f] $fringe
        range_switch $match $r
        mim_rules "mahos_core xcdec" [netlist::instances [file join $root spice/mahos_core.spice]] xcdec

        # Estimates live in the synthesis input, so the cells hold none
        foreach cell {osc_core cap_match peak_detector mahos_core} {
            set found [netlist::capacitors [netlist::instances [file join $root spice/$cell.spice]]]
            require "$cell holds no estimate capacitors[expr {[llength $found] ? " ([join $found {, }])" : ""}]" [expr {![llength $found]}]
        }
        compare "coil_model lcoil" [report::number $r coil_h] [netlist::value $coil lcoil] 0.02
        lassign [netlist::mirror_legs [file join $root spice/tail_mirror.spice] 100e-6] tail_a tail_b
        compare "tail_mirror leg A (A)" [report::number $r tail_a_a] $tail_a 0.001
        compare "tail_mirror leg B (A)" [report::number $r tail_b_a] $tail_b 0.001
        set rq [expr {2*acos(-1)*2.4e9*[netlist::value $coil lcoil]/[report::number $r qcoil]}]
        compare "coil_model rcoil (Q at 2.4 GHz)" $rq [netlist::value $coil rcoil] 0.02
    }

    proc run {root} {
        variable misses
        set misses 0
        if {[catch {
            set r [report::values [file join $root synth/embedding.report]]
            set found [estimates [file join $root synth/estimates.txt] $r]
            solver $r $found
            netlists $root $r $found
        } message]} {
            puts "check failed: $message"
            incr misses
        }
        puts [expr {$misses ? "$misses comparison(s) missed" : "all comparisons within limits"}]
        return $misses
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [expr {[check::run $root] > 0}]
}
