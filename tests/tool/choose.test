source [file join [file dirname [info script]] helpers.tcl]

set design_file [file normalize [file dirname [info script]]/../../design/step_attenuator.tcl]
set design [gomatt::design::read $design_file]
set unit [unit_design $design]

# design file text with one line replaced
proc design_case {name old new} {
    set file [open $::design_file]
    set text [read $file]
    close $file
    if {[string first $old $text] < 0} { error "design file has no line '$old'" }
    makeFile [string map [list $old $new] $text] $name.tcl
}

# limits and picks

test choose-meets-max {1.21 dB against a 1.2 dB share is refused, 1.2 dB is met} -body {
    list [gomatt::choose::meets 1.21 1.2 max] [gomatt::choose::meets 1.2 1.2 max]
} -result {0 1}

test choose-meets-min {9.99 dB against at least 10 dB is refused} -body {
    list [gomatt::choose::meets 9.99 10 min] [gomatt::choose::meets 10.0 10 min]
} -result {0 1}

test choose-meets-sense {an unknown sense fails} -body {
    input_fault { gomatt::choose::meets 1 1 most }
} -result {budget sense 'most' is not max or min}

test choose-pick-both-orders {greatest and least, unequal values in both orders} -body {
    list [gomatt::choose::pick {0.3 0.7} max] [gomatt::choose::pick {0.7 0.3} max] \
         [gomatt::choose::pick {0.3 0.7} min] [gomatt::choose::pick {0.7 0.3} min]
} -result {1 0 0 1}

test choose-pick-empty {an empty pick fails} -body {
    input_fault { gomatt::choose::pick {} max }
} -result {nothing to pick from}

test choose-permutations {five stages have 120 orders, each once} -body {
    set orders [gomatt::choose::permutations {1 2 4 8 16}]
    list [llength $orders] [llength [lsort -unique $orders]]
} -result {120 120}

# cascade budgets, with a 0.3 dB mismatch allowance so the state error budget is 1.2 dB
set design [dict replace $design mismatch_allowance_db 0.3]
set good {insertion_loss 3.0 input_return_loss 12.0 output_return_loss 12.0 state_error 0.5}

foreach {figure past inside text} {
    insertion_loss 5.01 5.0 {insertion_loss at typical: 5.010 dB against at most 5.000 dB}
    input_return_loss 9.99 10.0 {input_return_loss at typical: 9.990 dB against at least 10.000 dB}
    output_return_loss 9.99 10.0 {output_return_loss at typical: 9.990 dB against at least 10.000 dB}
    state_error 1.21 1.2 {state_error at typical: 1.210 dB against at most 1.200 dB}
} {
    test choose-broken-$figure "$figure 0.01 dB past its budget is listed, at the budget is not" -body {
        list [gomatt::choose::broken [dict create typical [dict replace $good $figure $past]] {total_pf 0.5} $design] \
             [gomatt::choose::broken [dict create typical [dict replace $good $figure $inside]] {total_pf 0.5} $design]
    } -result [list [list $text] {}]

    test choose-least-margin-$figure "$figure 0.01 dB past its budget gives a margin of -0.01 dB" -body {
        format %.3f [gomatt::choose::least_margin [dict create typical [dict replace $good $figure $past]] {total_pf 0.5} $design]
    } -result -0.010
}

test choose-broken-capacitance {0.81 pF against 0.8 pF is listed, 0.8 pF is not} -body {
    list [gomatt::choose::broken [dict create typical $good] {total_pf 0.81} $design] \
         [gomatt::choose::broken [dict create typical $good] {total_pf 0.8} $design]
} -result {{{capacitance at slow_hot: 0.810 pF against at most 0.800 pF}} {}}

test choose-least-margin-capacitance {0.01 pF over counts as -0.1 dB} -body {
    format %.3f [gomatt::choose::least_margin [dict create typical $good] {total_pf 0.81} $design]
} -result -0.100

test choose-least-margin-both-orders {least margin over two corners, unequal, in both orders} -body {
    set poor [dict replace $good input_return_loss 10.3]
    list [format %.2f [gomatt::choose::least_margin [dict create a $good b $poor] {total_pf 0.5} $design]] \
         [format %.2f [gomatt::choose::least_margin [dict create b $poor a $good] {total_pf 0.5} $design]]
} -result {0.30 0.30}

test choose-margins-worst-corner {each budget's worst corner, corners in both orders} -body {
    set a [dict replace $good insertion_loss 3.5 output_return_loss 11.0]
    set b [dict replace $good state_error 0.9 output_return_loss 11.5]
    set rows {}
    foreach by_corner [list [dict create a $a b $b] [dict create b $b a $a]] {
        lappend rows [lmap row [gomatt::choose::margins $by_corner {total_pf 0.5} $design] {
            format "%s %s %.2f" [lindex $row 0] [lindex $row 3] [lindex $row 2]
        }]
    }
    lindex [lsort -unique $rows] 0
} -result {{insertion_loss a 3.50} {input_return_loss a 12.00} {output_return_loss a 11.00} {state_error b 0.90} {capacitance slow_hot 0.50}}

# nominal loss and state error

test choose-nominal {the sum of the bits set, in any bit order} -body {
    list [gomatt::choose::nominal 3 {1 2 4 8 16}] [gomatt::choose::nominal 3 {16 8 4 2 1}] \
         [gomatt::choose::nominal 5 {0.5 1 2}] [gomatt::choose::nominal 0 {1 2}]
} -result {3.0 24.0 2.5 0.0}

