# ABCD matrix: {a b c d}, each complex as {re im}
namespace eval gomatt::twoport {
    namespace import ::math::complexnumbers::complex
    namespace import ::math::complexnumbers::real
    namespace import ::math::complexnumbers::imag
    namespace import ::math::complexnumbers::mod
    namespace import ::math::complexnumbers::arg
}

proc gomatt::twoport::c {x} {
    if {[llength $x] == 2} { return $x }
    return [complex $x 0.0]
}

# Plain expr on {re im} pairs, in the operation order of
# math::complexnumbers, so results keep every bit of the package's.
proc gomatt::twoport::add {x y} {
    lassign [c $x] p q
    lassign [c $y] r s
    list [expr {$p + $r}] [expr {$q + $s}]
}
proc gomatt::twoport::sub {x y} {
    lassign [c $x] p q
    lassign [c $y] r s
    list [expr {$p - $r}] [expr {$q - $s}]
}
proc gomatt::twoport::mul {x y} {
    lassign [c $x] p q
    lassign [c $y] r s
    list [expr {$p * $r - $q * $s}] [expr {$p * $s + $r * $q}]
}
proc gomatt::twoport::div {x y} {
    lassign [c $x] p q
    lassign [c $y] r s
    if {$r == 0.0 && $s == 0.0} {
        gomatt::fail "two-port division by zero"
    }
    set denominator [expr {$r * $r + $s * $s}]
    list [expr {($p * $r + $q * $s) / $denominator}] [expr {(-$p * $s + $r * $q) / $denominator}]
}
proc gomatt::twoport::neg {x} { sub 0 $x }

proc gomatt::twoport::y_capacitor {farad hz} {
    complex 0.0 [expr {2 * acos(-1) * $hz * $farad}]
}
proc gomatt::twoport::y_of {z} { div 1 $z }

# basic sections
proc gomatt::twoport::series {z} { list [c 1] [c $z] [c 0] [c 1] }
proc gomatt::twoport::shunt {y} { list [c 1] [c 0] [c $y] [c 1] }
proc gomatt::twoport::identity {} { list [c 1] [c 0] [c 0] [c 1] }

# ABCD as eight reals, a b c d each re then im
proc gomatt::twoport::flat {abcd} {
    set reals [concat {*}$abcd]
    if {[llength $reals] != 8} { set reals [concat {*}[lmap x $abcd {c $x}]] }
    return $reals
}

# product of two ABCD as eight reals, each entry as add of two mul
proc gomatt::twoport::product {left right} {
    lassign $left ar ai br bi cr ci dr di
    lassign $right er ei fr fi gr gi hr hi
    list \
        [expr {($ar * $er - $ai * $ei) + ($br * $gr - $bi * $gi)}] \
        [expr {($ar * $ei + $er * $ai) + ($br * $gi + $gr * $bi)}] \
        [expr {($ar * $fr - $ai * $fi) + ($br * $hr - $bi * $hi)}] \
        [expr {($ar * $fi + $fr * $ai) + ($br * $hi + $hr * $bi)}] \
        [expr {($cr * $er - $ci * $ei) + ($dr * $gr - $di * $gi)}] \
        [expr {($cr * $ei + $er * $ci) + ($dr * $gi + $gr * $di)}] \
        [expr {($cr * $fr - $ci * $fi) + ($dr * $hr - $di * $hi)}] \
        [expr {($cr * $fi + $fr * $ci) + ($dr * $hi + $hr * $di)}]
}

# eight reals back to {a b c d}
proc gomatt::twoport::pairs {reals} {
    lassign $reals ar ai br bi cr ci dr di
    list [list $ar $ai] [list $br $bi] [list $cr $ci] [list $dr $di]
}

# The product starts from the identity, as the sign of a zero can change there.
proc gomatt::twoport::cascade {args} {
    set total [flat [identity]]
    foreach next $args {
        set total [product $total [flat $next]]
    }
    pairs $total
}

# ABCD to Y and back, for a bridge across a tee
proc gomatt::twoport::to_y {abcd} {
    lassign $abcd a b c d
    set determinant [sub [mul $a $d] [mul $b $c]]
    list [div $d $b] [neg [div $determinant $b]] [neg [div 1 $b]] [div $a $b]
}
proc gomatt::twoport::from_y {y} {
    lassign $y y11 y12 y21 y22
    set determinant [sub [mul $y11 $y22] [mul $y12 $y21]]
    list [neg [div $y22 $y21]] [neg [div 1 $y21]] \
        [neg [div $determinant $y21]] [neg [div $y11 $y21]]
}
proc gomatt::twoport::in_parallel {abcd1 abcd2} {
    set sum {}
    foreach p [to_y $abcd1] q [to_y $abcd2] { lappend sum [add $p $q] }
    from_y $sum
}

