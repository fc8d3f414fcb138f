source [file join [file dirname [info script]] helpers.tcl]

set design [unit_design [gomatt::design::read [file normalize [file dirname [info script]]/../../design/step_attenuator.tcl]]]
set omega [expr {2 * acos(-1) * 2.5e9}]

# complex helpers for the hand figures
namespace eval hand {
    namespace import ::math::complexnumbers::*
    namespace export *
}
proc hand::c {re {im 0.0}} { complex $re $im }
proc hand::db {x} { expr {20 * log10([mod $x])} }

# S11, S21 and S22 of a pi, end admittances ya and yb (yb = ya when not
# given) and series impedance z, from its Y parameters normalised to 50 ohm
proc hand::pi_s {ya z {yb {}}} {
    if {$yb eq ""} { set yb $ya }
    set y11 [* [+ $ya [/ [c 1] $z]] [c 50]]
    set y22 [* [+ $yb [/ [c 1] $z]] [c 50]]
    set y21 [* [/ [c -1] $z] [c 50]]
    set denominator [- [* [+ [c 1] $y11] [+ [c 1] $y22]] [* $y21 $y21]]
    list [/ [+ [* [- [c 1] $y11] [+ [c 1] $y22]] [* $y21 $y21]] $denominator] \
         [/ [* [c -2] $y21] $denominator] \
         [/ [+ [* [+ [c 1] $y11] [- [c 1] $y22]] [* $y21 $y21]] $denominator]
}

# S11 and S21 of a lone shunt admittance between 50 ohm ports
proc hand::shunt_s {y} {
    set denominator [+ [c 2] [* $y [c 50]]]
    list [/ [* [c -1] [* $y [c 50]]] $denominator] [/ [c 2] $denominator]
}

proc agrees {figures s11 s21} {
    set misses {}
    foreach {name expected} [list loss [expr {-[hand::db $s21]}] return_in [expr {-[hand::db $s11]}]] {
        if {![near [dict get $figures $name] $expected 1e-4]} {
            lappend misses [format "%s %.5f against %.5f" $name [dict get $figures $name] $expected]
        }
    }
    set phase [expr {[::math::complexnumbers::arg $s21] * 180 / acos(-1)}]
    if {![near [dict get $figures phase] $phase 1e-3]} {
        lappend misses [format "phase %.4f against %.4f" [dict get $figures phase] $phase]
    }
    return $misses
}

# the values as ideal_stage builds them, in 1 mohm units
set pi [gomatt::pad::values pi 6 50]
set r_shunt [expr {round([dict get $pi r_shunt] * 1000) / 1000.0}]
set r_series [expr {round([dict get $pi r_series] * 1000) / 1000.0}]

# one capacitance at a time, 0.5 pF, 6 dB pi of exact values, 2.5 GHz

test stage-hand-bypass-c_on {on series switch: half its c_on at each end, both ends joined} -body {
    set figures [gomatt::stage::figures [ideal_stage pi 6] bypass [ideal_fit c_on 500] 2g5 $design]
    lassign [hand::shunt_s [hand::c 0 [expr {$omega * 0.5e-12}]]] s11 s21
    agrees $figures $s11 $s21
} -result {}

foreach name {c_off_dg c_off_ds} {
    test stage-hand-bypass-$name "off shunt switch: $name in series with each R_P" -body {
        set figures [gomatt::stage::figures [ideal_stage pi 6] bypass [ideal_fit $name 500] 2g5 $design]
        set arm [hand::/ [hand::c 1] [hand::+ [hand::c $r_shunt] [hand::/ [hand::c 1] [hand::c 0 [expr {$omega * 0.5e-12}]]]]]
        lassign [hand::shunt_s [hand::* [hand::c 2] $arm]] s11 s21
        agrees $figures $s11 $s21
    } -result {}
}

test stage-hand-attenuate-c_off_dg {off series switch: c_off_dg and c_off_sg at the drain and source ends} -body {
    set figures [gomatt::stage::figures [ideal_stage pi 6] attenuate [ideal_fit c_off_dg 500 c_off_sg 500] 2g5 $design]
    set ya [hand::c [expr {1.0 / $r_shunt}] [expr {$omega * 0.5e-12}]]
    lassign [hand::pi_s $ya [hand::c $r_series]] s11 s21
    agrees $figures $s11 $s21
} -result {}

test stage-hand-attenuate-c_off_sg {off series switch: c_off_sg at the source end, rf_out, only} -body {
    set figures [gomatt::stage::figures [ideal_stage pi 6] attenuate [ideal_fit c_off_sg 500] 2g5 $design]
    set ya [hand::c [expr {1.0 / $r_shunt}]]
    set yb [hand::c [expr {1.0 / $r_shunt}] [expr {$omega * 0.5e-12}]]
    lassign [hand::pi_s $ya [hand::c $r_series] $yb] s11 s21 s22
    list [agrees $figures $s11 $s21] [near [dict get $figures return_out] [expr {-[hand::db $s22]}] 1e-4] \
         [expr {[dict get $figures return_in] > [dict get $figures return_out] + 1}]
} -result {{} 1 1}

