source [file join [file dirname [info script]] helpers.tcl]

set root [file normalize [file dirname [info script]]/../..]
set stack [gomatt::inductor::stack]
set band {0.5e9 1.5e9 2.5e9}
set pi [expr {acos(-1)}]
set mu0 [expr {4e-7 * $pi}]
set oxide_epsilon [expr {8.8541878128e-12 * 4.1 * 1e-6}]

proc relative {value expected} { expr {abs($value / $expected - 1.0)} }

# path segments through points on one layer
proc wire {layer width points} {
    set result {}
    for {set k 0} {$k + 3 < [llength $points]} {incr k 2} {
        lassign [lrange $points $k [expr {$k + 3}]] x1 y1 x2 y2
        lappend result [dict create layer $layer x1 $x1 y1 $y1 x2 $x2 y2 $y2 width $width]
    }
    return $result
}

# one checked segment, as the model's procs take them
proc segment {x1 y1 x2 y2 {layer TopMetal2} {width 10.0}} {
    lindex [gomatt::inductor::segments [wire $layer $width [list $x1 $y1 $x2 $y2]] $::stack] 0
}

# a filament: no section
proc filament {x1 y1 x2 y2 {z 0.0}} {
    set length [expr {hypot($x2 - $x1, $y2 - $y1)}]
    dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 z $z length $length width 0 thickness 0 \
        ux [expr {($x2 - $x1) / $length}] uy [expr {($y2 - $y1) / $length}]
}

proc reversed {segment} {
    dict with segment {}
    dict replace $segment x1 $x2 y1 $y2 x2 $x1 y2 $y1 ux [expr {-$ux}] uy [expr {-$uy}]
}

# Symmetric two-turn octagon centreline, crossing at the top with 45 degree
# diagonals, leads down from the outer turn's bottom (not drawn to any rule)
proc octagon_path {w s d {lead 0.0} {vias 4}} {
    set t [expr {tan(acos(-1) / 8.0)}]
    set p [expr {$w + $s}]
    set inner [expr {$d / 2.0 + $w / 2.0}]
    set outer [expr {$inner + $p}]
    set c [expr {$p / 2.0}]
    set start {}
    if {$lead > 0} { lappend start [expr {-$c}] [expr {-$outer - $lead}] }
    lappend start [expr {-$c}] [expr {-$outer}] \
        [expr {-$outer * $t}] [expr {-$outer}] [expr {-$outer}] [expr {-$outer * $t}] \
        [expr {-$outer}] [expr {$outer * $t}] [expr {-$outer * $t}] $outer [expr {-$c}] $outer \
        $c $inner [expr {$inner * $t}] $inner $inner [expr {$inner * $t}] $inner [expr {-$inner * $t}] \
        [expr {$inner * $t}] [expr {-$inner}] [expr {-$inner * $t}] [expr {-$inner}] \
        [expr {-$inner}] [expr {-$inner * $t}] [expr {-$inner}] [expr {$inner * $t}] \
        [expr {-$inner * $t}] $inner [expr {-$c}] $inner
    set path [wire TopMetal2 $w $start]
    lappend path [dict create layer TopVia2 x [expr {-$c}] y $inner count $vias]
    lappend path {*}[wire TopMetal1 $w [list [expr {-$c}] $inner $c $outer]]
    lappend path [dict create layer TopVia2 x $c y $outer count $vias]
    set end [list $c $outer [expr {$outer * $t}] $outer $outer [expr {$outer * $t}] $outer [expr {-$outer * $t}] \
        [expr {$outer * $t}] [expr {-$outer}] $c [expr {-$outer}]]
    if {$lead > 0} { lappend end $c [expr {-$outer - $lead}] }
    lappend path {*}[wire TopMetal2 $w $end]
    return $path
}

set octagon [octagon_path 10.0 2.1 90.0 30.0]
set octagon_spiral {w 10.0 s 2.1 d 90.0 nr_r 2}
# the tie ring as the cell draws it around this spiral
set octagon_ring [dict get [gomatt::inductor::cell $octagon_spiral] ring]
set octagon_model [gomatt::inductor::model $octagon $stack 50.0 $band $octagon_ring]

# model file of the test octagon in a folder of its own
proc octagon_lib {folder} {
    set path [file join [makeDirectory $folder] inductor2.lib]
    gomatt::write_file $path [gomatt::inductor::lib_text [list [list $::octagon_spiral $::octagon_model]] \
        $::stack [gomatt::inductor::kit_substrate] $::band tests/tool/inductor_model.test]
    return $path
}

# partial inductances

# l 100 um, w + t 13 um: 2e-7 H/m * 1e-4 m * (ln(200/13) + 0.50049 + 13/300)
# = 2e-11 * (2.73337 + 0.50049 + 0.04333) = 65.54 pH
test inductor-bar-self {Grover's bar against the hand figure} -body {
    format %.2f [expr {[gomatt::inductor::bar_self 100.0 10.0 3.0] * 1e12}]
} -result 65.54

# l 100 um at 20 um: 2e-11 * (ln(5 + sqrt(26)) - sqrt(1.04) + 0.2) = 29.85 pH
test inductor-filament-mutual {two equal parallel filaments against Grover's closed form} -body {
    set l 100.0
    set d 20.0
    set closed [expr {$mu0 / (2 * $pi) * $l * 1e-6 * (log($l / $d + sqrt(1 + $l * $l / ($d * $d))) - sqrt(1 + $d * $d / ($l * $l)) + $d / $l)}]
    set mutual [gomatt::inductor::mutual [filament 0 0 $l 0] [filament 0 $d $l $d]]
    list [expr {[relative $mutual $closed] < 1e-9}] [format %.2f [expr {$mutual * 1e12}]]
} -result {1 29.85}

test inductor-filament-offset {offset parallel filaments: closed form against the quadrature} -body {
    set a [filament 0 0 80 0]
    set b [filament 30 15 140 15 4.0]
    set quadrature [expr {1e-7 * 1e-6 * [gomatt::inductor::skew_integral $a $b]}]
    expr {[relative [gomatt::inductor::mutual $a $b] $quadrature] < 1e-6}
} -result 1

test inductor-meeting {filaments meeting at 45 degrees: Grover's formula against the quadrature} -body {
    set a [filament 0 0 40 0]
    set b [filament 40 0 [expr {40 + 30 / sqrt(2)}] [expr {30 / sqrt(2)}]]
    set quadrature [expr {1e-7 * 1e-6 * sqrt(0.5) * [gomatt::inductor::skew_integral $a [dict replace $b z 1e-5]]}]
    expr {[relative [gomatt::inductor::mutual $a $b] $quadrature] < 1e-3}
} -result 1

