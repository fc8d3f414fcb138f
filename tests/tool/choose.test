source [file join [file dirname [info script]] helpers.tcl]

set design [gomatt::design::read [file normalize [file dirname [info script]]/../../design/step_attenuator.tcl]]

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

# A fit with near-ideal switches: no capacitance, 1 uohm on, and a 1 mohm rppd unit
# so that resistors are exact to 0.5 mohm
proc ideal_fit {} {
    set fit [dict create ron_ohm_um 1e-6 rppd_unit_ohm 0.001 rppd_unit_c_sub_ff {0g5 0 1g5 0 2g5 0}]
    foreach name {c_on c_off_dg c_off_ds} {
        dict set fit ${name}_ff {0g5 0 1g5 0 2g5 0}
        dict set fit ${name}_ff_um {0g5 0 1g5 0 2g5 0}
    }
    return $fit
}

proc ideal_stage {type loss} {
    set resistors {}
    dict for {name value} [gomatt::pad::values $type $loss 50] {
        dict set resistors $name [list [list [expr {round($value * 1000)}] 1]]
    }
    dict create type $type bit $loss pad_loss $loss ksw 0.25 series_fingers 1 shunt_fingers 1 resistors $resistors
}

foreach type {pi tee bridged_t} {
    test choose-stage-ideal-$type "$type stage with ideal switches is the ideal pad" -body {
        set figures [gomatt::stage::figures [ideal_stage $type 6] attenuate [ideal_fit] 2g5 $design]
        set bypass [gomatt::stage::figures [ideal_stage $type 6] bypass [ideal_fit] 2g5 $design]
        list [near [dict get $figures loss] 6.0 1e-4] [expr {[dict get $figures return_in] > 60}] \
             [near [dict get $bypass loss] 0.0 1e-4]
    } -result {1 1 1}
}

test choose-stage-missing-fit {a fit without a figure fails} -body {
    set fit [dict remove [ideal_fit] c_off_ds_ff_um]
    input_fault { gomatt::stage::figures [ideal_stage pi 6] bypass $fit 2g5 $design }
} -result {stage: device fit lacks 'c_off_ds_ff_um'}

test choose-stage-garbled-fit {a fit figure that is not a number fails} -body {
    set fit [ideal_fit]
    dict set fit ron_ohm_um abc
    input_fault { gomatt::stage::figures [ideal_stage pi 6] bypass $fit 2g5 $design }
} -result {stage: device figure 'ron_ohm_um' is 'abc'}

test choose-stage-check-fit {check_fit names a missing figure} -body {
    input_fault { gomatt::stage::check_fit [dict remove [ideal_fit] rppd_unit_ohm] }
} -result {stage: device fit lacks 'rppd_unit_ohm'}

test choose-quantise {50 ohm from 293.45 ohm units within 0.5%, with the fewest units} -body {
    set groups [gomatt::stage::quantise 50 293.45 64]
    set ohm [dict get [gomatt::stage::resistor {rppd_unit_ohm 293.45 rppd_unit_c_sub_ff 1} $groups 1g5] ohm]
    list [expr {abs($ohm / 50 - 1) <= 0.005}] [gomatt::stage::units $groups]
} -result {1 46}

test choose-quantise-out-of-reach {a value past 64 units takes the nearest build} -body {
    gomatt::stage::quantise 2 293.45 64
} -result {{1 64}}

# by hand: a pi stage at slow_hot-like figures, one 10-finger series switch on
# (0.5 fF/um over 50 um), two 2-finger shunt switches off (0.25 + 0.2 fF/um over 10 um),
# and 3 + 2 x 4 rppd units of 0.75 fF
test choose-inventory-hand {capacitance inventory against a hand sum} -body {
    set fit [dict create ron_ohm_um 600 rppd_unit_ohm 300 rppd_unit_c_sub_ff {2g5 0.75}]
    foreach {name slope} {c_on 0.5 c_off_dg 0.25 c_off_ds 0.2} {
        dict set fit ${name}_ff {2g5 0}
        dict set fit ${name}_ff_um [list 2g5 $slope]
    }
    set stage [dict create type pi bit 16 series_fingers 10 shunt_fingers 2 \
        resistors {r_series {{3 1}} r_shunt {{2 2}}}]
    set unity [dict create {*}$design layout_factor {c_on 1 c_off_dg 1 c_off_ds 1} extraction_pf 0.1]
    set inventory [gomatt::choose::inventory [list $stage] $fit $unity]
    # 25 fF + 2 x 4.5 fF + 11 x 0.75 fF + 100 fF = 142.25 fF
    format %.5f [dict get $inventory total_pf]
} -result 0.14225