test stage-hand-attenuate-c_off_ds {off series switch: c_off_ds across R_S} -body {
    set figures [gomatt::stage::figures [ideal_stage pi 6] attenuate [ideal_fit c_off_ds 500] 2g5 $design]
    set y_series [hand::c [expr {1.0 / $r_series}] [expr {$omega * 0.5e-12}]]
    lassign [hand::pi_s [hand::c [expr {1.0 / $r_shunt}]] [hand::/ [hand::c 1] $y_series]] s11 s21
    agrees $figures $s11 $s21
} -result {}

# a 50 ohm on switch keeps the inner node of each arm off ground
test stage-hand-attenuate-c_on {on shunt switch: Ron with half its c_on at the arm's inner node} -body {
    set fit [ideal_fit c_on 500 ron 50.0]
    set stage [ideal_stage pi 6]
    set figures [gomatt::stage::figures $stage attenuate $fit 2g5 $design]
    set inner [hand::c [expr {1.0 / 50}] [expr {$omega * 0.25e-12}]]
    set arm [hand::/ $inner [hand::+ [hand::c 1] [hand::* [hand::c $r_shunt] $inner]]]
    # the off series switch (c_off 0) leaves R_S alone
    lassign [hand::pi_s $arm [hand::c $r_series]] s11 s21
    agrees $figures $s11 $s21
} -result {}

test stage-hand-rppd-body {rppd body: half of each resistor's capacitance at each of its ends} -body {
    # R_S as 1000 units in parallel and R_P as k of the same units, 0.5 fF a unit
    set unit [expr {$r_series * 1000}]
    set k [expr {round($unit / $r_shunt)}]
    set r_p [expr {$unit / $k}]
    set stage [ideal_stage pi 6]
    dict set stage resistors r_series {{1 1000}}
    dict set stage resistors r_shunt [list [list 1 $k]]
    set fit [ideal_fit]
    dict set fit rppd_unit_ohm $unit
    dict set fit rppd_unit_c_sub_ff {0g5 0.5 1g5 0.5 2g5 0.5}
    set figures [gomatt::stage::figures $stage attenuate $fit 2g5 $design]
    set half_p [hand::c 0 [expr {$omega * $k * 0.25e-15}]]
    set inner [hand::+ [hand::c 1e6] $half_p]
    set arm [hand::+ [hand::/ $inner [hand::+ [hand::c 1] [hand::* [hand::c $r_p] $inner]]] $half_p]
    set ya [hand::+ $arm [hand::c 0 [expr {$omega * 0.25e-12}]]]
    lassign [hand::pi_s $ya [hand::c $r_series]] s11 s21
    agrees $figures $s11 $s21
} -result {}

# one R_P arm left out: the ideal 6 dB pi with that arm removed

test stage-hand-open-arm-attenuate {arm at a or at b left out: R_P at the other end only} -body {
    lmap open {a b} {
        set stage [dict replace [ideal_stage pi 6] open_arms $open]
        set figures [gomatt::stage::figures $stage attenuate [ideal_fit] 2g5 $design]
        set arm [hand::c [expr {1.0 / $r_shunt}]]
        set ya [expr {$open eq "a" ? [hand::c 0] : $arm}]
        set yb [expr {$open eq "b" ? [hand::c 0] : $arm}]
        lassign [hand::pi_s $ya [hand::c $r_series] $yb] s11 s21 s22
        list $open [agrees $figures $s11 $s21] [near [dict get $figures return_out] [expr {-[hand::db $s22]}] 1e-4]
    }
} -result {{a {} 1} {b {} 1}}

# Rp || (Rs + 50) = 55.3 ohm on the side that keeps its arm, Rs + Rp || 50 = 74.9 ohm on the other
test stage-hand-open-arm-sides {the side whose arm is left out loses its match, the other keeps it} -body {
    lmap open {a b} {
        set figures [gomatt::stage::figures [dict replace [ideal_stage pi 6] open_arms $open] attenuate [ideal_fit] 2g5 $design]
        set inside [expr {$r_shunt * ($r_series + 50) / ($r_shunt + $r_series + 50)}]
        set outside [expr {$r_series + $r_shunt * 50 / ($r_shunt + 50)}]
        set kept [expr {-20 * log10(abs(($inside - 50) / ($inside + 50)))}]
        set lost [expr {-20 * log10(abs(($outside - 50) / ($outside + 50)))}]
        set expected [expr {$open eq "a" ? [list $lost $kept] : [list $kept $lost]}]
        list $open [near [dict get $figures return_in] [lindex $expected 0] 1e-4] \
            [near [dict get $figures return_out] [lindex $expected 1] 1e-4]
    }
} -result {{a 1 1} {b 1 1}}