test choose-state-error-reordered-bits {ideal stages with bits 16 down to 1 have no state error} -body {
    set reordered [dict replace $unit bits {16 8 4 2 1}]
    set stages [lmap bit {16 8 4 2 1} {ideal_stage pi $bit}]
    set figures [gomatt::choose::cascade_figures $stages [ideal_fit] $reordered]
    expr {[dict get $figures state_error] < 0.001}
} -result 1

test choose-state-error-half-bit {ideal stages of 0.5 and 1 dB have no state error} -body {
    set half [dict replace $unit bits {0.5 1}]
    set stages [list [ideal_stage tee 1] [ideal_stage bridged_t 0.5]]
    set figures [gomatt::choose::cascade_figures $stages [ideal_fit] $half]
    expr {[dict get $figures state_error] < 0.001}
} -result 1

# cascade hand case
# Two pads of 1.1 and 1.9 dB for bits 1 and 2, on switches whose only
# capacitance is 0.5 pF on; x = omega C Z0 at 2.5 GHz. An attenuating stage
# is the exact pad and a bypassed one a through line with C at its node, so
#   code 0: S21 = 1/(1 + jx), both Cs on one node
#   code 1: S21 = K1^-1 . 2/(2 + jx), code 2 likewise, code 3: S21 = (K1 K2)^-1
test choose-cascade-hand {insertion loss, state error, RMS error, phase spread and return loss of two stages} -body {
    set two [dict replace $unit bits {1 2}]
    set first [ideal_stage pi 1.1]
    dict set first bit 1
    set second [ideal_stage tee 1.9]
    dict set second bit 2
    set x [expr {2 * acos(-1) * 2.5e9 * 0.5e-12 * 50}]
    set quarter [expr {10 * log10(1 + $x * $x / 4)}]
    set loss0 [expr {10 * log10(1 + $x * $x)}]
    set errors [list [expr {1.1 + $quarter - $loss0 - 1}] [expr {1.9 + $quarter - $loss0 - 2}] [expr {3.0 - $loss0 - 3}]]
    set hand [dict create insertion_loss $loss0 \
        state_error [tcl::mathfunc::max {*}[lmap error $errors {expr {abs($error)}}]] \
        state_error_rms [expr {sqrt(([lindex $errors 0] ** 2 + [lindex $errors 1] ** 2 + [lindex $errors 2] ** 2) / 3)}] \
        phase_spread [expr {atan($x) * 180 / acos(-1)}] \
        input_return_loss [expr {-20 * log10($x / sqrt(1 + $x * $x))}]]
    set figures [gomatt::choose::cascade_figures [list $first $second] [ideal_fit c_on 500] $two 2g5]
    set misses {}
    dict for {name value} $hand {
        if {![near [dict get $figures $name] $value 1e-4]} {
            lappend misses [format "%s %.5f against %.5f" $name [dict get $figures $name] $value]
        }
    }
    set misses
} -result {}

test choose-cascade-worst-tag {every cascade figure takes its worst frequency, in both orders} -body {
    set two [dict replace $unit bits {1 2}]
    set first [ideal_stage pi 1.1]
    dict set first bit 1
    set second [ideal_stage tee 1.9]
    dict set second bit 2
    # on capacitance of 2 pF at 0.5 GHz and 0.5 pF at 2.5 GHz, so the tags differ in every figure
    set fit [ideal_fit]
    foreach count [dict keys [dict get $fit switch]] {
        dict set fit switch $count c_on 0g5 2000
        dict set fit switch $count c_on 2g5 500
    }
    set keys {insertion_loss input_return_loss output_return_loss state_error state_error_rms phase_spread}
    proc at_tags {tags} {
        upvar 1 first first second second fit fit two two keys keys
        set figures [gomatt::choose::cascade_figures [list $first $second] $fit $two $tags]
        lmap key $keys {format %.5f [dict get $figures $key]}
    }
    set low [at_tags 0g5]
    set high [at_tags 2g5]
    set worst {}
    foreach key $keys a $low b $high {
        lappend worst [format %.5f [expr {$key in {input_return_loss output_return_loss} ? min($a, $b) : max($a, $b)}]]
    }
    set differ [llength [lmap a $low b $high {expr {$a ne $b ? 1 : [continue]}}]]
    list [expr {[at_tags {0g5 2g5}] eq $worst}] [expr {[at_tags {2g5 0g5}] eq $worst}] $differ
} -result {1 1 6}

test choose-located-worst-tag {located gives cascade_figures' values, each at its worst tag, in both orders} -body {
    set two [dict replace $unit bits {1 2}]
    set first [ideal_stage pi 1.1]
    dict set first bit 1
    set second [ideal_stage tee 1.9]
    dict set second bit 2
    set fit [ideal_fit]
    foreach count [dict keys [dict get $fit switch]] {
        dict set fit switch $count c_on 0g5 2000
        dict set fit switch $count c_on 2g5 500
    }
    set results {}
    foreach tags {{0g5 2g5} {2g5 0g5}} {
        set figures [gomatt::choose::cascade_figures [list $first $second] $fit $two $tags]
        set located [gomatt::choose::located [list $first $second] $fit $two $tags]
        set row {}
        dict for {name entry} $located {
            lassign $entry value code tag
            set single [gomatt::choose::cascade_figures [list $first $second] $fit $two [list $tag]]
            lappend row [expr {[near $value [dict get $figures $name] 1e-9] && [near $value [dict get $single $name] 1e-9]}]
        }
        lappend results $row
    }
    set results
} -result {{1 1 1 1 1 1} {1 1 1 1 1 1}}

