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

cleanupTests