foreach open {a b} {
    test stage-hand-open-arm-bypass-$open "off shunt switch: c_off_dg in series with R_P at one end only, arm at $open left out" -body {
        set stage [dict replace [ideal_stage pi 6] open_arms $open]
        set figures [gomatt::stage::figures $stage bypass [ideal_fit c_off_dg 500] 2g5 $design]
        set arm [hand::/ [hand::c 1] [hand::+ [hand::c $r_shunt] [hand::/ [hand::c 1] [hand::c 0 [expr {$omega * 0.5e-12}]]]]]
        lassign [hand::shunt_s $arm] s11 s21
        agrees $figures $s11 $s21
    } -result {}
}

test stage-open-arm-none {an empty open_arms is the whole pi} -body {
    set whole [gomatt::stage::figures [ideal_stage pi 6] attenuate [ideal_fit c_off_dg 500] 2g5 $design]
    expr {[gomatt::stage::figures [dict replace [ideal_stage pi 6] open_arms {}] attenuate [ideal_fit c_off_dg 500] 2g5 $design] eq $whole}
} -result 1

set garbled "\{a"
test stage-open-arm-bad {open_arms of both arms, one twice, another name, garbled, or on a tee or bridged-T fail} -body {
    set results {}
    foreach {type open} [list pi {a b} pi {b b} pi c pi $garbled tee a bridged_t b] {
        set stage [dict replace [ideal_stage $type 6] open_arms $open]
        lappend results [input_fault { gomatt::stage::figures $stage attenuate [ideal_fit] 2g5 $design }]
    }
    set results
} -result [list {bit 6: open_arms 'a b' is not one arm, a or b} {bit 6: open_arms 'b b' is not one arm, a or b} \
    {bit 6: open_arms 'c' is not one arm, a or b} "bit 6: open_arms '$garbled' is not a list" \
    {bit 6: open_arms 'a' on a tee pad, which has one middle arm} {bit 6: open_arms 'b' on a bridged_t pad, which has one middle arm}]

# one conductance at a time, 2 mS (the gate resistor's loss at the terminals)

test stage-hand-bypass-g_on {on series switch: half its g_on at each end} -body {
    set figures [gomatt::stage::figures [ideal_stage pi 6] bypass [ideal_fit g_on 2000] 2g5 $design]
    lassign [hand::shunt_s [hand::c 2e-3]] s11 s21
    agrees $figures $s11 $s21
} -result {}

foreach name {g_off_dg g_off_ds} {
    test stage-hand-bypass-$name "off shunt switch: $name in series with each R_P" -body {
        set figures [gomatt::stage::figures [ideal_stage pi 6] bypass [ideal_fit $name 2000] 2g5 $design]
        set arm [hand::c [expr {1.0 / ($r_shunt + 500.0)}]]
        lassign [hand::shunt_s [hand::* [hand::c 2] $arm]] s11 s21
        agrees $figures $s11 $s21
    } -result {}
}

test stage-hand-attenuate-g_off_dg {off series switch: g_off_dg and g_off_sg at the drain and source ends} -body {
    set figures [gomatt::stage::figures [ideal_stage pi 6] attenuate [ideal_fit g_off_dg 2000 g_off_sg 2000] 2g5 $design]
    lassign [hand::pi_s [hand::c [expr {1.0 / $r_shunt + 2e-3}]] [hand::c $r_series]] s11 s21
    agrees $figures $s11 $s21
} -result {}

test stage-hand-attenuate-g_off_ds {off series switch: g_off_ds across R_S} -body {
    set figures [gomatt::stage::figures [ideal_stage pi 6] attenuate [ideal_fit g_off_ds 2000] 2g5 $design]
    lassign [hand::pi_s [hand::c [expr {1.0 / $r_shunt}]] [hand::c [expr {1.0 / (1.0 / $r_series + 2e-3)}]]] s11 s21
    agrees $figures $s11 $s21
} -result {}