# exact pads: 1.3 and 1.9 dB give errors +0.3, -0.1 and +0.2 dB in codes 1
# to 3; 0.9 and 2.3 dB give -0.1, +0.3 and +0.2 dB
test choose-located-code {the worst state error's code moves with the pad that is off, both ways} -body {
    set two [dict replace $unit bits {1 2}]
    set codes {}
    foreach {one two_db} {1.3 1.9 0.9 2.3} {
        set first [ideal_stage pi $one]
        dict set first bit 1
        set second [ideal_stage tee $two_db]
        dict set second bit 2
        set located [gomatt::choose::located [list $first $second] [ideal_fit] $two 1g5]
        lappend codes [lindex [dict get $located state_error] 1] [lindex [dict get $located insertion_loss] 1] \
            [lindex [dict get $located state_error_rms] 1]
    }
    set codes
} -result {1 0 - 2 0 -}

# 0.3 pF of extraction over three junctions of an all-bypassed ideal line sits on one node
test choose-extraction-junctions {the extraction allowance adds up to its whole value} -body {
    set two [dict replace $unit bits {1 2} extraction_pf 0.3]
    set stages [list [ideal_stage pi 1] [ideal_stage pi 2]]
    set figures [gomatt::choose::cascade_figures $stages [ideal_fit] $two 2g5]
    set x [expr {2 * acos(-1) * 2.5e9 * 0.3e-12 * 50}]
    near [dict get $figures insertion_loss] [expr {10 * log10(1 + $x * $x / 4)}] 1e-4
} -result 1

# stage figures

foreach type {pi tee bridged_t} {
    test choose-stage-ideal-$type "$type stage with ideal switches is the ideal pad" -body {
        set figures [gomatt::stage::figures [ideal_stage $type 6] attenuate [ideal_fit] 2g5 $unit]
        set bypass [gomatt::stage::figures [ideal_stage $type 6] bypass [ideal_fit] 2g5 $unit]
        list [near [dict get $figures loss] 6.0 1e-4] [expr {[dict get $figures return_in] > 60}] \
             [near [dict get $bypass loss] 0.0 1e-4]
    } -result {1 1 1}
}

test choose-stage-figures-ideal {an ideal stage has no step error} -body {
    set fits [dict create typical [ideal_fit] slow_hot [ideal_fit]]
    set figures [gomatt::choose::stage_figures [ideal_stage pi 6] $fits [dict replace $unit budget_corners {typical slow_hot}]]
    format "%.4f %.4f" [dict get $figures step_error] [dict get $figures bypass_loss]
} -result {0.0000 0.0000}

test choose-stage-figures-worst-corner {bypass loss, step error and return loss take the worst corner, in both orders} -body {
    # Ron of 3 ohm at slow_hot against 1 ohm at typical: more bypass loss and less match
    set fits [dict create typical [ideal_fit ron 1.0] slow_hot [ideal_fit ron 3.0]]
    proc figures_at {corners} {
        upvar 1 fits fits unit unit
        set figures [gomatt::choose::stage_figures [ideal_stage pi 6] $fits [dict replace $unit budget_corners $corners]]
        format "%.4f %.4f %.3f" {*}[lmap key {bypass_loss step_error return_loss} {dict get $figures $key}]
    }
    set typical [figures_at typical]
    set slow [figures_at slow_hot]
    # the worst of each over both corners, figure by figure
    set worst [format "%.4f %.4f %.3f" \
        [expr {max([lindex $typical 0], [lindex $slow 0])}] [expr {max([lindex $typical 1], [lindex $slow 1])}] \
        [expr {min([lindex $typical 2], [lindex $slow 2])}]]
    list [expr {[figures_at {typical slow_hot}] eq $worst}] [expr {[figures_at {slow_hot typical}] eq $worst}] \
         [expr {[lindex $slow 0] > [lindex $typical 0] + 0.05}] [expr {[lindex $slow 2] < [lindex $typical 2] - 1}]
} -result {1 1 1 1}

test choose-stage-figures-step-sign {a pad 0.1 dB long gives a step error of 0.1 dB, not of twice the bit} -body {
    set stage [ideal_stage pi 6.1]
    dict set stage bit 6
    set fits [dict create typical [ideal_fit]]
    format %.4f [dict get [gomatt::choose::stage_figures $stage $fits [dict replace $unit budget_corners typical]] step_error]
} -result 0.1000

test choose-stage-missing-fit {a fit without its switch table fails} -body {
    input_fault { gomatt::stage::figures [ideal_stage pi 6] bypass [dict remove [ideal_fit] switch] 2g5 $unit }
} -result {stage: device fit lacks 'switch'}

test choose-stage-garbled-fit {a switch figure that is not a number fails} -body {
    set fit [ideal_fit]
    dict set fit switch 1 ron abc
    input_fault { gomatt::stage::figures [ideal_stage pi 6] bypass $fit 2g5 $unit }
} -result {stage: on-resistance 'abc' at 1 fingers}