test inductor-sign {reversing one segment's direction changes the mutual's sign} -body {
    set pairs [list [list [segment 0 0 100 0] [segment 0 30 100 30]] \
        [list [segment 0 0 40 0] [segment 60 10 90 40]] \
        [list [segment 0 0 100 0] [segment 20 0 20 50 TopMetal1]]]
    lmap pair $pairs {
        lassign $pair a b
        set forward [gomatt::inductor::mutual $a $b]
        set backward [gomatt::inductor::mutual $a [reversed $b]]
        list [expr {$forward > 0 ? "+" : $forward < 0 ? "-" : 0}] [expr {$forward == -$backward}]
    }
} -result {{+ 1} {+ 1} {0 1}}

test inductor-section-gmd {a square section's own geometric mean distance is 0.44705 of its side} -body {
    format %.5f [expr {exp([gomatt::inductor::mean_log_distance {0.0 1.0 0.0 1.0} {0.0 1.0 0.0 1.0}])}]
} -result 0.44705

# Grover's square of rectangular bar, side a: 8e-7 a (ln(a / (w + t)) + 0.2235 (w + t) / a + 0.726)
test inductor-square-loop {a square loop against Grover's square within 3%} -body {
    set a 200.0
    set loop [wire TopMetal2 10.0 [list 0 0 $a 0 $a $a 0 $a 0 0]]
    set grover [expr {8e-7 * $a * 1e-6 * (log($a / 13.0) + 0.2235 * 13.0 / $a + 0.726)}]
    set l [gomatt::inductor::series_l $loop $stack]
    list [expr {[relative $l $grover] < 0.03}] [format %.0f [expr {$grover * 1e12}]]
} -result {1 556}

# Mohan's modified Wheeler formula for octagons: K1 2.25, K2 3.55
test inductor-wheeler {a two-turn octagon within 10% of the modified Wheeler formula} -body {
    set d_in 90.0
    set d_out [expr {90.0 + 4 * 10.0 + 2 * 2.1}]
    set average [expr {($d_in + $d_out) / 2}]
    set fill [expr {($d_out - $d_in) / ($d_out + $d_in)}]
    set wheeler [expr {2.25 * $mu0 * 4 * $average * 1e-6 / (1 + 3.55 * $fill)}]
    set l [gomatt::inductor::series_l [octagon_path 10.0 2.1 90.0] $stack]
    list [expr {[relative $l $wheeler] < 0.10}] [format %.3f [expr {$wheeler * 1e9}]]
} -result {1 0.746}

# resistance

test inductor-dc-r-wire {R_dc of a straight wire is the sheet resistance times its squares} -body {
    format %.6f [gomatt::inductor::dc_r [wire TopMetal2 10.0 {0 0 100 0}] $stack]
} -result 0.110000

# 5 squares of TopMetal2, 4 vias of 1.1 ohm in parallel, 4 squares of TopMetal1
test inductor-dc-r-via {R_dc across a via group onto TopMetal1} -body {
    set path [wire TopMetal2 10.0 {0 0 50 0}]
    lappend path {layer TopVia2 x 50 y 0 count 4}
    lappend path {*}[wire TopMetal1 10.0 {50 0 50 40}]
    format %.6f [gomatt::inductor::dc_r $path $stack]
} -result [format %.6f [expr {0.011 * 5 + 1.1 / 4 + 0.018 * 4}]]

# complex pairs for the Bessel series
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set m [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $m}] [expr {($ai * $br - $ar * $bi) / $m}]
}
proc bessel {n z} {
    set half [list [expr {[lindex $z 0] / 2.0}] [expr {[lindex $z 1] / 2.0}]]
    set square [cmul $half $half]
    set term {1.0 0.0}
    for {set k 1} {$k <= $n} {incr k} { set term [cmul $term [list [expr {[lindex $half 0] / $k}] [expr {[lindex $half 1] / $k}]]] }
    set sum $term
    for {set k 1} {$k < 60} {incr k} {
        set term [cmul $term $square]
        set term [list [expr {-[lindex $term 0] / ($k * ($k + $n))}] [expr {-[lindex $term 1] / ($k * ($k + $n))}]]
        set sum [list [expr {[lindex $sum 0] + [lindex $term 0]}] [expr {[lindex $sum 1] + [lindex $term 1]}]]
    }
    return $sum
}

# R/R_dc of a round wire is Re((ka/2) J0(ka)/J1(ka)) with ka = (1 - j) a/delta
test inductor-skin-round-wire {the section solution on a round wire within 1% of the Bessel solution, a = 2 skin depths} -body {
    set radius 10.0
    set delta 5.0
    set resistivity 3.3e-8
    set frequency [expr {$resistivity / ($pi * $mu0 * ($delta * 1e-6)**2)}]
    set ka [list [expr {$radius / $delta}] [expr {-$radius / $delta}]]
    lassign [cmul [list [expr {[lindex $ka 0] / 2}] [expr {[lindex $ka 1] / 2}]] [cdiv [bessel 0 $ka] [bessel 1 $ka]]] exact
    set count 10
    set step [expr {$radius / $count}]
    set cells {}
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j < $count} {incr j} {
            if {hypot(($i + 0.5) * $step, ($j + 0.5) * $step) <= $radius} {
                lappend cells [list [expr {$i * $step}] [expr {($i + 1) * $step}] [expr {$j * $step}] [expr {($j + 1) * $step}]]
            }
        }
    }
    set area [expr {4 * [llength $cells] * $step * $step * 1e-12}]
    lassign [gomatt::inductor::section_impedance $cells $resistivity [expr {2 * $pi * $frequency}]] real
    list [expr {[relative [expr {$real * $area / $resistivity}] $exact] < 0.01}] [format %.3f $exact]
} -result {1 1.265}

test inductor-skin-low-frequency {the section solution of a TopMetal2 bar at 1 MHz is its DC resistance} -body {
    expr {abs([gomatt::inductor::skin_ratio 10.0 3.0 0.011 1e6] - 1.0) < 1e-6}
} -result 1

test inductor-skin-ladder {the skin ladder's R within 2% of R(f) at the three band points} -body {
    dict with octagon_model {}
    lmap frequency $band {
        expr {[relative [gomatt::inductor::ladder_r $series_r_dc $skin_r $skin_l $frequency] [dict get $r_target $frequency]] < 0.02}
    }
} -result {1 1 1}