test choose-override-honoured {an override replaces the switch sizes} -body {
    set stage [ideal_stage pi 6]
    set overridden [dict create {*}$design override {6 {series_fingers 3}}]
    dict get [lindex [gomatt::choose::apply_overrides [list $stage] $overridden [ideal_fit]] 0] series_fingers
} -result 3

test choose-override-bad-key {an override of an unknown key fails} -body {
    set overridden [dict create {*}$design override {6 {width 3}}]
    input_fault { gomatt::choose::apply_overrides [list [ideal_stage pi 6]] $overridden [ideal_fit] }
} -result {bit 6: override 'width' is not series_fingers or shunt_fingers}

test choose-override-bad-value {an override of 0 fingers fails} -body {
    set overridden [dict create {*}$design override {6 {series_fingers 0}}]
    input_fault { gomatt::choose::apply_overrides [list [ideal_stage pi 6]] $overridden [ideal_fit] }
} -result {bit 6: override series_fingers '0' is not a whole number above 0}

test choose-broken-just-past {a state error 0.01 dB past its budget is listed} -body {
    set figures {insertion_loss 3.0 input_return_loss 12.0 output_return_loss 12.0 state_error 1.21}
    gomatt::choose::broken [dict create typical $figures] {total_pf 0.5} $design
} -result {{state_error at typical: 1.210 dB against at most 1.200 dB}}

test choose-broken-capacitance {0.81 pF against 0.8 pF is listed} -body {
    set figures {insertion_loss 3.0 input_return_loss 12.0 output_return_loss 12.0 state_error 1.0}
    gomatt::choose::broken [dict create typical $figures] {total_pf 0.81} $design
} -result {{capacitance at slow_hot: 0.810 pF against at most 0.800 pF}}

test choose-least-margin-both-orders {least margin over two corners, unequal, in both orders} -body {
    set good {insertion_loss 3.0 input_return_loss 12.0 output_return_loss 12.0 state_error 0.5}
    set poor {insertion_loss 3.0 input_return_loss 10.3 output_return_loss 12.0 state_error 0.5}
    list [format %.2f [gomatt::choose::least_margin [dict create a $good b $poor] {total_pf 0.5} $design]] \
         [format %.2f [gomatt::choose::least_margin [dict create b $poor a $good] {total_pf 0.5} $design]]
} -result {0.30 0.30}

test choose-design-missing {a design file without a setting fails} -body {
    set path [makeFile "set kit ihp-sg13g2\nset z0 50\n" missing_settings.tcl]
    input_fault { gomatt::design::read $path }
} -match glob -result {design file * lacks *}

test choose-design-unknown {a design file with an unknown setting fails} -body {
    set path [makeFile "set colour blue\n" unknown_setting.tcl]
    input_fault { gomatt::design::read $path }
} -match glob -result {design file *: 'colour' is not a design setting}

test choose-design-nokit {a design file naming a kit not on this machine fails} -body {
    set file [open [file normalize [file dirname [info script]]/../../design/step_attenuator.tcl]]
    set text [string map {"set kit ihp-sg13g2" "set kit nokit"} [read $file]]
    close $file
    input_fault { gomatt::design::read [makeFile $text nokit.tcl] }
} -match glob -result {kit 'nokit' is not known*}

test choose-design-bad-bit {a design file with a 0 dB bit fails naming the bit} -body {
    set file [open [file normalize [file dirname [info script]]/../../design/step_attenuator.tcl]]
    set text [string map {"set bits {1 2 4 8 16}" "set bits {1 2 0 8 16}"} [read $file]]
    close $file
    input_fault { gomatt::design::read [makeFile $text zero_bit.tcl] }
} -match glob -result {bit 2: loss '0' is not a finite number*}

cleanupTests
