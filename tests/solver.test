# Embedding solver tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root synth/pi.tcl]
source [file join $root synth/embedding.tcl]

proc near {actual expected tolerance} {expr {abs($actual/$expected - 1) <= $tolerance}}
proc values_at {solution w} {
    lassign $solution g b1 b2 b3
    list [expr {1.0/$g}] [lindex [pi::element $b1 $w] 1] [lindex [pi::element $b2 $w] 1] [lindex [pi::element $b3 $w] 1]
}
proc within {values expected tolerance} {
    set out {}
    foreach v $values e $expected {
        lappend out [expr {abs($v/$e - 1) <= $tolerance ? "ok" : [format "%.4g (expected %.4g)" $v $e]}]
    }
    return $out
}

# Lossless Y-parameters at 215 GHz, Section IV-A of the reference on
# high-efficiency fundamental oscillators, with Aopt = -0.85+j0.25
set ylossless [list [cx::new 3.2915e-3 27.7151e-3] [cx::new -0.8609e-3 -7.10865e-3] \
    [cx::new 17.1224e-3 -10.5326e-3] [cx::new 6.8703e-3 19.4183e-3]]
set alossless [cx::new -0.85 0.25]
# Lossy Y-parameters and PSO Aopt of the same section (capacitor Q 50, inductor Q 30)
set ylossy [list [cx::new 3.1869e-3 27.6803e-3] [cx::new -0.9383e-3 -7.1510e-3] \
    [cx::new 19.1174e-3 -12.0457e-3] [cx::new 6.9713e-3 18.2182e-3]]
set alossy [cx::new -0.744 0.584]
set w215 [expr {2*acos(-1)*215e9}]

puts "solver: lossless Pi against Table II"
test table2_gate_source {Table II, load gate-source: R1 166.8 ohm, B1 39.78 fF, B2 53.96 fF, B3 15.69 pH} -body {
    within [values_at [pi::solve $ylossless $alossless inf inf inf 1] $w215] {166.8 39.78e-15 53.96e-15 15.69e-12} 0.01
} -result {ok ok ok ok}

test table2_gate_drain {Table II, load gate-drain: R1 581.4 ohm, B1 24.69 fF, B2 36.21 fF, B3 20.60 pH} -body {
    within [values_at [pi::solve $ylossless $alossless inf inf inf 3] $w215] {581.4 24.69e-15 36.21e-15 20.60e-12} 0.01
} -result {ok ok ok ok}

test table2_drain_source {Table II, load drain-source: R1 131.0 ohm, B1 6.94 fF, B2 16.99 fF, B3 31.90 pH} -body {
    within [values_at [pi::solve $ylossless $alossless inf inf inf 2] $w215] {131.0 6.94e-15 16.99e-15 31.90e-12} 0.01
} -result {ok ok ok ok}

puts "solver: lossy Pi against Table III"
proc kept_choice {y a qc ql position} {
    set kept {}
    foreach row [pi::enumerate $y $a $qc $ql $position] {
        if {[dict get $row kept]} {lappend kept [dict get $row choice] [dict get $row solution]}
    }
    return $kept
}
test table3_gate_source {Table III, load gate-source: one network kept (C C L), 265.0 ohm, 5.75 fF, 18.89 fF, 32.46 pH} -body {
    lassign [kept_choice $ylossy $alossy 50 30 1] choice solution
    list $choice {*}[within [values_at $solution $w215] {265.0 5.75e-15 18.89e-15 32.46e-12} 0.01]
} -result {CCL ok ok ok ok}

test table3_gate_drain {Table III, load gate-drain: one network kept (C C L), 779.8 ohm, 2.24 fF, 14.11 fF, 37.58 pH} -body {
    lassign [kept_choice $ylossy $alossy 50 30 3] choice solution
    list $choice {*}[within [values_at $solution $w215] {779.8 2.24e-15 14.11e-15 37.58e-12} 0.01]
} -result {CCL ok ok ok ok}