test inductor-skin-rises {R(f) rises across the band and stays above R_dc} -body {
    set r [lmap frequency $band {dict get $octagon_model r_target $frequency}]
    expr {[dict get $octagon_model series_r_dc] < [lindex $r 0] && [lindex $r 0] < [lindex $r 1] && [lindex $r 1] < [lindex $r 2]}
} -result 1

# crowding between turns

set tm2_resistivity [expr {0.011 * 3e-6}]

# Two bars that touch, each carrying half, are one bar of twice the width
test inductor-crowding-touching {two 10 um bars abutting, same current, within 1% of one 20 um bar} -body {
    set pair [gomatt::inductor::group_ratios {{-5.0 10.0 1} {5.0 10.0 1}} 3.0 $tm2_resistivity {2.5e9}]
    set wide [gomatt::inductor::skin_ratio 20.0 3.0 0.011 2.5e9]
    lassign [dict get $pair 2.5e9] left right
    list [expr {[relative $left $wide] < 0.01}] [expr {abs($left - $right) < 1e-9}]
} -result {1 1}

test inductor-crowding-far {two bars 1 mm apart within 0.2% of a lone bar} -body {
    set pair [gomatt::inductor::group_ratios {{-500.0 10.0 1} {500.0 10.0 1}} 3.0 $tm2_resistivity {2.5e9}]
    expr {[relative [lindex [dict get $pair 2.5e9] 0] [gomatt::inductor::skin_ratio 10.0 3.0 0.011 2.5e9]] < 0.002}
} -result 1

# A 2-D solution of the same two sections on a finer grid (24 by 8 cells a
# bar, every cell to every cell) gave 1.2721 for the pair and 1.1634 alone
test inductor-crowding-pair {two 10 um turns 2.1 um apart at 2.5 GHz: more than a lone bar, as a finer solution gives} -body {
    set pair [lindex [dict get [gomatt::inductor::group_ratios {{-6.05 10.0 1} {6.05 10.0 1}} 3.0 $tm2_resistivity {2.5e9}] 2.5e9] 0]
    set lone [gomatt::inductor::skin_ratio 10.0 3.0 0.011 2.5e9]
    list [expr {[relative $pair 1.2721] < 0.005}] [expr {[relative $lone 1.1634] < 0.005}]
} -result {1 1}

# The half solved with its mirror image against both halves solved, the
# second group made unsymmetric by a width 0.1 nm wider
test inductor-crowding-mirror {the mirrored half's solution agrees with the whole one, in either current sense} -setup {
    set saved $gomatt::inductor::skin_cells
    set gomatt::inductor::skin_cells {6 3}
} -body {
    set results {}
    foreach sense {1 -1} {
        set half [gomatt::inductor::group_ratios [list {-6.05 10.0 1} [list 6.05 10.0 $sense]] 3.0 $tm2_resistivity {2.5e9}]
        set whole [gomatt::inductor::group_ratios [list {-6.05 10.0 1} [list 6.05 10.0001 $sense]] 3.0 $tm2_resistivity {2.5e9}]
        lappend results [expr {[relative [lindex [dict get $half 2.5e9] 1] [lindex [dict get $whole 2.5e9] 1]] < 1e-3}]
    }
    return $results
} -cleanup {
    set gomatt::inductor::skin_cells $saved
} -result {1 1}

test inductor-side-group {an inner side finds the outer turn beside it along its whole length, not the far side} -body {
    set metal [gomatt::inductor::metal_segments [gomatt::inductor::segments $octagon $stack]]
    # the inner turn's right side, x = 50
    set i [lsearch -exact [lmap a $metal {expr {abs([dict get $a x1] - 50.0) < 1e-6 && abs([dict get $a x2] - 50.0) < 1e-6}}] 1]
    lassign [gomatt::inductor::side_group $metal $i] bars position covered
    list [llength $bars] $position [expr {abs($covered - [dict get [lindex $metal $i] length]) < 1e-6}] \
        [lmap bar $bars {format %.2f [lindex $bar 0]}]
} -result {2 0 1 {-6.05 6.05}}

# capacitance

# 10 x 10 um crossing, 2.8 um apart: eps (100/2.8 + 0.7 ((2/2.8)^0.222 + (3/2.8)^0.222) 40)
test inductor-crossing-plate {an underpass crossing against the hand figure} -body {
    set upper [segment 0 0 0 100]
    set lower [segment -50 50 50 50 TopMetal1]
    lassign [gomatt::inductor::polygon_figures [gomatt::inductor::clip [gomatt::inductor::rectangle $lower] [gomatt::inductor::rectangle $upper]]] area perimeter
    list [format %.1f $area] [format %.1f $perimeter] \
        [format %.3f [expr {[gomatt::inductor::crossing_plate $lower $upper $area $perimeter $stack] * 1e15}]]
} -result {100.0 40.0 3.272}

# Sakurai-Tamaru with both edges exposed, h 11.23 um, t 3 um, w 10 um, 100 um long:
# eps 100 (1.15 * 10/11.23 + 2.8 (3/11.23)^0.222) = eps 100 (1.02404 + 2.08873)
test inductor-oxide-wire {oxide capacitance of a lone TopMetal2 wire against the hand figure} -body {
    set wire [list [segment 0 0 100 0]]
    list [format %.2f [expr {[gomatt::inductor::oxide_c $wire {0.0} $stack] * 1e15}]] \
        [format %.2f [expr {$oxide_epsilon * 100 * (1.02404 + 2.08873) * 1e15}]]
} -result {11.30 11.30}

test inductor-oxide-shielded {a wire beside another at 2.1 um loses its fringe on that side} -body {
    set pair [list [segment 0 0 100 0] [segment 0 12.1 100 12.1]]
    set lone [gomatt::inductor::oxide_c [lrange $pair 0 0] {0.0} $stack]
    set both [gomatt::inductor::oxide_c $pair {0.0 0.0} $stack]
    set edge [expr {$oxide_epsilon * 100 * 1.4 * (3 / 11.23)**0.222}]
    expr {abs($both - 2 * ($lone - $edge)) < 1e-20}
} -result 1