test choose-stage-check-fit {check_fit names a missing figure} -body {
    input_fault { gomatt::stage::check_fit [dict remove [ideal_fit] rppd_unit_ohm] }
} -result {stage: device fit lacks 'rppd_unit_ohm'}

# inventory by hand: a pi stage with one 10-finger series switch on (25 fF),
# two 2-finger shunt switches off (2.5 + 2 fF each), and 3 + 2 x 4 rppd units of 0.75 fF
test choose-inventory-hand {capacitance inventory against a hand sum} -body {
    set fit [ideal_fit]
    dict set fit switch 10 c_on 2g5 25.0
    dict set fit switch 2 c_off_dg 2g5 2.5
    dict set fit switch 2 c_off_ds 2g5 2.0
    dict set fit rppd_unit_c_sub_ff {2g5 0.75}
    set stage [dict create type pi bit 16 series_fingers 10 shunt_fingers 2 \
        resistors {r_series {{3 1}} r_shunt {{2 2}}}]
    set inventory [gomatt::choose::inventory [list $stage] $fit [dict replace $unit extraction_pf 0.1]]
    # 25 fF + 2 x 4.5 fF + 11 x 0.75 fF + 100 fF = 142.25 fF
    format "%.5f %.5f %.5f %.5f" {*}[lmap key {series_switches_pf shunt_drains_pf rppd_bodies_pf total_pf} {dict get $inventory $key}]
} -result {0.02500 0.00900 0.00825 0.14225}

# the same stage with one arm left out: 25 fF + 4.5 fF + (3 + 4) x 0.75 fF + 100 fF = 134.75 fF
test choose-inventory-open-arm {an arm left out takes its shunt switch and R_P units off the inventory, either side} -body {
    set fit [ideal_fit]
    dict set fit switch 10 c_on 2g5 25.0
    dict set fit switch 2 c_off_dg 2g5 2.5
    dict set fit switch 2 c_off_ds 2g5 2.0
    dict set fit rppd_unit_c_sub_ff {2g5 0.75}
    lmap open {a b} {
        set stage [dict create type pi bit 16 series_fingers 10 shunt_fingers 2 \
            resistors {r_series {{3 1}} r_shunt {{2 2}}} open_arms $open]
        set inventory [gomatt::choose::inventory [list $stage] $fit [dict replace $unit extraction_pf 0.1]]
        format "%.5f %.5f %.5f %.5f" {*}[lmap key {series_switches_pf shunt_drains_pf rppd_bodies_pf total_pf} {dict get $inventory $key}]
    }
} -result {{0.02500 0.00450 0.00525 0.13475} {0.02500 0.00450 0.00525 0.13475}}

test choose-stage-figures-open-arm {return loss is that of the side whose arm is left out, a or b} -body {
    set fits [dict create typical [ideal_fit]]
    set corner [dict replace $unit budget_corners typical]
    lmap open {a b} {
        set stage [dict replace [ideal_stage pi 6] open_arms $open]
        set attenuate [gomatt::stage::figures $stage attenuate [ideal_fit] 1g5 $unit]
        set lost [dict get $attenuate [expr {$open eq "a" ? "return_in" : "return_out"}]]
        set kept [dict get $attenuate [expr {$open eq "a" ? "return_out" : "return_in"}]]
        list $open [near [dict get [gomatt::choose::stage_figures $stage $fits $corner] return_loss] $lost 1e-9] \
            [expr {$kept > $lost + 5}]
    }
} -result {{a 1 1} {b 1 1}}

test choose-same-stage-open-arm {a stage with an arm left out is not the whole stage, nor the other side's} -body {
    set whole [ideal_stage pi 6]
    set open_a [dict replace $whole open_arms a]
    set open_b [dict replace $whole open_arms b]
    list [gomatt::choose::same_stage $whole $open_a] [gomatt::choose::same_stage $open_b $whole] \
        [gomatt::choose::same_stage $open_a $open_b] [gomatt::choose::same_stage $open_a $open_a] \
        [gomatt::choose::same_stage $whole [dict replace $whole open_arms {}]]
} -result {0 0 0 1 1}

test choose-inventory-wiring {10 fF of stage wiring at each port of two stages is 0.04 pF} -body {
    set stage [dict create type pi bit 16 series_fingers 10 shunt_fingers 2 resistors {r_series {{3 1}} r_shunt {{2 2}}}]
    set wired [dict replace $unit extraction_pf 0.0 stage_wiring {port_ohm 0.0 port_ff 10.0}]
    set inventory [gomatt::choose::inventory [list $stage $stage] [ideal_fit] $wired]
    format "%.4f %.4f" [dict get $inventory stage_wiring_pf] [dict get $inventory total_pf]
} -result {0.0400 0.0400}

# candidates: verdicts and ranking

set shares {step_error 0.2 return_loss 16.0 capacitance 0.08 settling 16.0}
set fine {step_error 0.1 return_loss 20.0 capacitance 0.05 settling 10.0}

