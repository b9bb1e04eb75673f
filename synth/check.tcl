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

    # Re-solve the Pi from the report's Y-parameters and final A
    proc solver {root} {
        set r [report::values [file join $root synth/embedding.report]]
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
        compare "c2 (F)" [report::number $r c2_f] [expr {$b2/$w - [report::number $r source_wire_f]}] 0.001
        set coil [expr {-1.0/($w*$bl)}]
        compare "coil from the Pi (H)" [report::number $r coil_pi_h] $coil 0.001
        compare "coil aligned (H)" [report::number $r coil_h] [expr {$coil*[report::number $r coil_align]}] 0.001

        # transformer realising that load at 50 ohm in both ranges
        set yoff [cx::new [report::number $r switch_off_re_s] [report::number $r switch_off_im_s]]
        set yon [cx::new [report::number $r switch_on_re_s] [report::number $r switch_on_im_s]]
        set shunt [expr {[report::number $r pad_f] + [report::number $r rfout_wire_f]}]
        lassign [xfmr::design_ranges $load [expr {$load/[report::number $r low_ratio]}] $shunt $yoff $yon $w] cc cl cllow cin
        compare "cc (F)" [report::number $r cc_f] $cc 0.001
        if {[report::number $r cl_f] == 0 || $cl == 0} {
            require "cl MIM left out in the report and in the re-solve" [expr {[report::number $r cl_f] == 0 && $cl == 0}]
        } else {
            compare "cl MIM (F)" [report::number $r cl_f] $cl 0.001
        }
        compare "cl_low (F)" [report::number $r cl_low_f] $cllow 0.001
        compare "gate fixed capacitance (F)" $fixed [expr {$cin + [report::number $r gate_wire_f] + [report::number $r det_c_f]}] 0.001
        return $r
    }

    # Compare the netlists with the report
    proc netlists {root r} {
        set core [netlist::instances [file join $root spice/osc_core.spice]]
        set match [netlist::instances [file join $root spice/cap_match.spice]]
        set coil [netlist::instances [file join $root bench/coil.spice]]
        puts "Netlists against the report (MIMs at typical from w and l)"
        compare "osc_core xc1" [report::number $r c1_f] [netlist::mim $core xc1] 0.02
        compare "osc_core xc2" [report::number $r c2_f] [netlist::mim $core xc2] 0.02
        compare "osc_core xcab" [report::number $r cab_f] [netlist::mim $core xcab] 0.02
        require "osc_core xcab at least 5 c2" [expr {[netlist::mim $core xcab] >= 5*[netlist::mim $core xc2]*0.999}]
        foreach name {xc1 xc2 xcab} {
            lassign [dict get $core $name] nodes params
            require "osc_core $name sides at least 20 um" [expr {[dict get $params w] >= 20 && [dict get $params l] >= 20}]
        }
        compare "cap_match xcc" [report::number $r cc_f] [netlist::mim $match xcc] 0.02
        if {[report::number $r cl_f] == 0} {
            require "cap_match has no xcl, as the report has no cl MIM" [expr {![dict exists $match xcl]}]
        } else {
            compare "cap_match xcl" [report::number $r cl_f] [netlist::mim $match xcl] 0.02
        }
        compare "cap_match cpad" [report::number $r pad_f] [netlist::value $match cpad] 0.02
        compare "cap_match xcllow" [report::number $r cl_low_f] [netlist::mim $match xcllow] 0.02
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
            set r [solver $root]
            netlists $root $r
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