# Sum of h/er of the ITF below TopMetal2: 10.79 um at 4.1, 0.04 at 6.5, 0.4
# at 3.95 and 0.4 at 8.85 (11.63 um in all); around it 3.0 um at 4.1 and 0.4 at 6.6
test inductor-stack-bands {the silicon surface, the air and the mean permittivities by hand} -body {
    set series [expr {10.79 / 4.1 + 0.04 / 6.5 + 0.4 / 3.95 + 0.4 / 8.85}]
    list [format %.2f [dict get $stack surface]] [format %.2f [dict get $stack air]] \
        [expr {[relative [dict get $stack TopMetal2 below_er] [expr {11.63 / $series}]] < 1e-9}] \
        [expr {[relative [dict get $stack TopMetal2 around_er] [expr {(3.0 * 4.1 + 0.4 * 6.6) / 3.4}]] < 1e-9}]
} -result {-0.40 14.63 1 1}

# A bar across the whole box: the field is vertical, two layers in series
test inductor-section-plates {a bar spanning the section over two layers against the series plates} -body {
    set c [gomatt::inductor::section_capacitance {{0.0 50.0 10.0 12.0}} {{0.0 4.0 8.0} {4.0 20.0 4.0}} 0.0 50.0 30.0 0.5]
    expr {[relative $c [expr {8.8541878128e-12 * 50e-6 / (4e-6 / 8.0 + 6e-6 / 4.0)}]] < 1e-9}
} -result 1

# 3.70e-17 F/um * (1.15 * 10/11.63 + 2.8 * (3/11.63)^0.222), within their 6%
test inductor-section-wire {a lone bar in uniform oxide within 6% of Sakurai-Tamaru} -body {
    set epsilon [expr {8.8541878128e-12 * 4.1}]
    set c [expr {2 * [gomatt::inductor::section_capacitance {{0.0 5.0 11.63 14.63}} {{0.0 500.0 4.1}} 0.0 121.3 139.6 0.5]}]
    expr {[relative $c [expr {$epsilon * (1.15 * 10 / 11.63 + 2.8 * (3 / 11.63)**0.222)}]] < 0.06}
} -result 1

# A finite-difference solution on a uniform 0.25 um grid over a 320 by
# 160 um box gave 0.822 for two turns and 0.801 for a lone bar, against
# uniform oxide of the permittivity below the metal. The model's reference
# is the oxide er of the formulas, so its ratio is scaled by the two er.
test inductor-layered-ratio {the layered stack against uniform oxide, two turns and a lone bar} -body {
    set scale [expr {[dict get $stack oxide_er] / [dict get $stack TopMetal2 below_er]}]
    set pair [expr {$scale * [gomatt::inductor::layered_ratio {{-6.05 10.0} {6.05 10.0}} TopMetal2 $stack]}]
    set lone [expr {$scale * [gomatt::inductor::layered_ratio {{0.0 10.0}} TopMetal2 $stack]}]
    list [expr {[relative $pair 0.822] < 0.02}] [expr {[relative $lone 0.801] < 0.02}]
} -result {1 1}

test inductor-layered-uniform {a stack of uniform oxide up to the box's top gives a ratio of 1} -body {
    set uniform $stack
    dict set uniform TopMetal2 below_er [dict get $stack oxide_er]
    dict set uniform TopMetal2 around_er [dict get $stack oxide_er]
    dict set uniform air 1000.0
    expr {abs([gomatt::inductor::layered_ratio {{0.0 10.0}} TopMetal2 $uniform] - 1.0) < 1e-9}
} -result 1

# With every segment an equal share of the drop (an identity matrix), the
# facing pairs below differ in potential linearly along their overlap, and
# C = eps (3/2.1 + K'/K) * overlap * (a^2 + ab + b^2)/3 for end differences a, b
proc sidewall_case {points} {
    set segments [gomatt::inductor::metal_segments [gomatt::inductor::segments [wire TopMetal2 10.0 $points] $::stack]]
    set count [llength $segments]
    set identity {}
    for {set i 0} {$i < $count} {incr i} {
        set row [lrepeat $count 0.0]
        lset row $i 1.0
        lappend identity $row
    }
    dict get [gomatt::inductor::coupling_c $segments $segments $identity $::stack] sidewall_c
}

test inductor-sidewall-pairs {facing turns counted once, whichever way each runs} -body {
    set k [expr {2.1 / 22.1}]
    set kp [expr {sqrt(1 - $k * $k)}]
    set per_um [expr {$oxide_epsilon * (3 / 2.1 + log(2 * (1 + sqrt($kp)) / (1 - sqrt($kp))) / $pi)}]
    set hairpin [expr {$per_um * 100 * (1 + 1 / 3.0 + 1 / 9.0) / 3}]
    set a [expr {0.8 + 0.2 * 12.1 / 92.1}]
    set b 0.84
    set same [expr {$per_um * 80 * ($a * $a + $a * $b + $b * $b) / 3}]
    list [expr {[relative [sidewall_case {0 0 100 0 100 12.1 0 12.1}] $hairpin] < 1e-6}] \
        [expr {[relative [sidewall_case {0 12.1 100 12.1 100 0 0 0}] $hairpin] < 1e-6}] \
        [expr {[relative [sidewall_case {0 0 100 0 100 50 -12.1 50 -12.1 12.1 80 12.1}] $same] < 1e-6}]
} -result {1 1 1}

test inductor-covered-both-orders {overlapping intervals covered once, in either order} -body {
    list [gomatt::inductor::covered_length {{0.0 5.0} {3.0 8.0} {10.0 12.0}}] \
        [gomatt::inductor::covered_length {{10.0 12.0} {3.0 8.0} {0.0 5.0}}]
} -result {10.0 10.0}

# substrate

# A point 2nt deep for every n, less 1/(2nt), summed by brute force to
# 200000 images (the images left out add less than 2e-7)
test inductor-slab-images {the slab's image sum with its integrated rest against 200000 images} -body {
    set results {}
    foreach {r height thickness} {0.0 11.63 150.0 80.0 0.0 150.0 300.0 23.0 20.0} {
        set sum 0.0
        for {set n 1} {$n <= 200000} {incr n} {
            set depth [expr {2.0 * $n * $thickness}]
            set sum [expr {$sum + 1.0 / sqrt($r * $r + ($depth + $height)**2) - 1.0 / $depth}]
        }
        lappend results [expr {abs([gomatt::inductor::slab_images $r $height $thickness] - 2.0 * $sum) < 3e-7}]
    }
    return $results
} -result {1 1 1}