foreach {figure past at text} {
    step_error 0.201 0.2 {step error 0.201 dB over its 0.200 dB share}
    return_loss 15.99 16.0 {return loss 15.99 dB under 16.00 dB}
    capacitance 0.081 0.08 {capacitance 0.081 pF over its 0.080 pF share}
    settling 16.1 16.0 {settling 16.1 ns over 16.0 ns}
} {
    test choose-misses-$figure "$figure just past its share is a reason, at the share is not" -body {
        list [gomatt::choose::misses [dict replace $fine $figure $past] $shares] \
             [gomatt::choose::misses [dict replace $fine $figure $at] $shares]
    } -result [list [list $text] {}]
}

proc row {name verdict args} {
    dict create name $name verdict $verdict {*}$args
}

test choose-rank-kept {kept rows by bypass loss, in both orders} -body {
    set low [row low kept bypass_loss 0.3 step_error 0.1 return_loss 20 capacitance 0.05 settling 5]
    set high [row high kept bypass_loss 0.5 step_error 0.1 return_loss 20 capacitance 0.05 settling 5]
    list [lmap row [gomatt::choose::rank [list $low $high] $shares] {dict get $row name}] \
         [lmap row [gomatt::choose::rank [list $high $low] $shares] {dict get $row name}]
} -result {{low high} {low high}}

test choose-rank-refused {refused rows by how far they miss, after the kept, in both orders} -body {
    set near_miss [row near refused bypass_loss 0.1 step_error 0.22 return_loss 20 capacitance 0.05 settling 5]
    set far_miss [row far refused bypass_loss 0.1 step_error 0.1 return_loss 8 capacitance 0.05 settling 5]
    set slow [row slow refused bypass_loss 0.1 step_error 0.1 return_loss 20 capacitance 0.05 settling 24]
    set kept [row kept kept bypass_loss 0.9 step_error 0.1 return_loss 20 capacitance 0.05 settling 5]
    set unbuilt [row unbuilt {refused: cannot be built}]
    # excess: near 1.1, slow 1.5, far 2.0
    list [lmap row [gomatt::choose::rank [list $unbuilt $far_miss $slow $near_miss $kept] $shares] {dict get $row name}] \
         [lmap row [gomatt::choose::rank [list $kept $near_miss $slow $far_miss $unbuilt] $shares] {dict get $row name}]
} -result {{kept near slow far unbuilt} {kept near slow far unbuilt}}

test choose-rank-duplicates {a stage equal to an earlier one is dropped to the end and named} -body {
    set stage [ideal_stage pi 6]
    set first [row first kept settling 5 bypass_loss 0.3 step_error 0.1 return_loss 20 capacitance 0.05 stage $stage]
    set again [row again kept settling 5 bypass_loss 0.4 step_error 0.1 return_loss 20 capacitance 0.05 stage [dict replace $stage ksw 0.15]]
    set other [row other kept settling 5 bypass_loss 0.5 step_error 0.1 return_loss 20 capacitance 0.05 stage [dict replace $stage series_fingers 2]]
    set ranked [gomatt::choose::rank [list $other $again $first] $shares]
    list [lmap row $ranked {dict get $row name}] [dict get [lindex $ranked end] verdict] [dict exists [lindex $ranked end] stage]
} -result {{first other again} {dropped: the same stage as index 0} 0}

# trim
# Two stages of bits 1 and 2 on 10 ohm units, the 1 dB one built 0.15 dB long.
# The trim must shorten it: its rebuilt step moves toward 1 dB.
test choose-trim-direction {the trim moves a long step back toward its bit} -body {
    set two [dict replace $unit bits {1 2} budget_corners {typical slow_hot}]
    set fit [ideal_fit ron 1.0]
    dict set fit rppd_unit_ohm 10.0
    set fits [dict create typical $fit slow_hot $fit]
    set long [gomatt::stage::build bridged_t 1 0.25 8 $two $fit {} 0.15]
    set exact [gomatt::stage::build pi 2 0.25 8 $two $fit]
    set before [gomatt::stage::step $long $fit 1g5 $two]
    set trimmed [gomatt::choose::trim [list $long $exact] $fits $two]
    set after [gomatt::stage::step [lindex $trimmed 0] $fit 1g5 $two]
    list [expr {$before > 1.1}] [expr {abs($after - 1) < abs($before - 1) - 0.08}] [expr {[dict get [lindex $trimmed 0] offset] < 0.1}]
} -result {1 1 1}

# search
# The 16-finger stage of each bit has the lower bypass loss, so it is the
# first candidate and the 8-finger one the second.
set search [gomatt::design::read $cases/two_bit_search.tcl]

proc picked {result} {
    list [lmap bit {1 2} {dict get [lindex [dict get $result candidates $bit] 0] series_fingers}] \
        [lsort -index 0 [lmap stage [dict get $result stages] {list [dict get $stage bit] [dict get $stage series_fingers]}]]
}

# 5 fF a finger: 16-finger lines break a 0.1 pF budget (margin -0.7 dB), 8-finger lines hold it (+0.1 dB)
test choose-search-better-second {the second candidate is taken where its line has the greater least margin} -body {
    picked [gomatt::choose::run [dict replace $search capacitance_pf 0.1] [search_fits 5.0]]
} -result {{16 16} {{1 8} {2 8}}}

# 0.01 fF a finger and insertion loss held to 1 dB: 16-finger lines have 0.44 dB of margin, 8-finger lines 0.15 dB
test choose-search-worse-second {the second candidate is not taken where its line has the smaller least margin} -body {
    picked [gomatt::choose::run [dict replace $search insertion_loss_db 1.0] [search_fits 0.01]]
} -result {{16 16} {{1 16} {2 16}}}