# a chain of two 100 ohm units of 1 pF body at 2.5 GHz: C/2, R, C, R, C/2, so
# Y11 = jwC/2 + 1/R - (1/R)^2 / (2/R + jwC) and Y21 = -(1/R)^2 / (2/R + jwC)
test stage-resistor-chain-hand {a chain's inner node carries a whole unit's body} -body {
    set fit [dict create rppd_unit_ohm 100.0 rppd_unit_c_sub_ff {2g5 1000.0}]
    lassign [gomatt::stage::resistor_y $fit {{2 1}} 2g5] y11 y12 y21 y22
    set b [expr {$omega * 1e-12}]
    set inner [hand::c 0.02 $b]
    set hand11 [hand::- [hand::c 0.01 [expr {$b / 2}]] [hand::/ [hand::c 1e-4] $inner]]
    set hand21 [hand::/ [hand::c -1e-4] $inner]
    list [near [lindex $y11 0] [lindex $hand11 0] 1e-12] [near [lindex $y11 1] [lindex $hand11 1] 1e-12] \
         [near [lindex $y21 0] [lindex $hand21 0] 1e-12] [near [lindex $y21 1] [lindex $hand21 1] 1e-12]
} -result {1 1 1 1}

test stage-power {seven sections by squaring equal seven in cascade} -body {
    set section [gomatt::twoport::cascade [gomatt::twoport::shunt {0 0.003}] [gomatt::twoport::series 12.0]]
    set direct [gomatt::twoport::cascade {*}[lrepeat 7 $section]]
    set worst 0
    foreach p [gomatt::stage::power $section 7] q $direct {
        set worst [expr {max($worst, [math::complexnumbers::mod [gomatt::twoport::sub $p $q]])}]
    }
    list [expr {$worst < 1e-9}] [gomatt::stage::power $section 0]
} -result {1 {{1 0.0} {0 0.0} {0 0.0} {1 0.0}}}

test stage-resistor-groups-parallel {two groups add their admittances} -body {
    set fit [dict create rppd_unit_ohm 100.0 rppd_unit_c_sub_ff {2g5 0.0}]
    lassign [gomatt::stage::resistor_y $fit {{1 3} {4 2}} 2g5] y11
    # three 100 ohm units and two 400 ohm chains in parallel: 0.03 + 0.005 S
    format %.6f [lindex $y11 0]
} -result 0.035000

# stage wiring

test stage-wiring-ohm {1 ohm of trunk at each port of a bypassed ideal stage} -body {
    set wired [dict replace $design stage_wiring {port_ohm 1.0 port_ff 0.0}]
    set figures [gomatt::stage::figures [ideal_stage pi 6] bypass [ideal_fit] 2g5 $wired]
    near [dict get $figures loss] [expr {20 * log10(1 + 2.0 / 100)}] 1e-4
} -result 1

test stage-wiring-ff {0.5 pF of trunk at each port of a bypassed ideal stage is 1 pF on one node} -body {
    set wired [dict replace $design stage_wiring {port_ohm 0.0 port_ff 500.0}]
    set figures [gomatt::stage::figures [ideal_stage pi 6] bypass [ideal_fit] 2g5 $wired]
    lassign [hand::shunt_s [hand::c 0 [expr {$omega * 1e-12}]]] s11 s21
    agrees $figures $s11 $s21
} -result {}

# pad wiring

# A symmetric pi of arm conductance g and series resistance r between 50 ohm
# ports: A = D = 1 + r g, B = r, C = g (2 + r g), |S21| = 2 / (A + B/50 + 50 C + D)
proc pi_step {g r} {
    expr {20 * log10(((1 + $r * $g) * 2 + $r / 50.0 + 50 * $g * (2 + $r * $g)) / 2)}
}

test stage-pad-wiring-arm {5 ohm of wiring in each arm of an ideal 16 dB pi, step by hand} -body {
    set wired [dict replace $design pad_wiring {series_chain_ohm 0.0 shunt_arm_ohm 5.0}]
    set values [gomatt::pad::values pi 16 50]
    set r_p [expr {round([dict get $values r_shunt] * 1000) / 1000.0}]
    set r_s [expr {round([dict get $values r_series] * 1000) / 1000.0}]
    set step [gomatt::stage::step [ideal_stage pi 16] [ideal_fit] 2g5 $wired]
    list [format %.4f $step] [near $step [pi_step [expr {1.0 / ($r_p + 5.0)}] $r_s] 1e-4] \
        [near [gomatt::stage::step [ideal_stage pi 16] [ideal_fit] 2g5 $design] 16.0 2e-4]
} -result {15.5672 1 1}

test stage-pad-wiring-chains {2 ohm on the series resistor's one chain, 3 ohm in each arm and none on the shunt resistor's chain} -body {
    set wired [dict replace $design pad_wiring {series_chain_ohm 2.0 shunt_arm_ohm 3.0}]
    set figures [gomatt::stage::figures [ideal_stage pi 6] attenuate [ideal_fit] 2g5 $wired]
    lassign [hand::pi_s [hand::c [expr {1.0 / ($r_shunt + 3.0)}]] [hand::c [expr {$r_series + 2.0}]]] s11 s21
    agrees $figures $s11 $s21
} -result {}