# sources on a ring of radius a raised by height, a ring contact of radius b
proc concentric {a b thickness count height} {
    set sources {}
    for {set k 0} {$k < $count} {incr k} {
        set angle [expr {2 * $::pi * $k / $count}]
        lappend sources [list [expr {$a * cos($angle)}] [expr {$a * sin($angle)}] 1.0 $height]
    }
    set contact {}
    set pieces [expr {int(round($b * 0.8))}]
    for {set k 0} {$k < $pieces} {incr k} {
        set p [expr {2 * $::pi * $k / $pieces}]
        set q [expr {2 * $::pi * ($k + 1) / $pieces}]
        lappend contact [list [expr {$b * cos($p)}] [expr {$b * sin($p)}] [expr {$b * cos($q)}] [expr {$b * sin($q)}] 0.5]
    }
    gomatt::inductor::slab_resistance $sources $contact $thickness 50.0
}

# A thin slab conducts sideways between concentric rings, R = rho ln(b/a) /
# (2 pi t). Moving the contact from 40 to 80 um leaves what happens near
# the sources alone and adds rho ln 2 / (2 pi t).
test inductor-slab-concentric {a contact at 80 instead of 40 um on a 1 um slab adds rho ln 2 / (2 pi t), within 3%} -body {
    set hand [expr {0.5 * log(2.0) / (2 * $pi * 1e-6)}]
    set added [expr {[concentric 20.0 80.0 1.0 250 0.25] - [concentric 20.0 40.0 1.0 250 0.25]}]
    list [expr {[relative $added $hand] < 0.03}] [format %.0f $hand]
} -result {1 55159}

# One source at height h over the centre of a ring contact (radius b, GMD
# rho0 = 0.2231 w) on a deep slab: rho / (2 pi) (1 / (2 h) - 2 / sqrt(b^2 +
# h^2) + ln(8 b / rho0) / (pi b)), the last the thin ring's own potential
test inductor-slab-ring-contact {a raised source inside a ring contact within 3% of the hand figure} -body {
    set b 100.0
    set contact {}
    for {set k 0} {$k < 64} {incr k} {
        set p [expr {2 * $pi * $k / 64}]
        set q [expr {2 * $pi * ($k + 1) / 64}]
        lappend contact [list [expr {$b * cos($p)}] [expr {$b * sin($p)}] [expr {$b * cos($q)}] [expr {$b * sin($q)}] 3.0]
    }
    set r [gomatt::inductor::slab_resistance {{0.0 0.0 1.0 11.63}} $contact 1e6 50.0]
    set hand [expr {0.5 / (2 * $pi) * 1e6 * (1 / 23.26 - 2 / hypot($b, 11.63) + log(8 * $b / (exp(-1.5) * 3.0)) / ($pi * $b))}]
    list [expr {[relative $r $hand] < 0.03}] [format %.0f $hand]
} -result {1 3635}

test inductor-slab-thickness {a thinner slab conducts less, and 150 um is as deep as a half-space here} -body {
    set thin [concentric 20.0 40.0 10.0 60 5.0]
    set thick [concentric 20.0 40.0 150.0 60 5.0]
    set deep [concentric 20.0 40.0 5000.0 60 5.0]
    list [expr {$thin > 1.1 * $thick}] [expr {[relative $thick $deep] < 0.001}]
} -result {1 1}

test inductor-substrate-ring-distance {a tie ring further out gives more R_sub, a nearer one less} -body {
    set metal [gomatt::inductor::metal_segments [gomatt::inductor::segments $octagon $stack]]
    set weights [lrepeat [llength $metal] 1.0]
    set results {}
    foreach {near far} {99.1 140.0 140.0 99.1} {
        set a [dict get [gomatt::inductor::substrate $metal $weights $stack 50.0 150.0 [list $near [expr {$near + 0.6}]]] r_sub]
        set b [dict get [gomatt::inductor::substrate $metal $weights $stack 50.0 150.0 [list $far [expr {$far + 0.6}]]] r_sub]
        lappend results [expr {($near < $far) == ($a < $b)}]
    }
    return $results
} -result {1 1}

test inductor-substrate-relaxation {R_sub C_sub is rho eps0 times silicon's er and the oxide's below TopMetal2} -body {
    set er [expr {11.9 + [dict get $stack TopMetal2 below_er]}]
    list [expr {[relative [expr {[dict get $octagon_model r_sub] * [dict get $octagon_model c_sub]}] [expr {0.5 * 8.8541878128e-12 * $er}]] < 1e-9}] \
        [format %.2f [dict get $octagon_model substrate_um]]
} -result {1 150.00}

foreach {name ring thickness message} {
    ring_text {99 abc} 150.0 {inductor: tie ring '99 abc' is not an inner and a greater outer half-side in um}
    ring_order {99.7 99.1} 150.0 {inductor: tie ring '99.7 99.1' is not an inner and a greater outer half-side in um}
    ring_short {99.1} 150.0 {inductor: tie ring '99.1' is not an inner and a greater outer half-side in um}
    ring_inside {60.0 60.6} 150.0 {inductor: the metal reaches * um from the centre, beyond the tie ring at 60.3 um}
    thickness_zero {99.1 99.7} 0 {inductor: substrate thickness '0' um is not a positive number}
    thickness_text {99.1 99.7} thick {inductor: substrate thickness 'thick' um is not a positive number}
} {
    test inductor-substrate-bad-$name "the substrate refuses $name" -body {
        set metal [gomatt::inductor::metal_segments [gomatt::inductor::segments $octagon $stack]]
        input_fault { gomatt::inductor::substrate $metal [lrepeat [llength $metal] 1.0] $stack 50.0 $thickness $ring }
    } -match glob -result $message
}

test inductor-coupling-leads {the leads side by side couple la to lb; a longer lead couples more} -body {
    set short [gomatt::inductor::model [octagon_path 10.0 2.1 90.0 10.0] $stack 50.0 $band $octagon_ring]
    list [expr {[dict get $octagon_model coupling_c] > [dict get $short coupling_c]}] \
        [expr {[dict get $octagon_model crossing_c] > 0}]
} -result {1 1}

# model file

test inductor-lib-first-line {the model file says it is generated, by what, and not to be edited} -body {
    set file [open [octagon_lib lib_header]]
    set line [gets $file]
    close $file
    set line
} -result {* inductor2 model, generated by tool/gomatt inductor-model from tests/tool/inductor_model.test; do not edit}