# overrides

# gate units of 48 over the count, as the isolation rule gives roughly
proc swept_gates {} {
    set fit [ideal_fit]
    for {set count 1} {$count <= 64} {incr count} { dict set fit switch $count gate_units [expr {48 / $count}] }
    return $fit
}

test choose-override-honoured {an override replaces the switch sizes} -body {
    set overridden [dict replace $design override {6 {series_fingers 3}}]
    set stage [lindex [gomatt::choose::apply_overrides [list [ideal_stage pi 6]] $overridden [swept_gates]] 0]
    list [dict get $stage series_fingers] [dict get $stage series_gate_units]
} -result {3 16}

test choose-override-scale {a series scale of a quarter takes a quarter of the fingers, rounded} -body {
    set stage [dict replace [ideal_stage pi 6] series_fingers 10]
    set overridden [dict replace $design override {6 {series_scale 0.25}}]
    set stage [lindex [gomatt::choose::apply_overrides [list $stage] $overridden [swept_gates]] 0]
    list [dict get $stage series_fingers] [dict get $stage series_gate_units]
} -result {3 16}

test choose-override-scale-floor {a series scale that rounds to no fingers leaves one} -body {
    lmap {fingers scale} {1 0.49 3 0.1 1 0.5} {
        set stage [dict replace [ideal_stage pi 6] series_fingers $fingers]
        set overridden [dict replace $design override [list 6 [list series_scale $scale]]]
        set stage [lindex [gomatt::choose::apply_overrides [list $stage] $overridden [swept_gates]] 0]
        list [dict get $stage series_fingers] [dict get $stage series_gate_units]
    }
} -result {{1 48} {1 48} {1 48}}

test choose-override-scale-bad {a series scale of 0 fails} -body {
    set overridden [dict replace $design override {6 {series_scale 0}}]
    input_fault { gomatt::choose::apply_overrides [list [ideal_stage pi 6]] $overridden [swept_gates] }
} -result {bit 6: override series_scale '0' is not a positive number}

test choose-override-bad-key {an override of an unknown key fails} -body {
    set overridden [dict replace $design override {6 {width 3}}]
    input_fault { gomatt::choose::apply_overrides [list [ideal_stage pi 6]] $overridden [swept_gates] }
} -result {bit 6: override 'width' is not series_fingers, shunt_fingers, series_scale or open_arm}

test choose-override-bad-value {an override of 0 fingers fails} -body {
    set overridden [dict replace $design override {6 {series_fingers 0}}]
    input_fault { gomatt::choose::apply_overrides [list [ideal_stage pi 6]] $overridden [swept_gates] }
} -result {bit 6: override series_fingers '0' is not a whole number above 0}

test choose-override-open-arm {an open arm of a pi is recorded by its side, and the rest of the stage kept} -body {
    lmap open {a b} {
        set overridden [dict replace $design override [list 6 [list open_arm $open]]]
        set stage [lindex [gomatt::choose::apply_overrides [list [ideal_stage pi 6]] $overridden [swept_gates]] 0]
        list [dict get $stage open_arms] [expr {[dict remove $stage open_arms shunt_gate_units series_gate_units] eq
            [dict remove [ideal_stage pi 6] shunt_gate_units series_gate_units]}]
    }
} -result {{a 1} {b 1}}

test choose-override-open-arm-with-fingers {an open arm goes with another key of the same bit} -body {
    set overridden [dict replace $design override {6 {series_fingers 3 open_arm b}}]
    set stage [lindex [gomatt::choose::apply_overrides [list [ideal_stage pi 6]] $overridden [swept_gates]] 0]
    list [dict get $stage series_fingers] [dict get $stage open_arms]
} -result {3 b}

test choose-override-open-arm-middle {an open arm on a tee or bridged-T fails naming the bit and the key} -body {
    lmap type {tee bridged_t} {
        set overridden [dict replace $design override {6 {open_arm a}}]
        input_fault { gomatt::choose::apply_overrides [list [ideal_stage $type 6]] $overridden [swept_gates] }
    }
} -result {{bit 6: override open_arm on a tee pad, which has one middle arm and no a or b} {bit 6: override open_arm on a bridged_t pad, which has one middle arm and no a or b}}

test choose-override-open-arm-bad-side {an open arm that is not a or b, both arms or none fails} -body {
    lmap side {c {a b} {} A} {
        set overridden [dict replace $design override [list 6 [list open_arm $side]]]
        input_fault { gomatt::choose::apply_overrides [list [ideal_stage pi 6]] $overridden [swept_gates] }
    }
} -result {{bit 6: override open_arm 'c' is not a or b} {bit 6: override open_arm 'a b' is not a or b} {bit 6: override open_arm '' is not a or b} {bit 6: override open_arm 'A' is not a or b}}

test choose-override-twice {a key given twice fails, for an open arm as for fingers} -body {
    lmap override {{open_arm a open_arm b} {open_arm a open_arm a} {series_fingers 3 series_fingers 4}} {
        set overridden [dict replace $design override [list 6 $override]]
        input_fault { gomatt::choose::apply_overrides [list [ideal_stage pi 6]] $overridden [swept_gates] }
    }
} -result {{bit 6: override 'open_arm a open_arm b' names a key twice} {bit 6: override 'open_arm a open_arm a' names a key twice} {bit 6: override 'series_fingers 3 series_fingers 4' names a key twice}}