# S parameters {s11 s12 s21 s22}, real reference impedance
proc gomatt::twoport::to_s {abcd z0} { s_of [flat $abcd] $z0 }

# to_s on eight reals, each step as add, sub, mul and div would take it
proc gomatt::twoport::s_of {reals z0} {
    lassign $reals ar ai br bi cr ci dr di
    lassign [c $z0] zr zi
    if {$zr == 0.0 && $zi == 0.0} { gomatt::fail "two-port division by zero" }

    # B / z0, C z0, A + B / z0 and C z0 + D
    set scale [expr {$zr * $zr + $zi * $zi}]
    set bzr [expr {($br * $zr + $bi * $zi) / $scale}]
    set bzi [expr {(-$br * $zi + $zr * $bi) / $scale}]
    set czr [expr {$cr * $zr - $ci * $zi}]
    set czi [expr {$cr * $zi + $zr * $ci}]
    set left_r [expr {$ar + $bzr}]
    set left_i [expr {$ai + $bzi}]
    set right_r [expr {$czr + $dr}]
    set right_i [expr {$czi + $di}]
    set denominator_r [expr {$left_r + $right_r}]
    set denominator_i [expr {$left_i + $right_i}]
    if {$denominator_r == 0.0 && $denominator_i == 0.0} { gomatt::fail "two-port division by zero" }
    set magnitude [expr {$denominator_r * $denominator_r + $denominator_i * $denominator_i}]

    # numerators
    set n11r [expr {$left_r - $right_r}]
    set n11i [expr {$left_i - $right_i}]
    set determinant_r [expr {($ar * $dr - $ai * $di) - ($br * $cr - $bi * $ci)}]
    set determinant_i [expr {($ar * $di + $dr * $ai) - ($br * $ci + $cr * $bi)}]
    set n12r [expr {2 * $determinant_r - 0.0 * $determinant_i}]
    set n12i [expr {2 * $determinant_i + $determinant_r * 0.0}]
    set n22r [expr {((0 - $ar) + $bzr) - ($czr - $dr)}]
    set n22i [expr {((0.0 - $ai) + $bzi) - ($czi - $di)}]

    set result {}
    foreach {nr ni} [list $n11r $n11i $n12r $n12i 2 0.0 $n22r $n22i] {
        lappend result [list [expr {($nr * $denominator_r + $ni * $denominator_i) / $magnitude}] \
            [expr {(-$nr * $denominator_i + $denominator_r * $ni) / $magnitude}]]
    }
    return $result
}

proc gomatt::twoport::db {x} {
    lassign [c $x] re im
    set magnitude [expr {hypot($re, $im)}]
    if {$magnitude <= 0} { gomatt::fail "two-port: dB of zero" }
    expr {20 * log10($magnitude)}
}
proc gomatt::twoport::degrees {x} {
    lassign [c $x] re im
    set angle [expr {$re != 0.0 || $im != 0.0 ? atan2($im, $re) : 0.0}]
    expr {$angle * 180 / acos(-1)}
}

# ideal pads from their resistor values
proc gomatt::twoport::pad {type values} {
    switch -- $type {
        pi {
            set arm [shunt [y_of [dict get $values r_shunt]]]
            return [cascade $arm [series [dict get $values r_series]] $arm]
        }
        tee {
            set half [series [dict get $values r_series]]
            return [cascade $half [shunt [y_of [dict get $values r_shunt]]] $half]
        }
        bridged_t {
            set arm [series [dict get $values r_arm]]
            set tee [cascade $arm [shunt [y_of [dict get $values r_shunt]]] $arm]
            return [in_parallel $tee [series [dict get $values r_bridge]]]
        }
        default { gomatt::fail "pad '$type' is not known" }
    }
}

# A line whose shunt arms return to a node of their own, the return, which
# reaches ground through a resistance common to every arm. A section is
# eighteen reals: its ABCD as above, then u1 u2, w1 w2 and wg, each re then
# im. Over the four quantities v, i, v_return and i_return (the current along
# the return, left to right) the section is
#
#     v        = A v' + B i' + u1 v_return
#     i        = C v' + D i' + u2 v_return
#     i_return = w1 v' + w2 i' + wg v_return + i_return'
#
# with the return's voltage the same at both ends, so products of sections
# keep that form.

# a plain two-port, nothing to the return
proc gomatt::twoport::lift {reals} {
    concat $reals {0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0}
}