test inductor-lib-round-trip {stored values read back, and the ends take half of every shunt} -body {
    set values [gomatt::inductor::read_lib [octagon_lib lib_round_trip] $octagon_spiral]
    set misses {}
    foreach name $gomatt::inductor::stored {
        if {[relative [dict get $values $name] [dict get $octagon_model $name]] > 1e-6} { lappend misses $name }
    }
    set elements [gomatt::inductor::elements $values]
    dict with elements {}
    list $misses [expr {abs($end_c_ox * 2 - $c_ox) < 1e-20}] [expr {abs($end_r_sub / 2 - $r_sub) < 1e-9}] \
        [expr {abs($la_c_ox + $mid_c_ox + $lb_c_ox - $c_ox) < 1e-20}] [expr {abs($end_c_sub * 2 - $c_sub) < 1e-20}]
} -result {{} 1 1 1 1}

test inductor-lib-values-in-um {sizes as the netlist script passes them (10.000) find the entry} -body {
    set values [gomatt::inductor::read_lib [octagon_lib lib_um] {w 10.000 s 2.100 d 90.000 nr_r 2}]
    dict size $values
} -result [llength $gomatt::inductor::stored]

proc lib_case {name edit} {
    set file [open [octagon_lib $name]]
    set text [read $file]
    close $file
    set path [file join [makeDirectory $name] broken.lib]
    gomatt::write_file $path [apply [list text $edit] $text]
    return $path
}

test inductor-lib-missing {a model file that is not there fails} -body {
    input_fault { gomatt::inductor::read_lib /nonexistent/inductor2.lib $octagon_spiral }
} -result {inductor: model file /nonexistent/inductor2.lib cannot be read}

test inductor-lib-truncated {a model file cut before .ends fails} -body {
    input_fault { gomatt::inductor::read_lib [lib_case lib_truncated {string range $text 0 [string first ".param g1_c_ox" $text]-1}] $octagon_spiral }
} -match glob -result {inductor: * has no .ends inductor2 (truncated?)}

test inductor-lib-garbled {a garbled value fails and is named} -body {
    input_fault { gomatt::inductor::read_lib [lib_case lib_garbled {regsub {g1_r_sub = \S+} $text {g1_r_sub = 1.8e+0x3}}] $octagon_spiral }
} -match glob -result {inductor: r_sub of g1 on line * is '1.8e+0x3'}

test inductor-lib-lacks-value {an entry without one of its values fails} -body {
    input_fault { gomatt::inductor::read_lib [lib_case lib_lacks {regsub -line {^\.param g1_c_sub = .*$} $text {}}] $octagon_spiral }
} -match glob -result {inductor: geometry g1 in * lacks c_sub}

test inductor-lib-not-generated {a file that does not start as a generated model fails} -body {
    input_fault { gomatt::inductor::read_lib [lib_case lib_header_gone {string range $text [string first \n $text]+1 end}] $octagon_spiral }
} -match glob -result {inductor: * does not begin as a generated inductor2 model}

test inductor-lib-other-geometry {a geometry the file does not list fails} -body {
    input_fault { gomatt::inductor::read_lib [octagon_lib lib_other] {w 10.0 s 2.1 d 95.0 nr_r 2} }
} -match glob -result {inductor: * has no model for w 10.0 s 2.1 d 95.0 nr_r 2}

# ngspice on the model file

# one AC point across la-lb, sub grounded, lb held at DC by 1 Tohm
proc ac_deck {lib instance} {
    return [join [list "* inductor2 across la-lb" ".include $lib" "x1 la lb 0 inductor2 $instance" \
        "i1 lb la dc 0 ac 1" "rdc lb 0 1e12" ".control" "set num_threads=1" "ac lin 1 0.5e9 0.5e9" \
        "let z = v(la) - v(lb)" "let l_z = real(imag(z) / (2 * pi * real(frequency)))" "let r_z = real(z)" \
        "print l_z" "print r_z" "echo gomatt_done" ".endc" ".end"] \n]\n
}

# status and log of one ngspice run in its own folder
proc run_ngspice {name text} {
    set folder [makeDirectory $name]
    gomatt::write_file [file join $folder deck.sp] $text
    set status [catch {exec sh -c "cd '$folder' && exec ngspice -b deck.sp > deck.log 2>&1"}]
    list $status [file join $folder deck.log]
}

foreach oxide {1 0} {
    test inductor-ngspice-oxide-$oxide "Im(Z)/omega across la-lb at 0.5 GHz within 1% of L, oxide=$oxide" -body {
        set lib [octagon_lib ngspice_lib_$oxide]
        lassign [run_ngspice ngspice_oxide_$oxide [ac_deck $lib "w=10u s=2.1u d=90u nr_r=2 oxide=$oxide"]] status log
        set figures [gomatt::bench::read_log $log {l_z r_z}]
        set r [gomatt::inductor::ladder_r [dict get $octagon_model series_r_dc] [dict get $octagon_model skin_r] \
            [dict get $octagon_model skin_l] 0.5e9]
        list $status [expr {[relative [dict get $figures l_z] [dict get $octagon_model series_l]] < 0.01}] \
            [expr {[relative [dict get $figures r_z] $r] < 0.01}]
    } -result {0 1 1}
}

foreach {name instance} {
    d "w=10u s=2.1u d=91u nr_r=2"
    nr_r "w=10u s=2.1u d=90u nr_r=3"
    none ""
    oxide "w=10u s=2.1u d=90u nr_r=2 oxide=0.5"
} {
    test inductor-ngspice-unknown-$name "ngspice refuses an instance the file does not list ($name)" -body {
        lassign [run_ngspice ngspice_unknown_$name [ac_deck [octagon_lib ngspice_unknown_lib_$name] $instance]] status log
        set text [gomatt::read_text $log "ngspice log"]
        list $status [regexp {r_known_geometry[^\n]*inf} $text] [regexp {l_z = } $text]
    } -result {1 1 0}
}

# bad input

foreach {name spiral message} {
    w_text {w abc s 2.1 d 90 nr_r 2} {inductor: w 'abc' is not a positive number}
    w_zero {w 0 s 2.1 d 90 nr_r 2} {inductor: w '0' is not a positive number}
    s_negative {w 10 s -2.1 d 90 nr_r 2} {inductor: s '-2.1' is not a positive number}
    d_empty {w 10 s 2.1 d {} nr_r 2} {inductor: d '' is not a positive number}
    d_infinite {w 10 s 2.1 d Inf nr_r 2} {inductor: d 'Inf' is not a positive number}
    nr_r_half {w 10 s 2.1 d 90 nr_r 2.5} {inductor: nr_r '2.5' is not a whole number of 2 or more}
    nr_r_one {w 10 s 2.1 d 90 nr_r 1} {inductor: nr_r '1' is not a whole number of 2 or more}
    missing {w 10 s 2.1 d 90} {inductor: spiral 'w 10 s 2.1 d 90' does not give exactly w, s, d and nr_r}
} {
    test inductor-bad-$name "spiral $spiral is refused" -body {
        input_fault { gomatt::inductor::check_spiral $spiral }
    } -result $message
}