test choose-override-open-arm-garbled {an override list that does not pair up fails} -body {
    set overridden [dict replace $design override {6 {open_arm}}]
    input_fault { gomatt::choose::apply_overrides [list [ideal_stage pi 6]] $overridden [swept_gates] }
} -result {bit 6: override 'open_arm' is not a list of keys and values}

# design files

test choose-design-missing {a design file without a setting fails} -body {
    set path [makeFile "set kit ihp-sg13g2\nset z0 50\n" missing_settings.tcl]
    input_fault { gomatt::design::read $path }
} -match glob -result {design file * lacks *}

test choose-design-unknown {a design file with an unknown setting fails} -body {
    set path [makeFile "set colour blue\n" unknown_setting.tcl]
    input_fault { gomatt::design::read $path }
} -match glob -result {design file *: 'colour' is not a design setting}

test choose-design-nokit {a design file naming a kit not on this machine fails} -body {
    input_fault { gomatt::design::read [design_case nokit "set kit ihp-sg13g2" "set kit nokit"] }
} -match glob -result {kit 'nokit' is not known*}

test choose-design-bad-bit {a design file with a 0 dB bit fails naming the bit} -body {
    input_fault { gomatt::design::read [design_case zero_bit "set bits {1 2 4 8 16}" "set bits {1 2 0 8 16}"] }
} -match glob -result {bit 2: loss '0' is not a finite number*}

test choose-design-layout-factor-missing {a layout factor without ron fails} -body {
    set line [lsearch -inline [split [read [open $design_file]] \n] {set layout_factor *}]
    input_fault { gomatt::design::read [design_case no_ron $line "set layout_factor {c_on 1.1 c_off_dg 1.1 c_off_ds 1.9}"] }
} -match glob -result {design file *: layout_factor '*' does not give exactly c_on, c_off_dg, c_off_ds and ron}

test choose-design-layout-factor-zero {a layout factor of 0 fails} -body {
    set line [lsearch -inline [split [read [open $design_file]] \n] {set layout_factor *}]
    input_fault { gomatt::design::read [design_case zero_ron $line "set layout_factor {ron 0 c_on 1.1 c_off_dg 1.1 c_off_ds 1.9}"] }
} -match glob -result {design file *: layout_factor ron '0' is not a positive number}

test choose-design-wiring-bad {stage wiring without port_ff, or below 0, fails} -body {
    set line [lsearch -inline [split [read [open $design_file]] \n] {set stage_wiring *}]
    list [input_fault { gomatt::design::read [design_case no_arm $line "set stage_wiring {port_ohm 0.0}"] }] \
         [input_fault { gomatt::design::read [design_case negative_ohm $line "set stage_wiring {port_ohm -0.1 port_ff 0.0}"] }]
} -match glob -result {{design file *: stage_wiring 'port_ohm 0.0' does not give exactly port_ohm and port_ff} {design file *: stage_wiring port_ohm '-0.1' is not a number of 0 or more}}

test choose-design-pad-wiring-bad {pad wiring missing, short of a figure, odd, negative or text fails naming the setting} -body {
    set line [lsearch -inline [split [read [open $design_file]] \n] {set pad_wiring *}]
    list [input_fault { gomatt::design::read [design_case no_pad_wiring $line ""] }] \
         [input_fault { gomatt::design::read [design_case pad_wiring_short $line "set pad_wiring {series_chain_ohm 1.0}"] }] \
         [input_fault { gomatt::design::read [design_case pad_wiring_odd $line "set pad_wiring {series_chain_ohm 1.0 shunt_arm_ohm}"] }] \
         [input_fault { gomatt::design::read [design_case pad_wiring_negative $line "set pad_wiring {series_chain_ohm 1.0 shunt_arm_ohm -0.5}"] }] \
         [input_fault { gomatt::design::read [design_case pad_wiring_text $line "set pad_wiring {series_chain_ohm some shunt_arm_ohm 1.0}"] }]
} -match glob -result {{design file * lacks 'pad_wiring'} {design file *: pad_wiring '*' does not give exactly series_chain_ohm and shunt_arm_ohm} {design file *: pad_wiring '*' does not give exactly series_chain_ohm and shunt_arm_ohm} {design file *: pad_wiring shunt_arm_ohm '-0.5' is not a number of 0 or more} {design file *: pad_wiring series_chain_ohm 'some' is not a number of 0 or more}}

test choose-schematic-basis-pad-wiring {the schematic basis has no pad wiring, so its stages are the schematic's} -body {
    set wired [dict replace $design pad_wiring {series_chain_ohm 9.0 shunt_arm_ohm 4.5}]
    dict get [gomatt::choose::schematic_basis $wired] pad_wiring
} -result {series_chain_ohm 0.0 shunt_arm_ohm 0.0}

test choose-design-fingers-whole {a finger count that is not whole fails} -body {
    input_fault { gomatt::design::read [design_case half_finger "set max_fingers 64" "set max_fingers 63.5"] }
} -match glob -result {design file *: max_fingers '63.5' is not a whole number}

# shared cascades

