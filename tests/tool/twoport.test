source [file join [file dirname [info script]] helpers.tcl]
namespace eval gomatt::twoport {}

proc s_of_pad {type loss} {
    gomatt::twoport::to_s [gomatt::twoport::pad $type [gomatt::pad::values $type $loss 50]] 50
}

foreach type {pi tee bridged_t} {
    test twoport-matched-$type "ideal $type pad: |S21| = 1/K and S11 = 0" -body {
        lassign [s_of_pad $type 7] s11 s12 s21 s22
        list [near [math::complexnumbers::mod $s21] [expr {pow(10, -7/20.0)}] 1e-12] \
             [expr {[math::complexnumbers::mod $s11] < 1e-12}] \
             [expr {[math::complexnumbers::mod $s22] < 1e-12}]
    } -result {1 1 1}
}

# By hand: a 50 ohm series resistor between 50 ohm ports gives
# S21 = 2*50/(2*50+50) = 2/3 and S11 = 50/150 = 1/3.
test twoport-series-hand {series resistor against the hand figures} -body {
    lassign [gomatt::twoport::to_s [gomatt::twoport::series 50] 50] s11 s12 s21 s22
    format "%.6f %.6f %.6f" [lindex $s11 0] [lindex $s21 0] [lindex $s12 0]
} -result {0.333333 0.666667 0.666667}

# By hand: a 1 pF shunt at 2.5 GHz has Y = j15.708 mS, so
# S11 = -jwCZ0/(2 + jwCZ0) = -j0.7854/(2 + j0.7854) and |S11| = 0.3655.
test twoport-shunt-capacitor-hand {shunt capacitor return loss against the hand figure} -body {
    set section [gomatt::twoport::shunt [gomatt::twoport::y_capacitor 1e-12 2.5e9]]
    lassign [gomatt::twoport::to_s $section 50] s11
    format %.4f [math::complexnumbers::mod $s11]
} -result 0.3655

test twoport-cascade-sum {two pads in cascade give the summed loss} -body {
    set first [gomatt::twoport::pad pi [gomatt::pad::values pi 3 50]]
    set second [gomatt::twoport::pad bridged_t [gomatt::pad::values bridged_t 5 50]]
    lassign [gomatt::twoport::to_s [gomatt::twoport::cascade $first $second] 50] s11 s12 s21
    format %.9f [gomatt::twoport::db $s21]
} -result -8.000000000

test twoport-cascade-order {cascade keeps its order} -body {
    set first [gomatt::twoport::series 10]
    set second [gomatt::twoport::shunt 0.01]
    list [gomatt::twoport::cascade $first $second] [gomatt::twoport::cascade $second $first]
} -result {{{1.1 0.0} {10.0 0.0} {0.01 0.0} {1.0 0.0}} {{1.0 0.0} {10.0 0.0} {0.01 0.0} {1.1 0.0}}}

test twoport-y-round-trip {ABCD to Y and back} -body {
    set abcd [gomatt::twoport::pad tee [gomatt::pad::values tee 9 50]]
    set back [gomatt::twoport::from_y [gomatt::twoport::to_y $abcd]]
    set worst 0
    foreach p $abcd q $back {
        set worst [expr {max($worst, [math::complexnumbers::mod [gomatt::twoport::sub $p $q]])}]
    }
    expr {$worst < 1e-9}
} -result 1

test twoport-divide-zero {a zero divisor is an error, not Inf} -body {
    input_fault { gomatt::twoport::div 1 0 }
} -result {two-port division by zero}

# plain arithmetic against math::complexnumbers