test inductor-two-turns-pass {nr_r 2, the least, passes} -body {
    gomatt::inductor::check_spiral {w 10 s 2.1 d 90 nr_r 2}
} -result {}

test inductor-kit-missing {a kit not on this machine is refused, naming the file} -body {
    input_fault { gomatt::inductor::stack /nonexistent/nokit }
} -result {inductor: kit ITF /nonexistent/nokit/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf cannot be read}

test inductor-kit-no-pdk-root {no PDK_ROOT is refused} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    input_fault { gomatt::inductor::stack }
} -cleanup {
    set env(PDK_ROOT) $saved
} -result {inductor: PDK_ROOT is not set}

# a copy of the kit's two stack files under a scratch root, each edited by a command on its text
proc kit_case {name itf_edit {heights_edit {set text}}} {
    set files [gomatt::inductor::kit_files]
    set root [makeDirectory $name]
    set copies [gomatt::inductor::kit_files $root]
    foreach key {itf heights} edit [list $itf_edit $heights_edit] {
        set text [gomatt::read_text [dict get $files $key] kit]
        gomatt::write_file [dict get $copies $key] [apply [list text $edit] $text]
    }
    return $root
}

test inductor-kit-copy {an unedited copy of the kit's files reads as the kit} -body {
    expr {[dict remove [gomatt::inductor::stack [kit_case kit_copy {set text}]] files] eq [dict remove $stack files]}
} -result 1

test inductor-itf-unparsed {an ITF line that does not parse fails, naming it} -body {
    input_fault { gomatt::inductor::stack [kit_case itf_unparsed {string map {"CONDUCTOR TopMetal1 " "CONDUCTOR TopMetal1 THICKNESS=2.0 "} $text}] }
} -match glob -result {inductor: unparsed line * of */sg13g2_typ.itf: CONDUCTOR TopMetal1 THICKNESS=2.0 *}

test inductor-itf-field {a garbled field fails} -body {
    input_fault { gomatt::inductor::stack [kit_case itf_field {string map {"RPSQ=0.011" "RPSQ:0.011"} $text}] }
} -match glob -result {inductor: unparsed field 'RPSQ:0.011' on line * of *}

test inductor-itf-truncated {an ITF cut before TopMetal1 fails} -body {
    input_fault { gomatt::inductor::stack [kit_case itf_truncated {string range $text 0 [string first "CONDUCTOR TopMetal1" $text]-1}] }
} -match glob -result {inductor: * gives no conductor TopMetal1}

test inductor-itf-bad-value {a sheet resistance that is not a number fails} -body {
    input_fault { gomatt::inductor::stack [kit_case itf_value {string map {"RPSQ=0.018" "RPSQ=abc"} $text}] }
} -match glob -result {inductor: RPSQ 'abc' of TopMetal1 in * is not a positive number}

test inductor-itf-twice {a layer given twice with other values fails} -body {
    set edit {
        set at [string last "THICKNESS=1.5" $text]
        string replace $text $at [expr {$at + 12}] THICKNESS=1.6
    }
    input_fault { gomatt::inductor::stack [kit_case itf_twice $edit] }
} -match glob -result {inductor: line * of * gives oxTopMetal2 again with other values}

test inductor-stack-no-air {an ITF without air above fails} -body {
    input_fault { gomatt::inductor::stack [kit_case itf_no_air {regsub -line {^DIELECTRIC air .*$} $text {}}] }
} -match glob -result {inductor: * gives no air (ER 1.0) above the stack}

