# Finite-Q Pi embedding solver

namespace eval cx {
    proc new {re im} {list [expr {double($re)}] [expr {double($im)}]}
    proc re {a} {lindex $a 0}
    proc im {a} {lindex $a 1}
    proc add {a b} {list [expr {[lindex $a 0]+[lindex $b 0]}] [expr {[lindex $a 1]+[lindex $b 1]}]}
    proc sub {a b} {list [expr {[lindex $a 0]-[lindex $b 0]}] [expr {[lindex $a 1]-[lindex $b 1]}]}
    proc mul {a b} {
        lassign $a ar ai; lassign $b br bi
        list [expr {$ar*$br-$ai*$bi}] [expr {$ar*$bi+$ai*$br}]
    }
    proc div {a b} {
        lassign $a ar ai; lassign $b br bi
        set d [expr {$br*$br+$bi*$bi}]
        if {$d == 0} {error "complex division by zero"}
        list [expr {($ar*$br+$ai*$bi)/$d}] [expr {($ai*$br-$ar*$bi)/$d}]
    }
    proc conj {a} {list [lindex $a 0] [expr {-[lindex $a 1]}]}
    proc scale {a k} {list [expr {[lindex $a 0]*$k}] [expr {[lindex $a 1]*$k}]}
    proc abs {a} {expr {hypot([lindex $a 0], [lindex $a 1])}}
    proc arg {a} {expr {atan2([lindex $a 1], [lindex $a 0])}}
    proc fmt {a {digits 5}} {
        format "%.${digits}g%+.${digits}gj" [lindex $a 0] [lindex $a 1]
    }
}

namespace eval pi {
    variable pi [expr {acos(-1)}]

    # Solve a real linear system by Gaussian elimination with partial pivoting
    proc linsolve {matrix rhs} {
        set n [llength $rhs]
        for {set i 0} {$i < $n} {incr i} {
            lappend matrix_aug [concat [lindex $matrix $i] [lindex $rhs $i]]
        }
        set m $matrix_aug
        for {set col 0} {$col < $n} {incr col} {
            set best $col
            for {set r [expr {$col+1}]} {$r < $n} {incr r} {
                if {abs([lindex $m $r $col]) > abs([lindex $m $best $col])} {set best $r}
            }
            if {abs([lindex $m $best $col]) < 1e-300} {error "singular Pi system"}
            if {$best != $col} {
                set tmp [lindex $m $col]
                lset m $col [lindex $m $best]
                lset m $best $tmp
            }
            set pivot [lindex $m $col $col]
            for {set r 0} {$r < $n} {incr r} {
                if {$r == $col} continue
                set factor [expr {[lindex $m $r $col]/$pivot}]
                if {$factor == 0} continue
                for {set c $col} {$c <= $n} {incr c} {
                    lset m $r $c [expr {[lindex $m $r $c] - $factor*[lindex $m $col $c]}]
                }
            }
        }
        set x {}
        for {set i 0} {$i < $n} {incr i} {
            lappend x [expr {[lindex $m $i $n]/[lindex $m $i $i]}]
        }
        return $x
    }

    # Inverse of Q, with 0 standing for a lossless branch
    proc invq {q} {
        if {$q eq "inf" || $q == 0} {return 0.0}
        return [expr {1.0/$q}]
    }

    # Matrix D of equations (11) to (13) for the load between gate and
    # source (1), drain and source (2) or gate and drain (3)
    proc dmatrix {position a q1 q2 q3} {
        lassign $a ar ai
        set i1 [invq $q1]; set i2 [invq $q2]; set i3 [invq $q3]
        switch -- $position {
            1 {set g [list 1 0 0 0]}
            2 {set g [list 0 0 $ar $ai]}
            3 {set g [list [expr {1-$ar}] [expr {-$ai}] [expr {$ar-1}] $ai]}
            default {error "load position must be 1, 2 or 3, not '$position'"}
        }
        return [list \
            [list [lindex $g 0] $i1 0 [expr {(1-$ar)*$i3 + $ai}]] \
            [list [lindex $g 1] 1 0 [expr {-$ai*$i3 + 1 - $ar}]] \
            [list [lindex $g 2] 0 [expr {$ar*$i2 - $ai}] [expr {($ar-1)*$i3 - $ai}]] \
            [list [lindex $g 3] 0 [expr {$ai*$i2 + $ar}] [expr {$ai*$i3 + $ar - 1}]]]
    }

    # Right-hand side of equation (10)
    proc rhs {y a} {
        lassign $y y11 y12 y21 y22
        set ay12 [cx::mul $a $y12]
        set ay22 [cx::mul $a $y22]
        return [list \
            [expr {-[cx::re $y11] - [cx::re $ay12]}] \
            [expr {-[cx::im $y11] - [cx::im $ay12]}] \
            [expr {-[cx::re $y21] - [cx::re $ay22]}] \
            [expr {-[cx::im $y21] - [cx::im $ay22]}]]
    }