namespace eval package {
    namespace import ::math::complexnumbers::*
}
proc package::c {x} { if {[llength $x] == 2} { return $x } else { complex $x 0.0 } }
proc package::add {x y} { + [c $x] [c $y] }
proc package::sub {x y} { - [c $x] [c $y] }
proc package::mul {x y} { * [c $x] [c $y] }
proc package::div {x y} { / [c $x] [c $y] }
proc package::cascade {args} {
    set total {{1 0.0} {0 0.0} {0 0.0} {1 0.0}}
    foreach next $args {
        lassign $total a b c d
        lassign $next e f g h
        set total [list [add [mul $a $e] [mul $b $g]] [add [mul $a $f] [mul $b $h]] \
            [add [mul $c $e] [mul $d $g]] [add [mul $c $f] [mul $d $h]]]
    }
    return $total
}
proc package::to_s {abcd z0} {
    lassign $abcd a b c d
    set bz [div $b $z0]
    set cz [mul $c $z0]
    set denominator [add [add $a $bz] [add $cz $d]]
    list [div [sub [add $a $bz] [add $cz $d]] $denominator] \
        [div [mul 2 [sub [mul $a $d] [mul $b $c]]] $denominator] \
        [div 2 $denominator] \
        [div [sub [add [sub 0 $a] $bz] [sub $cz $d]] $denominator]
}

# signed zeros, whole numbers and wide exponents
set values {{1 0.0} {0 -0.0} {-0.0 2.5} {3 -4} {1e-300 7.25} {-2500.0 1e-07} 2 -0.0}
set matrices {
    {{1 0.0} {0 -0.0} {-0.0 2.5} {3 -4}}
    {{-0.0 -0.0} {12.5 0.0} {0.01 -0.0} {-0.0 1.0}}
    {{1e-300 7.25} {-2500.0 1e-07} {0.3 0.1} {1.1 -0.2}}
}

test twoport-ops-package {add, sub, mul, div and neg give the package's bits, both ways round} -body {
    set misses {}
    foreach x $values {
        foreach y $values {
            foreach op {add sub mul div} {
                if {$op eq "div" && [lindex [package::c $y] 0] == 0 && [lindex [package::c $y] 1] == 0} continue
                if {[gomatt::twoport::$op $x $y] ne [package::$op $x $y]} { lappend misses [list $op $x $y] }
            }
        }
        if {[gomatt::twoport::neg $x] ne [package::sub 0 $x]} { lappend misses [list neg $x] }
    }
    set misses
} -result {}

test twoport-cascade-package {cascades of eight reals give the package's bits, in both orders} -body {
    set misses {}
    foreach order [list $matrices [lreverse $matrices] [lrange $matrices 1 1]] {
        if {[gomatt::twoport::cascade {*}$order] ne [package::cascade {*}$order]} { lappend misses $order }
    }
    set misses
} -result {}

test twoport-identity-zero-sign {the cascade keeps the identity's product, which turns -0.0 to 0.0} -body {
    set matrix {{-0.0 -1.0} {1.0 0.0} {0.0 0.0} {1.0 0.0}}
    lindex [gomatt::twoport::cascade $matrix] 0
} -result {0.0 -1.0}

test twoport-to-s-package {S parameters of eight reals give the package's bits} -body {
    set misses {}
    foreach abcd $matrices {
        foreach z0 {50 75.0 {50 0.5}} {
            if {[gomatt::twoport::to_s $abcd $z0] ne [package::to_s $abcd $z0]} { lappend misses [list $abcd $z0] }
        }
    }
    set misses
} -result {}

test twoport-flat-whole {an entry given as a real number is that number with 0.0 imaginary} -body {
    list [gomatt::twoport::flat {1 {2 0.5} 0 {1 0.0}}] [gomatt::twoport::pairs {1 2 3 4 5 6 7 8}]
} -result {{1 0.0 2 0.5 0 0.0 1 0.0} {{1 2} {3 4} {5 6} {7 8}}}

test twoport-to-s-zero {a zero reference impedance or a zero denominator is an error, a tiny one is not} -body {
    set line {{1 0.0} {50 0.0} {0 0.0} {1 0.0}}
    list [input_fault { gomatt::twoport::to_s $line 0 }] \
         [input_fault { gomatt::twoport::to_s {{0 0.0} {0 0.0} {0 0.0} {0 0.0}} 50 }] \
         [llength [gomatt::twoport::to_s $line 1e-100]]
} -result {{two-port division by zero} {two-port division by zero} 4}