test stage-pad-wiring-chain-groups {each chain of each group takes its own wiring} -body {
    set fit [dict create rppd_unit_ohm 100.0 rppd_unit_c_sub_ff {2g5 0.0}]
    lassign [gomatt::stage::resistor_y $fit {{1 3} {4 2}} 2g5 10.0] y11 y12
    # three 110 ohm chains and two 410 ohm chains in parallel
    list [format %.6f [lindex $y11 0]] [format %.6f [lindex $y12 0]]
} -result {0.032151 -0.032151}

test stage-pad-wiring-bridged-t {a bridged-T: r_arm and r_bridge take the series chain figure, the shunt arm its own} -body {
    set wired [dict replace $design pad_wiring {series_chain_ohm 2.0 shunt_arm_ohm 4.0}]
    set stage [ideal_stage bridged_t 8]
    set figures [gomatt::stage::figures $stage attenuate [ideal_fit] 2g5 $wired]
    set values [dict map {name value} [gomatt::pad::values bridged_t 8 50] {expr {round($value * 1000) / 1000.0}}]
    dict set values r_arm [expr {[dict get $values r_arm] + 2.0}]
    dict set values r_bridge [expr {[dict get $values r_bridge] + 2.0}]
    dict set values r_shunt [expr {[dict get $values r_shunt] + 4.0}]
    lassign [gomatt::twoport::to_s [gomatt::twoport::pad bridged_t $values] 50] s11 s12 s21
    agrees $figures $s11 $s21
} -result {}

# switch model

test stage-switch-model-factors {table figures times each layout factor, conductances as swept} -body {
    set fit [ideal_fit ron 20.0 c_on 10 c_off_dg 4 c_off_ds 2 g_on 30 g_off_dg 20 g_off_ds 10]
    set switch [gomatt::stage::switch_model $fit 8 1g5 {ron 1.5 c_on 2 c_off_dg 3 c_off_ds 4}]
    lmap key {ron c_on c_off_dg c_off_ds g_on g_off_dg g_off_ds} {format %.3g [dict get $switch $key]}
} -result {30 2e-14 1.2e-14 8e-15 3e-05 2e-05 1e-05}

test stage-switch-model-past-sweep {a count past the swept ones fails} -body {
    input_fault { gomatt::stage::switch_model [ideal_fit] 65 1g5 {ron 1 c_on 1 c_off_dg 1 c_off_ds 1} }
} -result {stage: 65 fingers is outside the swept counts 1 to 64}

test stage-switch-model-negative {a negative capacitance in the table fails} -body {
    set fit [ideal_fit]
    dict set fit switch 3 c_off_ds 1g5 -0.2
    input_fault { gomatt::stage::switch_model $fit 3 1g5 {ron 1 c_on 1 c_off_dg 1 c_off_ds 1} }
} -result {stage: c_off_ds '-0.2' fF at 3 fingers and 1g5}

# 600 ohm um fingers of 5 um: 120 ohm over n
proc swept_fit {} {
    set fit [ideal_fit]
    for {set count 1} {$count <= 64} {incr count} {
        dict set fit switch $count ron [expr {120.0 / $count}]
    }
    return $fit
}

test stage-shunt-count-nearest {the count nearest a 25 ohm target, in both directions} -body {
    set unity {ron 1 c_on 1 c_off_dg 1 c_off_ds 1}
    # 120/5 = 24 and 120/4 = 30: 24 is nearer; 120/26 = 4.62 and 120/25 = 4.8 around 4.7
    list [gomatt::stage::shunt_count [swept_fit] 25.0 $unity 1 1g5] [gomatt::stage::shunt_count [swept_fit] 4.7 $unity 1 1g5]
} -result {5 26}

test stage-shunt-count-floor {a target above one finger's Ron takes one finger} -body {
    gomatt::stage::shunt_count [swept_fit] 500.0 {ron 1 c_on 1 c_off_dg 1 c_off_ds 1} 1 1g5
} -result 1

test stage-shunt-count-past-sweep {a target needing more than 64 fingers fails, 64.4 does not} -body {
    set unity {ron 1 c_on 1 c_off_dg 1 c_off_ds 1}
    list [gomatt::stage::shunt_count [swept_fit] [expr {120.0 / 64.4}] $unity 16 1g5] \
         [input_fault { gomatt::stage::shunt_count [swept_fit] [expr {120.0 / 64.6}] $unity 16 1g5 }]
} -result {64 {bit 16: a shunt switch of 1.86 ohm needs more than the 64 swept fingers}}

test stage-shunt-count-layout {the drawn Ron, with its layout factor, sets the count} -body {
    # drawn 120 x 1.25 / n: 150/6 = 25
    gomatt::stage::shunt_count [swept_fit] 25.0 {ron 1.25 c_on 1 c_off_dg 1 c_off_ds 1} 1 1g5
} -result 6

# quantise