# every code's S parameters from its own cascade of sections
proc plain_code_s {stages fit tag design} {
    set matrices {}
    foreach stage $stages {
        foreach state {bypass attenuate} {
            dict set matrices [dict get $stage bit] $state [gomatt::stage::abcd $stage $state $fit $tag $design]
        }
    }
    set result {}
    for {set code 0} {$code < 1 << [llength [dict get $design bits]]} {incr code} {
        set sections [gomatt::choose::sections $stages $code $fit $tag $design $matrices]
        lappend result [gomatt::twoport::to_s [gomatt::twoport::cascade {*}$sections] [dict get $design z0]]
    }
    return $result
}

# three lossy stages of 1, 2 and 4 dB with switch capacitance and an extraction allowance
set three [dict replace $unit bits {1 2 4} extraction_pf 0.05 stage_wiring {port_ohm 0.4 port_ff 15.0}]
set lossy [ideal_fit ron 3.0 c_on 120 c_off_dg 40 c_off_ds 25 c_off_sg 40 g_on 20 g_off_dg 2]
set trio [lmap bit {1 2 4} {
    set stage [ideal_stage [lindex {pi tee bridged_t} [expr {$bit / 2}]] $bit]
    dict set stage bit $bit
}]

test choose-shared-cascade-same-bits {shared cascades equal each code's own, bit for bit, in two line orders} -body {
    set misses {}
    foreach order {{0 1 2} {2 0 1}} {
        set stages [lmap index $order {lindex $trio $index}]
        set shared [gomatt::choose::code_s $stages $lossy 2g5 $three]
        set plain [plain_code_s $stages $lossy 2g5 $three]
        if {$shared ne $plain} { lappend misses $order }
    }
    list [llength [gomatt::choose::code_s $trio $lossy 2g5 $three]] $misses
} -result {8 {}}

test choose-shared-cascade-fewer-stages {a bit without a stage leaves its codes as the codes without it} -body {
    set stages [list [lindex $trio 2] [lindex $trio 0]]
    set shared [gomatt::choose::code_s $stages $lossy 0g5 $three]
    list [expr {$shared eq [plain_code_s $stages $lossy 0g5 $three]}] \
        [expr {[lindex $shared 2] eq [lindex $shared 0]}] [expr {[lindex $shared 1] ne [lindex $shared 0]}]
} -result {1 1 1}

test choose-shared-cascade-stray-bit {a stage of a bit the design lacks fails} -body {
    set stray [dict replace [lindex $trio 1] bit 3]
    input_fault { gomatt::choose::code_s [list [lindex $trio 0] $stray] $lossy 2g5 $three }
} -result {bit 3 is not one of the design's bits}

# phase log

# fresh phases around a script, the counter left as found
proc phases_of {script} {
    set gomatt::choose::phases {}
    set counted $gomatt::choose::cascades
    uplevel 1 $script
    set gomatt::choose::cascades $counted
    return $gomatt::choose::phases
}

test choose-timed-nested {a phase inside another is taken off the outer one, time and count} -body {
    set phases [phases_of {
        gomatt::choose::timed outer {
            incr gomatt::choose::cascades 5
            gomatt::choose::timed inner {
                incr gomatt::choose::cascades 3
                after 50
            }
            after 5
        }
    }]
    lassign [dict get $phases outer] outer_microseconds outer_count
    lassign [dict get $phases inner] inner_microseconds inner_count
    list $outer_count $inner_count [expr {$inner_microseconds >= 50000}] \
        [expr {$outer_microseconds >= 5000 && $outer_microseconds < $inner_microseconds}]
} -result {5 3 1 1}

test choose-timed-adds {a phase run twice adds both counts, and gives back its script's result} -body {
    set results {}
    set phases [phases_of {
        lappend results [gomatt::choose::timed search { incr gomatt::choose::cascades 2; expr {6 * 7} }]
        lappend results [gomatt::choose::timed search { incr gomatt::choose::cascades 3; list done }]
    }]
    list $results [lindex [dict get $phases search] 1]
} -result {{42 done} 5}

test choose-timed-error {a failing phase is still counted and its input fault passes through} -body {
    set phases [phases_of {
        set message [input_fault { gomatt::choose::timed trim { incr gomatt::choose::cascades 4; gomatt::fail "no line" } }]
    }]
    list $message [lindex [dict get $phases trim] 1] $gomatt::choose::phase
} -result {{no line} 4 {}}

test choose-phase-log {one line a phase in the order asked, seconds to 10 ms} -body {
    gomatt::choose::phase_log {search {2254999 96} candidates {1500000 0}} {candidates search}
} -result {{gomatt: candidates 1.50 s, 0 cascade evaluations} {gomatt: search 2.25 s, 96 cascade evaluations}}

test choose-phase-log-missing {a phase the sizing never ran fails} -body {
    input_fault { gomatt::choose::phase_log {search {1 0}} {search trim} }
} -result {sizing has no phase 'trim'}

test choose-cascade-count {a cascade evaluation is one code at one corner and frequency} -body {
    set two [dict replace $unit bits {1 2}]
    set first [ideal_stage pi 1]
    set second [ideal_stage tee 2]
    set counted $gomatt::choose::cascades
    gomatt::choose::cascade_figures [list $first $second] [ideal_fit] $two {0g5 2g5}
    expr {$gomatt::choose::cascades - $counted}
} -result 8

cleanupTests