test inductor-heights-unparsed {a garbled z line of the BEOL stack fails} -body {
    input_fault { gomatt::inductor::stack [kit_case heights_unparsed {set text} {string map {"zstart: 11.230" "zstart: 11.2x0"} $text}] }
} -match glob -result {inductor: unparsed line * of *sg13g2_beol.lyd25: z(TopMetal2*}

test inductor-heights-disagree {the two files giving TopMetal2 other thicknesses fails} -body {
    input_fault { gomatt::inductor::stack [kit_case heights_disagree {set text} {string map {"zstart: 11.230, height: 3.000" "zstart: 11.230, height: 3.100"} $text}] }
} -result {inductor: TopMetal2 is 3.100 um thick in */sg13g2_beol.lyd25 but 3.0 um in */sg13g2_typ.itf} -match glob

# path

test inductor-path-gap-inside {a 0.5 nm step between segments is taken as a join} -body {
    llength [gomatt::inductor::segments [list {*}[wire TopMetal2 10.0 {0 0 50 0}] {*}[wire TopMetal2 10.0 {50.0005 0 50 40}]] $stack]
} -result 2

test inductor-path-gap-outside {a 2 nm gap between segments fails} -body {
    input_fault { gomatt::inductor::segments [list {*}[wire TopMetal2 10.0 {0 0 50 0}] {*}[wire TopMetal2 10.0 {50.002 0 50 40}]] $stack }
} -match glob -result {inductor: path item 2 starts 0.002* um from the end of the segment before it}

test inductor-path-layer-change {a layer change without a via group fails} -body {
    input_fault { gomatt::inductor::segments [list {*}[wire TopMetal2 10.0 {0 0 50 0}] {*}[wire TopMetal1 10.0 {50 0 50 40}]] $stack }
} -result {inductor: path item 2 changes layer without a via group}

test inductor-path-layer {a segment on another layer fails} -body {
    input_fault { gomatt::inductor::segments [wire Metal5 10.0 {0 0 50 0}] $stack }
} -result {inductor: path item 1 is on 'Metal5', not on TopMetal2 or TopMetal1 or TopVia2}

test inductor-path-empty {an empty path fails} -body {
    input_fault { gomatt::inductor::segments {} $stack }
} -result {inductor: the path is empty or not a list}

test inductor-path-crossing {two segments crossing on one layer fail} -body {
    input_fault { gomatt::inductor::mutual [segment 0 0 100 100] [segment 0 100 100 0] }
} -result {inductor: two segments on one layer cross each other}

# command line

proc gomatt_cli {args} {
    set status [catch {exec tclsh $::root/tool/gomatt {*}$args 2>@1} output]
    list $status [string trimright [string map {"child process exited abnormally" ""} $output]]
}

test inductor-cli-values {inductor-values prints every element, end networks included} -body {
    lassign [gomatt_cli inductor-values 10.000 2.100 90.000 2 [octagon_lib cli_values]] status output
    set names [lmap line [split $output \n] {lindex $line 0}]
    list $status [expr {"end_c_ox" in $names && "end_r_sub" in $names && "end_c_sub" in $names}] \
        [llength [lsearch -all -regexp [split $output \n] {^\w+ [-+0-9.e]+$}]] [llength $names]
} -result {0 1 25 25}

test inductor-cli-values-bad {inductor-values with a non-numeric size fails and prints no value} -body {
    gomatt_cli inductor-values 10 x 90 2 [octagon_lib cli_values_bad]
} -result {1 {gomatt: inductor: s 'x' is not a positive number}}

test inductor-cli-values-turns {inductor-values with a fractional nr_r fails} -body {
    gomatt_cli inductor-values 10 2.1 90 2.5 [octagon_lib cli_values_turns]
} -result {1 {gomatt: inductor: nr_r '2.5' is not a whole number of 2 or more}}

test inductor-cli-model {inductor-model writes a spiral of the design's grid, and ngspice takes it at the kit's LVS sizes} -body {
    set folder [makeDirectory cli_model]
    lassign [gomatt_cli inductor-model $root/design/step_attenuator.tcl $folder/inductor2.lib] status output
    set lib [file join $folder inductor2.lib]
    set design [gomatt::design::read $root/design/step_attenuator.tcl]
    set spiral {w 10.0 s 2.1 d 90.0 nr_r 2}
    set values [gomatt::inductor::read_lib $lib $spiral]
    set instance [format "w=%gu s=%gu d=%gu nr_r=%d" {*}[lmap name {w s d nr_r} {dict get $spiral $name}]]
    set runs {}
    foreach oxide {1 0} {
        lassign [run_ngspice cli_model_run_$oxide [ac_deck $lib "$instance oxide=$oxide"]] run log
        set figures [gomatt::bench::read_log $log {l_z r_z}]
        lappend runs $run [expr {[relative [dict get $figures l_z] [dict get $values series_l]] < 0.01}]
    }
    list $status [regexp {^gomatt: inductor2 w } $output] $runs [file exists $lib.partial]
} -result {0 1 {0 1 0 1} 0}

test inductor-cli-model-no-kit {inductor-model with no kit fails and writes nothing} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) /nonexistent/nokit
} -body {
    set folder [makeDirectory cli_model_no_kit]
    lassign [gomatt_cli inductor-model $root/design/step_attenuator.tcl $folder/inductor2.lib] status output
    list $status [string match "gomatt: *cannot be read*" $output] [glob -nocomplain -directory $folder *]
} -cleanup {
    set env(PDK_ROOT) $saved
} -result {1 1 {}}

test inductor-cli-model-bad-design {inductor-model with a garbled spiral in the design's grid fails and writes nothing} -body {
    set folder [makeDirectory cli_model_bad]
    set text [gomatt::read_text $root/design/step_attenuator.tcl design]
    set design [file join $folder bad_design.tcl]
    gomatt::write_file $design [regsub {set inductor_grid \{} $text "set inductor_grid \{\n    {w 10.0 s 2.1 d 90.0}"]
    lassign [gomatt_cli inductor-model $design $folder/inductor2.lib] status output
    list $status [string match "gomatt: design file *inductor_grid*does not give exactly w, s, d and nr_r*" $output] [file exists $folder/inductor2.lib]
} -result {1 1 0}

# Z of the tool's two-port against ngspice on the model file at 1.5 GHz: port 1
# driven with 1 A, port 2 open, then the other way round, sub grounded
proc z_deck {lib drive} {
    set other [expr {$drive eq "la" ? "lb" : "la"}]
    return [join [list "* inductor2 two-port, driven at $drive" ".include $lib" \
        "x1 la lb 0 inductor2 w=10u s=2.1u d=90u nr_r=2" "i1 0 $drive dc 0 ac 1" "rdc_a la 0 1e12" "rdc_b lb 0 1e12" \
        ".control" "set num_threads=1" "ac lin 1 1.5e9 1.5e9" \
        "let z_self_re = real(v($drive))" "let z_self_im = imag(v($drive))" \
        "let z_other_re = real(v($other))" "let z_other_im = imag(v($other))" \
        "print z_self_re z_self_im z_other_re z_other_im" "echo gomatt_done" ".endc" ".end"] \n]\n
}

test inductor-abcd-ngspice {the cascade's two-port equals ngspice on the model file at 1.5 GHz} -body {
    set lib [octagon_lib abcd_lib]
    set misses {}
    lassign [gomatt::twoport::to_y [gomatt::inductor::abcd $octagon_model 1.5e9]] y11 y12 y21 y22
    set determinant [gomatt::twoport::sub [gomatt::twoport::mul $y11 $y22] [gomatt::twoport::mul $y12 $y21]]
    set tool [dict create la [list [gomatt::twoport::div $y22 $determinant] [gomatt::twoport::neg [gomatt::twoport::div $y21 $determinant]]] \
        lb [list [gomatt::twoport::div $y11 $determinant] [gomatt::twoport::neg [gomatt::twoport::div $y12 $determinant]]]]
    foreach drive {la lb} {
        lassign [run_ngspice abcd_$drive [z_deck $lib $drive]] status log
        if {$status} { lappend misses "$drive: ngspice failed" ; continue }
        set figures [gomatt::bench::read_log $log {z_self_re z_self_im z_other_re z_other_im}]
        lassign [dict get $tool $drive] self other
        foreach {name value} [list z_self_re [lindex $self 0] z_self_im [lindex $self 1] \
                                   z_other_re [lindex $other 0] z_other_im [lindex $other 1]] {
            if {abs([dict get $figures $name] - $value) > 1e-4 * hypot([lindex $self 0], [lindex $self 1])} {
                lappend misses "$drive $name: ngspice [dict get $figures $name], tool $value"
            }
        }
    }
    set misses
} -result {}

test inductor-ceiling {the ladder's capacitance ceiling by hand at 0.7083 nH and 7.5 GHz} -body {
    format %.4f [gomatt::inductor::ceiling_pf {series_l 0.7083e-9} 2.5e9 3]
} -result [format %.4f [expr {2.0 / (0.7083e-9 * pow(2 * acos(-1) * 7.5e9, 2)) * 1e12}]]

cleanupTests