test stage-quantise {50 ohm from 293.45 ohm units within 0.5%, with the fewest units} -body {
    set groups [gomatt::stage::quantise 50 293.45 64]
    set ohm [dict get [gomatt::stage::resistor {rppd_unit_ohm 293.45 rppd_unit_c_sub_ff 1} $groups 1g5] ohm]
    list [expr {abs($ohm / 50 - 1) <= 0.005}] [gomatt::stage::units $groups]
} -result {1 46}

test stage-quantise-out-of-reach {a value past 64 units in parallel takes the nearest build} -body {
    gomatt::stage::quantise 2 293.45 64
} -result {{1 64}}

test stage-quantise-longest-chain {64 units in series is a build} -body {
    gomatt::stage::quantise 64.0 1.0 64
} -result {{64 1}}

test stage-quantise-two-groups-at-limit {two groups that use exactly 64 units} -body {
    # 1/29 + 1/35 siemens of 1 ohm units, and no build of fewer units lies within 0.5%
    gomatt::stage::quantise [expr {1.0 / (1.0 / 29 + 1.0 / 35)}] 1.0 64
} -result {{29 1} {35 1}}

test stage-quantise-lower-edge {a build 0.49% under the target is inside, 0.51% is not} -body {
    # one unit of 1 ohm against targets 0.49% and 0.51% above its conductance
    list [gomatt::stage::quantise [expr {0.9951}] 1.0 64] \
         [expr {[gomatt::stage::quantise [expr {0.9949}] 1.0 64] ne {{1 1}}}]
} -result {{{1 1}} 1}

test stage-quantise-tie {equal unit counts: the smaller error wins, either way round} -body {
    # at most 16 units: 0.56667 ({5 2} {6 1}) and 0.57143 ({2 1} {14 1}) siemens, both 16 units
    list [gomatt::stage::quantise [expr {1 / 0.569}] 1.0 16] [gomatt::stage::quantise [expr {1 / 0.5692}] 1.0 16]
} -result {{{5 2} {6 1}} {{2 1} {14 1}}}

# build and step

# 10 ohm rppd units, at most 64 a resistor
proc unit_fit {ron} {
    set fit [ideal_fit ron $ron]
    dict set fit rppd_unit_ohm 10.0
    return $fit
}

test stage-build-centred {a step centred over two corners 1.4 dB apart, in both orders} -body {
    set low [unit_fit 1.0]
    set high [unit_fit 20.0]
    set stages {}
    foreach order [list [list $low $high] [list $high $low]] {
        lappend stages [gomatt::stage::build pi 6 0.25 8 $design [unit_fit 5.0] $order]
    }
    set steps [lmap fit [list $low $high] {gomatt::stage::step [lindex $stages 0] $fit 1g5 $design}]
    list [expr {[lindex $stages 0] eq [lindex $stages 1]}] [near [expr {([lindex $steps 0] + [lindex $steps 1]) / 2}] 6.0 0.05] \
         [expr {abs([lindex $steps 0] - [lindex $steps 1]) > 1}]
} -result {1 1 1}

test stage-build-offset {an offset of +0.1 dB raises the typical step by 0.1 dB, to rounding} -body {
    set typical [unit_fit 2.0]
    set plain [gomatt::stage::build pi 6 0.25 8 $design $typical]
    set raised [gomatt::stage::build pi 6 0.25 8 $design $typical {} 0.1]
    near [expr {[gomatt::stage::step $raised $typical 1g5 $design] - [gomatt::stage::step $plain $typical 1g5 $design]}] 0.1 0.03
} -result 1

test stage-build-realised-ksw {K_SW built is the drawn Ron over the whole arm} -body {
    set fit [swept_fit]
    dict set fit rppd_unit_ohm 10.0
    set stage [gomatt::stage::build pi 6 0.25 8 $design $fit]
    set ron [expr {120.0 / [dict get $stage shunt_fingers]}]
    set drawn [dict get [gomatt::stage::resistor $fit [dict get $stage resistors r_shunt] 1g5] ohm]
    near [dict get $stage ksw_built] [expr {$ron / ($ron + $drawn)}] 1e-9
} -result 1

# R_P quantised twice within 0.5% of about 110 ohm, so the difference is held to 1 ohm
test stage-pad-wiring-sizing {the sizing takes the arm wiring out of R_P, as it does Ron} -body {
    set fit [swept_fit]
    dict set fit rppd_unit_ohm 10.0
    set wired [dict replace $design pad_wiring {series_chain_ohm 0.0 shunt_arm_ohm 5.0}]
    set plain [gomatt::stage::build pi 6 0.25 8 $design $fit]
    set stage [gomatt::stage::build pi 6 0.25 8 $wired $fit]
    set ron [expr {120.0 / [dict get $stage shunt_fingers]}]
    set drawn [dict get [gomatt::stage::resistor $fit [dict get $stage resistors r_shunt] 1g5] ohm]
    set plain_drawn [dict get [gomatt::stage::resistor $fit [dict get $plain resistors r_shunt] 1g5] ohm]
    list [expr {[dict get $stage shunt_fingers] == [dict get $plain shunt_fingers]}] [near [expr {$plain_drawn - $drawn}] 5.0 1.0] \
        [near [dict get $stage ksw_built] [expr {$ron / ($ron + 5.0 + $drawn)}] 1e-9] \
        [near [gomatt::stage::step $stage $fit 1g5 $wired] 6.0 0.01]
} -result {1 1 1 1}