proc gomatt::twoport::return_product {left right} {
    lassign $left ar ai br bi cr ci dr di pr pi qr qi wr wi xr xi gr gi
    lassign $right er ei fr fi hr hi kr ki sr si tr ti yr yi zr zi lr li
    list \
        [expr {($ar * $er - $ai * $ei) + ($br * $hr - $bi * $hi)}] \
        [expr {($ar * $ei + $er * $ai) + ($br * $hi + $hr * $bi)}] \
        [expr {($ar * $fr - $ai * $fi) + ($br * $kr - $bi * $ki)}] \
        [expr {($ar * $fi + $fr * $ai) + ($br * $ki + $kr * $bi)}] \
        [expr {($cr * $er - $ci * $ei) + ($dr * $hr - $di * $hi)}] \
        [expr {($cr * $ei + $er * $ci) + ($dr * $hi + $hr * $di)}] \
        [expr {($cr * $fr - $ci * $fi) + ($dr * $kr - $di * $ki)}] \
        [expr {($cr * $fi + $fr * $ci) + ($dr * $ki + $kr * $di)}] \
        [expr {($ar * $sr - $ai * $si) + ($br * $tr - $bi * $ti) + $pr}] \
        [expr {($ar * $si + $sr * $ai) + ($br * $ti + $tr * $bi) + $pi}] \
        [expr {($cr * $sr - $ci * $si) + ($dr * $tr - $di * $ti) + $qr}] \
        [expr {($cr * $si + $sr * $ci) + ($dr * $ti + $tr * $di) + $qi}] \
        [expr {($wr * $er - $wi * $ei) + ($xr * $hr - $xi * $hi) + $yr}] \
        [expr {($wr * $ei + $er * $wi) + ($xr * $hi + $hr * $xi) + $yi}] \
        [expr {($wr * $fr - $wi * $fi) + ($xr * $kr - $xi * $ki) + $zr}] \
        [expr {($wr * $fi + $fr * $wi) + ($xr * $ki + $kr * $xi) + $zi}] \
        [expr {($wr * $sr - $wi * $si) + ($xr * $tr - $xi * $ti) + $gr + $lr}] \
        [expr {($wr * $si + $sr * $wi) + ($xr * $ti + $tr * $xi) + $gi + $li}]
}

# Section of a three-terminal network from its admittance matrix {y11 y12
# y13 y21 y22 y23 y31 y32 y33}, row by row, over port a, port b and the
# return. y21 must not be zero.
proc gomatt::twoport::from_y3 {y3} {
    lassign $y3 y11 y12 y13 y21 y22 y23 y31 y32 y33
    set abcd [from_y [list $y11 $y12 $y21 $y22]]
    set u1 [neg [div $y23 $y21]]
    set u2 [sub $y13 [div [mul $y11 $y23] $y21]]
    set w1 [sub $y32 [div [mul $y31 $y22] $y21]]
    set w2 [neg [div $y31 $y21]]
    set wg [sub $y33 [div [mul $y31 $y23] $y21]]
    concat [flat $abcd] [c $u1] [c $u2] [c $w1] [c $w2] [c $wg]
}

# The line's two-port, as eight reals, once its return is open at the left
# end and tied to ground through ohm at the right. The return is one node,
# so which end holds the resistance makes no difference.
proc gomatt::twoport::returned {reals ohm} {
    lassign $reals ar ai br bi cr ci dr di pr pi qr qi wr wi xr xi gr gi
    if {$ohm == 0} { return [lrange $reals 0 7] }
    # k = ohm / (1 + ohm wg)
    set nr [expr {1.0 + $ohm * $gr}]
    set ni [expr {$ohm * $gi}]
    set scale [expr {$nr * $nr + $ni * $ni}]
    if {$scale == 0.0} { gomatt::fail "two-port division by zero" }
    set kr [expr {$ohm * $nr / $scale}]
    set ki [expr {-$ohm * $ni / $scale}]
    # A - k u1 w1, B - k u1 w2, C - k u2 w1 and D - k u2 w2
    set result {}
    foreach {er ei} [list $ar $ai $br $bi $cr $ci $dr $di] {ur ui} [list $pr $pi $pr $pi $qr $qi $qr $qi] \
            {vr vi} [list $wr $wi $xr $xi $wr $wi $xr $xi] {
        set tr [expr {$ur * $vr - $ui * $vi}]
        set ti [expr {$ur * $vi + $vr * $ui}]
        lappend result [expr {$er - ($kr * $tr - $ki * $ti)}] [expr {$ei - ($kr * $ti + $tr * $ki)}]
    }
    return $result
}