    # Solve for {G B1 B2 B3}. Branch 3 may hold a fixed lossless susceptance
    # b3fixed beside its lossy element, in which case B3 is that element's
    # own susceptance and its Q applies to it alone.
    proc solve {y a q1 q2 q3 position {b3fixed 0.0}} {
        set d [dmatrix $position $a $q1 $q2 $q3]
        set r [rhs $y $a]
        if {$b3fixed != 0} {
            lassign $a ar ai
            set shift [list $ai [expr {1-$ar}] [expr {-$ai}] [expr {$ar-1}]]
            set r2 {}
            foreach value $r k $shift {lappend r2 [expr {$value - $k*$b3fixed}]}
            set r $r2
        }
        return [linsolve $d $r]
    }

    # Element values at angular frequency w: a positive susceptance is a
    # capacitor (F), a negative one an inductor (H)
    proc element {b w} {
        if {$b > 0} {return [list C [expr {$b/$w}]]}
        if {$b < 0} {return [list L [expr {-1.0/($w*$b)}]]}
        return [list open 0]
    }

    # All eight capacitor/inductor choices. Returns a list of dicts with
    # the choice, the solution, and whether it is kept with the reason.
    proc enumerate {y a qc ql position {b3fixed 0.0}} {
        set rows {}
        foreach k1 {C L} {
            foreach k2 {C L} {
                foreach k3 {C L} {
                    set qs {}
                    foreach k [list $k1 $k2 $k3] {
                        lappend qs [expr {$k eq "C" ? $qc : -$ql}]
                    }
                    lassign $qs q1 q2 q3
                    set x [solve $y $a $q1 $q2 $q3 $position $b3fixed]
                    lassign $x g b1 b2 b3
                    set reasons {}
                    foreach b [list $b1 $b2 $b3] q $qs n {1 2 3} {
                        if {!($b * $q > 0)} {lappend reasons "B${n}*Q${n} <= 0"}
                    }
                    if {!($g > 0)} {lappend reasons "load conductance <= 0"}
                    lappend rows [dict create choice "$k1$k2$k3" q $qs solution $x \
                        kept [expr {[llength $reasons] == 0}] reasons $reasons]
                }
            }
        }
        return $rows
    }

    # Admittance of each branch for a solution, with the load in its position
    proc branches {solution q1 q2 q3 position {b3fixed 0.0}} {
        lassign $solution g b1 b2 b3
        set y1 [cx::new [expr {$b1*[invq $q1]}] $b1]
        set y2 [cx::new [expr {$b2*[invq $q2]}] $b2]
        set y3 [cx::new [expr {$b3*[invq $q3]}] [expr {$b3 + $b3fixed}]]
        switch -- $position {
            1 {set y1 [cx::add $y1 [cx::new $g 0]]}
            2 {set y2 [cx::add $y2 [cx::new $g 0]]}
            3 {set y3 [cx::add $y3 [cx::new $g 0]]}
        }
        return [list $y1 $y2 $y3]
    }

    # Added power of the device per unit |V1|^2 at voltage ratio A
    proc added_power {y a} {
        lassign $y y11 y12 y21 y22
        set i1 [cx::add $y11 [cx::mul $y12 $a]]
        set i2 [cx::add $y21 [cx::mul $y22 $a]]
        set p [expr {[cx::re $i1] + [cx::re [cx::mul [cx::conj $a] $i2]]}]
        return [expr {-0.5*$p}]
    }

    # Load conductance by power balance: added power less the branch losses,
    # over the load voltage squared (per unit |V1|^2)
    proc load_by_power {y a solution q1 q2 q3 position} {
        lassign $solution g b1 b2 b3
        set v1sq 1.0
        set v2sq [expr {[cx::abs $a]**2}]
        set v3sq [expr {[cx::abs [cx::sub [cx::new 1 0] $a]]**2}]
        set loss [expr {0.5*($b1*[invq $q1]*$v1sq + $b2*[invq $q2]*$v2sq + $b3*[invq $q3]*$v3sq)}]
        set vload [lindex [list $v1sq $v2sq $v3sq] [expr {$position-1}]]
        return [expr {2.0*([added_power $y $a] - $loss)/$vload}]
    }

    # Output power of the load for gate-source amplitude v1
    proc load_power {a g position v1} {
        set vsq [lindex [list 1.0 [expr {[cx::abs $a]**2}] \
            [expr {[cx::abs [cx::sub [cx::new 1 0] $a]]**2}]] [expr {$position-1}]]
        return [expr {0.5*$g*$vsq*$v1*$v1}]
    }
}