# settling: 2 bias units of 1 kOhm on a 100 fF gate give tau = 0.2 ns

proc gate_fit {ron} {
    set fit [ideal_fit ron $ron]
    for {set count 1} {$count <= 64} {incr count} { dict set fit switch $count c_gate 100.0 }
    return $fit
}

test stage-settling-falling {near-ideal switches: only a falling gate counts, tau ln(Vdd/Vt)} -body {
    set stage [dict replace [ideal_stage pi 6] series_gate_units 2 shunt_gate_units 2]
    format %.4f [gomatt::stage::settling $stage [gate_fit 1e-6] $design 1.2]
} -result [format %.4f [expr {0.2 * log(1.2 / 0.4)}]]

# loss in dB of a symmetric pi of shunt y and series z between 50 ohm ports
proc pi_loss {y z} {
    expr {20 * log10((2 * (1 + $z * $y) + $z / 50.0 + $y * 50.0 * (2 + $z * $y)) / 2)}
}

test stage-settling-rising {a rising gate: tau ln(S Vdd / (0.1 dB (Vdd - Vt))), with S by hand} -body {
    # 10 ohm switches; series gate tau 0.2 ns, shunt gate tau 0.1 ns
    set stage [dict replace [ideal_stage pi 6] series_gate_units 2 shunt_gate_units 1]
    set ron 10.0
    # bypass: R_S with the on series switch across it, arms open
    proc bypass {ron} { pi_loss 0.0 [expr {1.0 / (1.0 / $ron + 1.0 / $::r_series)}] }
    # attenuate: arms of R_P and the on shunt switch, series switch open
    proc attenuate {ron} { pi_loss [expr {1.0 / ($::r_shunt + $ron)}] $::r_series }
    set times {}
    foreach {state rising falling} {bypass 0.2 0.1 attenuate 0.1 0.2} {
        set sensitivity [expr {abs([$state [expr {$ron * 1.01}]] - [$state $ron]) / 0.01}]
        lappend times [expr {$rising * log(max(1, $sensitivity * 1.2 / (0.1 * 0.8)))}] [expr {$falling * log(3.0)}]
    }
    format "%.4f %.4f" [gomatt::stage::settling $stage [gate_fit $ron] $design 1.2] [tcl::mathfunc::max {*}$times]
} -match regexp -result {^(\S+) \1$}

test stage-bad-gate-table {a switch without a gate capacitance fails} -body {
    set fit [ideal_fit]
    dict unset fit switch 1 c_gate
    input_fault { gomatt::stage::settling [ideal_stage pi 6] $fit $design 1.2 }
} -result {stage: device fit has no gate capacitance for 1 fingers}

test stage-build-bad-offset {an offset that is not a number fails} -body {
    input_fault { gomatt::stage::build pi 6 0.25 8 $design [unit_fit 1.0] {} abc }
} -result {bit 6: offset 'abc' is not a number}

# memo

proc forget {} {
    set gomatt::stage::held {}
    array unset gomatt::stage::memo
}

# ABCD with the memo emptied first
proc fresh_abcd {stage state fit design} {
    forget
    gomatt::stage::abcd $stage $state $fit 2g5 $design
}

test stage-abcd-memo-fits {two fits apart only in Ron keep their own matrices, in both orders} -body {
    set stage [ideal_stage pi 6]
    set low [ideal_fit ron 1.0]
    set high [ideal_fit ron 2.0]
    set expected [list [fresh_abcd $stage bypass $low $design] [fresh_abcd $stage bypass $high $design]]
    forget
    set forward [lmap fit [list $low $high] {gomatt::stage::abcd $stage bypass $fit 2g5 $design}]
    forget
    set backward [lmap fit [list $high $low] {gomatt::stage::abcd $stage bypass $fit 2g5 $design}]
    list [expr {$forward eq $expected}] [expr {[lreverse $backward] eq $expected}] \
        [expr {[lindex $expected 0] ne [lindex $expected 1]}]
} -result {1 1 1}