# Independent two-port routine: nodal analysis of the device Y-parameters
# with the lossy Pi built from its element values. Complex numbers here are
# Tcl lists handled by this routine alone.
proc nodal_ratio {y elements w position} {
    # elements: {R C1 Q1 L2-or-C2 ...} as {kind value q} for each branch
    set branch {}
    foreach element $elements {
        lassign $element kind value q
        if {$kind eq "C"} {
            lappend branch [list [expr {$w*$value/$q}] [expr {$w*$value}]]
        } else {
            lappend branch [list [expr {1.0/($w*$value*abs($q))}] [expr {-1.0/($w*$value)}]]
        }
    }
    lassign $branch y1 y2 y3
    set load [lindex $elements 3 1]
    set target [expr {$position - 1}]
    set chosen [lindex $branch $target]
    lset branch $target [list [expr {[lindex $chosen 0] + 1.0/$load}] [lindex $chosen 1]]
    lassign $branch y1 y2 y3
    # total nodal matrix of ports 1 and 2
    lassign $y d11 d12 d21 d22
    set t21 [list [expr {[lindex $d21 0] - [lindex $y3 0]}] [expr {[lindex $d21 1] - [lindex $y3 1]}]]
    set t22 [list [expr {[lindex $d22 0] + [lindex $y2 0] + [lindex $y3 0]}] [expr {[lindex $d22 1] + [lindex $y2 1] + [lindex $y3 1]}]]
    set t11 [list [expr {[lindex $d11 0] + [lindex $y1 0] + [lindex $y3 0]}] [expr {[lindex $d11 1] + [lindex $y1 1] + [lindex $y3 1]}]]
    set t12 [list [expr {[lindex $d12 0] - [lindex $y3 0]}] [expr {[lindex $d12 1] - [lindex $y3 1]}]]
    # V2/V1 from the drain row, and the gate row's residual with that ratio
    lassign $t21 ar ai; lassign $t22 br bi
    set den [expr {$br*$br + $bi*$bi}]
    set re [expr {-($ar*$br + $ai*$bi)/$den}]
    set im [expr {-($ai*$br - $ar*$bi)/$den}]
    set rr [expr {[lindex $t11 0] + [lindex $t12 0]*$re - [lindex $t12 1]*$im}]
    set ri [expr {[lindex $t11 1] + [lindex $t12 0]*$im + [lindex $t12 1]*$re}]
    list $re $im [expr {hypot($rr, $ri)/hypot([lindex $t11 0], [lindex $t11 1])}]
}
proc elements_of {solution qc ql w} {
    lassign $solution g b1 b2 b3
    set out {}
    foreach b [list $b1 $b2 $b3] {
        lassign [pi::element $b $w] kind value
        lappend out [list $kind $value [expr {$kind eq "C" ? $qc : -$ql}]]
    }
    lappend out [list R [expr {1.0/$g}] 0]
}

puts "solver: lossy Pi re-analysed by nodal analysis"
foreach position {1 3} {
    test lossy_nodal_$position "lossy network (load position $position) returns Aopt -0.744+j0.584 within 1%" -body {
        lassign [kept_choice $ylossy $alossy 50 30 $position] choice solution
        lassign [nodal_ratio $ylossy [elements_of $solution 50 30 $w215] $w215 $position] re im residual
        set error [expr {hypot($re + 0.744, $im - 0.584)/hypot(0.744, 0.584)}]
        list [expr {$error <= 0.01}] [expr {$residual < 1e-6}]
    } -result {1 1}
}