test twoport-db-degrees-zero {dB of zero fails and of 1e-300 does not, zero has 0 degrees} -body {
    list [input_fault { gomatt::twoport::db {0 -0.0} }] [format %.1f [gomatt::twoport::db {1e-300 0.0}]] \
         [gomatt::twoport::degrees {-0.0 0.0}] [gomatt::twoport::degrees {-1.0 -0.0}] [gomatt::twoport::degrees {-1.0 0.0}]
} -result {{two-port: dB of zero} -6000.0 0.0 -180.0 180.0}

# sections with a common vss return

# an arm of admittance y from the line to the return, by hand
proc arm_to_return {y} {
    lassign $y yr yi
    list 1 0.0 0 0.0 $yr $yi 1 0.0 0 0.0 [expr {-$yr}] [expr {-$yi}] [expr {-$yr}] [expr {-$yi}] 0 0.0 $yr $yi
}

proc reals_apart {first second} {
    set worst 0.0
    foreach p $first q $second { set worst [expr {max($worst, abs($p - $q))}] }
    return $worst
}

# By hand: an arm of y to a return of R is y in series with R, so the line
# sees a shunt of y / (1 + y R). With y = 0.02 + j0.01 S and R = 2 ohm,
# 1 + y R = 1.04 + j0.02, and y / (1 + y R) = (0.021 + j0.010) / 1.0820 = 0.019409 + j0.009242 S.
test twoport-return-one-arm {one arm to the return is a shunt of the arm and the return in series} -body {
    set line [gomatt::twoport::returned [arm_to_return {0.02 0.01}] 2.0]
    list [format "%.6f %.6f" {*}[lrange $line 4 5]] [lrange $line 0 3] [lrange $line 6 7]
} -result {{0.019409 0.009242} {1.0 0.0 0.0 0.0} {1.0 0.0}}

test twoport-return-none {without a return the line is its plain ABCD, and lifted sections multiply as plain ones} -body {
    set first [gomatt::twoport::flat [gomatt::twoport::series {10 2}]]
    set second [gomatt::twoport::flat [gomatt::twoport::shunt {0.01 0.03}]]
    set lifted [gomatt::twoport::return_product [gomatt::twoport::lift $first] [gomatt::twoport::lift $second]]
    list [expr {[lrange $lifted 0 7] eq [gomatt::twoport::product $first $second]}] [lrange $lifted 8 end] \
        [expr {[gomatt::twoport::returned [arm_to_return {0.02 0.01}] 0] eq [lrange [arm_to_return {0.02 0.01}] 0 7]}]
} -result {1 {0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0} 1}

# A pi of arms ya and yb to the return about a series z, once as three
# sections in cascade and once from its admittance matrix over a, b and the
# return: y11 = 1/z + ya, y12 = -1/z, y13 = -ya, y22 = 1/z + yb, y23 = -yb,
# y33 = ya + yb.
test twoport-return-from-y3 {a pi from its three-terminal admittances is the cascade of its arms and series arm} -body {
    namespace eval gomatt::twoport {
        set ya {0.011 0.004}
        set yb {0.007 -0.002}
        set ys [div 1 {20.0 3.0}]
        set cascaded [return_product [return_product [::arm_to_return $ya] [lift [flat [series {20.0 3.0}]]]] [::arm_to_return $yb]]
        set y3 [list [add $ys $ya] [neg $ys] [neg $ya] [neg $ys] [add $ys $yb] [neg $yb] [neg $ya] [neg $yb] [add $ya $yb]]
        set apart [::reals_apart $cascaded [from_y3 $y3]]
    }
    expr {$gomatt::twoport::apart < 1e-12}
} -result 1

cleanupTests