test stage-abcd-memo-drawn {a stage apart only in bit, pad loss and offset shares the matrix, one apart in a resistor does not} -body {
    set stage [ideal_stage tee 6]
    set fit [ideal_fit ron 1.0 c_on 100]
    set relabelled [dict replace $stage bit 7 pad_loss 6.1 offset 0.02]
    set resized $stage
    dict set resized resistors r_shunt {{16000 1}}
    set expected [fresh_abcd $resized attenuate $fit $design]
    forget
    set first [gomatt::stage::abcd $stage attenuate $fit 2g5 $design]
    list [expr {[gomatt::stage::abcd $relabelled attenuate $fit 2g5 $design] eq $first}] \
        [expr {[gomatt::stage::abcd $resized attenuate $fit 2g5 $design] eq $expected}] \
        [expr {$expected ne $first}]
} -result {1 1 1}

test stage-abcd-memo-open-arm {stages apart only in an open arm keep their own matrices, in either order} -body {
    set fit [ideal_fit c_off_dg 500]
    set stages [list [ideal_stage pi 6] [dict replace [ideal_stage pi 6] open_arms a] [dict replace [ideal_stage pi 6] open_arms b]]
    set expected [lmap stage $stages {fresh_abcd $stage bypass $fit $design}]
    forget
    set forward [lmap stage $stages {gomatt::stage::abcd $stage bypass $fit 2g5 $design}]
    forget
    set backward [lmap stage [lreverse $stages] {gomatt::stage::abcd $stage bypass $fit 2g5 $design}]
    list [expr {$forward eq $expected}] [expr {[lreverse $backward] eq $expected}] \
        [llength [lsort -unique $expected]]
} -result {1 1 3}

test stage-abcd-memo-design {a design apart only in its stage wiring keeps its own matrix} -body {
    set stage [ideal_stage pi 6]
    set fit [ideal_fit]
    set wired [dict replace $design stage_wiring {port_ohm 1.0 port_ff 0.0}]
    set expected [fresh_abcd $stage bypass $fit $wired]
    forget
    set plain [gomatt::stage::abcd $stage bypass $fit 2g5 $design]
    list [expr {[gomatt::stage::abcd $stage bypass $fit 2g5 $wired] eq $expected}] [expr {$plain ne $expected}]
} -result {1 1}

test stage-held-limit {64 fits and designs are held, the 65th empties the memo and starts again} -body {
    forget
    # one fit and one design
    gomatt::stage::abcd [ideal_stage pi 6] bypass [ideal_fit] 2g5 $design
    set indices {}
    for {set count 3} {$count <= 64} {incr count} {
        lappend indices [gomatt::stage::memo_index "fit $count"]
    }
    set kept [array size gomatt::stage::memo]
    lappend indices [gomatt::stage::memo_index "fit 65"]
    list [lrange $indices end-1 end] $kept [array size gomatt::stage::memo] [llength $gomatt::stage::held]
} -result {{63 0} 1 0 1}

test stage-held-pair {two new values with room for one start the memo again before either is held} -body {
    forget
    for {set count 1} {$count <= 63} {incr count} { gomatt::stage::memo_index "fit $count" }
    list [gomatt::stage::memo_index "fit 1" "fit 2"] [gomatt::stage::memo_index "fit 64" "design 64"] $gomatt::stage::held
} -result {{0 1} {0 1} {{fit 64} {design 64}}}

test stage-held-room {two new values with room for both are held in turn} -body {
    forget
    for {set count 1} {$count <= 62} {incr count} { gomatt::stage::memo_index "fit $count" }
    list [gomatt::stage::memo_index "fit 63" "design 63" "fit 63"] [llength $gomatt::stage::held]
} -result {{62 63 62} 64}

test stage-abcd-memo-bad-fit {a fit without a switch table fails on every call, so no failure is held} -body {
    forget
    set fit [ideal_fit]
    dict unset fit switch
    list [input_fault { gomatt::stage::abcd [ideal_stage pi 6] bypass $fit 2g5 $design }] \
         [input_fault { gomatt::stage::abcd [ideal_stage pi 6] bypass $fit 2g5 $design }]
} -result {{stage: device fit lacks 'switch'} {stage: device fit lacks 'switch'}}

test stage-rons-memo {shunt counts from two sweeps in turn each take their own sweep} -body {
    forget
    set unity {ron 1 c_on 1 c_off_dg 1 c_off_ds 1}
    set doubled [swept_fit]
    for {set count 1} {$count <= 64} {incr count} {
        dict set doubled switch $count ron [expr {240.0 / $count}]
    }
    # 120/5 = 24 and 240/10 = 24
    list [gomatt::stage::shunt_count [swept_fit] 24.0 $unity 1 1g5] [gomatt::stage::shunt_count $doubled 24.0 $unity 1 1g5] \
         [gomatt::stage::shunt_count [swept_fit] 24.0 $unity 1 1g5]
} -result {5 10 5}

cleanupTests