test nodal_routine_sees_a_wrong_network {the nodal routine moves A by more than 1% when c2 is 5% off, and leaves a gate-row residual when c1 is} -body {
    lassign [kept_choice $ylossy $alossy 50 30 1] choice solution
    set elements [elements_of $solution 50 30 $w215]
    set wrong_c2 $elements
    lset wrong_c2 1 1 [expr {[lindex $elements 1 1]*1.05}]
    lassign [nodal_ratio $ylossy $wrong_c2 $w215 1] re im
    set wrong_c1 $elements
    lset wrong_c1 0 1 [expr {[lindex $elements 0 1]*1.05}]
    lassign [nodal_ratio $ylossy $wrong_c1 $w215 1] - - residual
    list [expr {hypot($re + 0.744, $im - 0.584)/hypot(0.744, 0.584) > 0.01}] [expr {$residual > 0.01}]
} -result {1 1}

puts "solver: load conductance by power balance"
foreach {name y a qc ql position} [list lossless_gs $ylossless $alossless inf inf 1 \
        lossless_gd $ylossless $alossless inf inf 3 lossy_gs $ylossy $alossy 50 30 1 lossy_gd $ylossy $alossy 50 30 3] {
    test power_balance_$name "load conductance from the Pi and from added power agree within 0.1% ($name)" -body {
        if {$qc eq "inf"} {
            set qs {inf inf inf}
        } else {
            set qs [list $qc $qc [expr {-$ql}]]
        }
        set solution [pi::solve $y $a {*}$qs $position]
        set g [lindex $solution 0]
        expr {abs([pi::load_by_power $y $a $solution {*}$qs $position]/$g - 1) <= 0.001}
    } -result 1
}

puts "solver: rejection rules"
test reject_negative_bq {a network with B*Q < 0 in a branch is rejected} -body {
    set row [lindex [pi::enumerate $ylossy $alossy 50 30 1] 0]
    list [dict get $row choice] [dict get $row kept] [dict get $row reasons]
} -result {CCC 0 {{B3*Q3 <= 0}}}

test reject_non_positive_load {an inductive gate-drain branch with Q 10 and Im A below (1 - Re A)/10 has a non-positive load and is rejected} -body {
    set row {}
    foreach r [pi::enumerate $ylossless [cx::new -0.85 0.05] 50 10 3] {
        if {[dict get $r choice] eq "CCL"} {set row $r}
    }
    list [expr {[lindex [dict get $row solution] 0] <= 0}] [dict get $row kept] [expr {"load conductance <= 0" in [dict get $row reasons]}]
} -result {1 0 1}

test keep_valid_network {the network of Table III, gate-source, passes both rules} -body {
    dict get [lindex [pi::enumerate $ylossy $alossy 50 30 1] 1] kept
} -result 1

puts "solver: Y-parameter files"
test y_file_good {a complete Y-parameter file is read} -body {
    set y [yfile::read [file join $root tests/cases/synth_y_good.txt]]
    list [llength $y] [lindex $y 2]
} -result {4 {0.026 0.00027}}

test y_file_missing_value {a Y-parameter with a missing value fails} -body {
    yfile::read [file join $root tests/cases/y_missing_value.txt]
} -returnCodes error -match glob -result {*y12 needs a real and an imaginary part}

test y_file_text_in_number {text in a number fails} -body {
    yfile::read [file join $root tests/cases/y_text_in_number.txt]
} -returnCodes error -match glob -result {*'-7.1O865e-3' is not a number}

test y_file_wrong_count {a file with three Y-parameters fails} -body {
    yfile::read [file join $root tests/cases/y_wrong_count.txt]
} -returnCodes error -match glob -result {*found 3 Y-parameters, expected 4*}

test y_file_missing {a missing file fails} -body {
    yfile::read [file join $root tests/cases/no_such_file.txt]
} -returnCodes error -match glob -result {cannot read*}

puts "solver: netlists against the report"
test netlist_matches_report {the synthesis input, the range switch, the MIM arrays, the coil and the legs agree with synth/embedding.report} -body {
    source [file join $root synth/check.tcl]
    check::run $root
} -result 0

cleanupTests
