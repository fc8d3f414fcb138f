source [file join [file dirname [info script]] helpers.tcl]

set root [file normalize [file dirname [info script]]/../..]
set design [unit_design [gomatt::design::read $root/design/step_attenuator.tcl]]
set library_case $cases/leakage_two_cells.lib
set decoder_cells [dict values $gomatt::write::decoder_cells]

# The ideal fit with the gate resistor a single bias unit of 10 Mohm and no
# body capacitance, so Yc = G = 0.1 uS exactly, and each switch's off figures
# made by a gate star of w Cx = x G and w Ct = t G at 1.5 GHz. Then
# k = j x / (1 + j t), g_off_dg = 2 |k|^2 G and c_off_ds = |k|^2 Ct.
# pairs in args: finger count and {x t}
proc follow_fit {args} {
    set fit [ideal_fit]
    dict set fit rppd_bias_unit_ohm 1e7
    set conductance 1e-7
    foreach {count star} $args {
        lassign $star x t
        foreach tag {0g5 1g5 2g5} {
            set scale [expr {[string map {g .} $tag] / 1.5}]
            set squared [expr {($x * $scale) ** 2 / (1 + ($t * $scale) ** 2)}]
            set total [expr {$t * $conductance / [gomatt::stage::omega 1g5]}]
            dict set fit switch $count g_off_dg $tag [expr {2 * $squared * $conductance * 1e6}]
            dict set fit switch $count g_off_ds $tag [expr {-$squared * $conductance * 1e6}]
            dict set fit switch $count c_off_ds $tag [expr {$squared * $total * 1e15}]
        }
    }
    return $fit
}

# |1 - k|^2 = (1 + (t - x)^2) / (1 + t^2) at the tone's x and t. Behind a
# shorted series switch and with open arms, each shunt drain sits at A / 2,
# so onset is at A = 2 Vc and P1dB = 10 log10((2 Vc)^2 / (8 x 50 ohm) / 1 mW).
proc hand_p1db {x t tag} {
    set scale [expr {[string map {g .} $tag] / 1.5}]
    set x [expr {$x * $scale}]
    set t [expr {$t * $scale}]
    set onset [expr {0.4 * sqrt((1 + $t ** 2) / (1 + ($t - $x) ** 2))}]
    expr {10 * log10((2 * $onset) ** 2 / 400.0 / 1e-3)}
}

proc stage_with {type loss args} {
    dict merge [ideal_stage $type $loss] [dict create {*}$args]
}

# one Liberty case with some text replaced
proc library_variant {name args} {
    set file [open $::library_case]
    set text [read $file]
    close $file
    foreach {old new} $args {
        if {[string first $old $text] < 0} { error "library case has no '$old'" }
        set text [string map [list $old $new] $text]
    }
    makeFile $text $name.lib
}

# gate following

test block-follow-hand {x = 0.4 and t = 1 at 1.5 GHz: k = 0.2 + 0.2j, Vc = 0.4 / sqrt(0.68) = 0.48507 V} -body {
    # k = 0.4j / (1 + j) = 0.4j (1 - j) / 2; |1 - k| = |0.8 - 0.2j| = 0.82462
    set k [gomatt::block::gate_follow [follow_fit 1 {0.4 1.0}] 1 1 1g5]
    list [near [::math::complexnumbers::real $k] 0.2 1e-9] [near [::math::complexnumbers::imag $k] 0.2 1e-9] \
        [near [gomatt::block::onset $k 0.4] 0.485071 1e-6]
} -result {1 1 1}

test block-follow-tones {the same star at 0.5 and 2.5 GHz: k = 0.04 + 0.12j and 0.29412 + 0.17647j} -body {
    # x and t scale with frequency: j x / (1 + j t) at x = 0.13333, t = 0.33333 and at x = 0.66667, t = 1.66667
    set fit [follow_fit 1 {0.4 1.0}]
    lmap tag {0g5 2g5} {
        set k [gomatt::block::gate_follow $fit 1 1 $tag]
        format "%.5f %.5f" [::math::complexnumbers::real $k] [::math::complexnumbers::imag $k]
    }
} -result {{0.04000 0.12000} {0.29412 0.17647}}

test block-follow-longer-chain {a chain of four units in the stage follows the drain more closely than the swept one} -body {
    # G falls to a quarter, so k = 0.4j / (0.25 + j) = (0.4 + 0.1j) / 1.0625 = 0.37647 + 0.09412j
    set k [gomatt::block::gate_follow [follow_fit 1 {0.4 1.0}] 1 4 1g5]
    list [near [::math::complexnumbers::real $k] 0.376471 1e-6] [near [::math::complexnumbers::imag $k] 0.094118 1e-6]
} -result {1 1}

test block-follow-no-body {no gate-body capacitance, t = 2 x, is read} -body {
    set k [gomatt::block::gate_follow [follow_fit 1 {0.5 1.0}] 1 1 1g5]
    # 0.5j / (1 + j) = 0.25 + 0.25j
    list [near [::math::complexnumbers::real $k] 0.25 1e-9] [near [::math::complexnumbers::imag $k] 0.25 1e-9]
} -result {1 1}

test block-follow-negative-body {a star with t just under 2 x fails, as its gate-body capacitance is below 0} -body {
    input_fault { gomatt::block::gate_follow [follow_fit 1 {0.5 0.995}] 1 1 1g5 }
} -match glob -result {block: the off figures at 1 fingers give Ct * fF below twice Cx * fF at 0g5}

test block-follow-past-limit {a g_off_dg giving |k| of a half or more fails} -body {
    set fit [follow_fit 1 {0.4 1.0}]
    dict set fit switch 1 g_off_dg 1g5 0.05
    input_fault { gomatt::block::gate_follow $fit 1 1 1g5 }
} -result {block: g_off_dg of 0.05 uS at 1 fingers and 1g5 gives |k| squared 0.25, not between 0 and 0.25}

test block-follow-no-loss {a g_off_dg of 0 fails} -body {
    set fit [follow_fit 1 {0.4 1.0}]
    dict set fit switch 1 g_off_dg 0g5 0.0
    input_fault { gomatt::block::gate_follow $fit 1 1 1g5 }
} -result {block: g_off_dg of 0.0 uS at 1 fingers and 0g5 gives |k| squared 0, not between 0 and 0.25}

test block-follow-flat {g_off_dg the same at every tag fails, as Ct cannot be found} -body {
    set fit [follow_fit 1 {0.4 1.0}]
    foreach tag {0g5 2g5} { dict set fit switch 1 g_off_dg $tag [dict get $fit switch 1 g_off_dg 1g5] }
    input_fault { gomatt::block::gate_follow $fit 1 1 1g5 }
} -result {block: g_off_dg at 1 fingers does not change over the band, so the gate's capacitance cannot be found}

# The fit of follow_fit's chain, G = 0.1 uS, with |k|^2 given at 0.5, 1.5 and
# 2.5 GHz and Ct = 4 G / w at 0.5 GHz
proc squares_fit {squares} {
    set fit [ideal_fit]
    dict set fit rppd_bias_unit_ohm 1e7
    set total [expr {4e-7 / [gomatt::stage::omega 0g5]}]
    foreach tag {0g5 1g5 2g5} squared $squares {
        dict set fit switch 1 g_off_dg $tag [expr {$squared * 2 * 1e-7 / 1e-6}]
        dict set fit switch 1 c_off_ds $tag [expr {$squared * $total * 1e15}]
    }
    return $fit
}

# |k|^2 of 1e9 and 1e9 + 1 times 2^-33 differ by exactly 1e-9 of the lesser in
# floating point, and the g_off_dg that give them are read back exactly.
set least [expr {1e9 * 2.0 ** -33}]
set edge [expr {(1e9 + 1) * 2.0 ** -33}]

test block-follow-flat-edge {|k|^2 changing by exactly 1e-9 of its least over the band fails, the greater first or last} -body {
    list [expr {$edge - $least == 1e-9 * $least}] \
        [input_fault { gomatt::block::gate_follow [squares_fit [list $edge $least $least]] 1 1 1g5 }] \
        [input_fault { gomatt::block::gate_follow [squares_fit [list $least $least $edge]] 1 1 1g5 }]
} -result {1 {block: g_off_dg at 1 fingers does not change over the band, so the gate's capacitance cannot be found} {block: g_off_dg at 1 fingers does not change over the band, so the gate's capacitance cannot be found}}

test block-follow-flat-past {|k|^2 changing by a step more than 1e-9 of its least gives k, the greater first or last} -body {
    set past [expr {(1e9 + 2) * 2.0 ** -33}]
    lmap squares [list [list $past $least $least] [list $least $least $past]] {
        format %.6f [::math::complexnumbers::mod [gomatt::block::gate_follow [squares_fit $squares] 1 1 1g5]]
    }
} -result {0.341197 0.341197}

test block-follow-swept-chain {with its own chain, the real fit's |k|^2 is g_off_dg / 2 Re(Yc) at every corner and tag} -body {
    set fits [gomatt::read_text $root/build/sizing/step_attenuator.devices.tcl "device fits"]
    set misses {}
    foreach corner {typical slow_hot fast_cold} {
        set fit [dict get $fits $corner]
        foreach count {3 14} {
            set units [dict get $fit switch $count gate_units]
            foreach tag {0g5 1g5 2g5} {
                set k [gomatt::block::gate_follow $fit $count $units $tag]
                set expected [expr {[dict get $fit switch $count g_off_dg $tag] * 0.5e-6
                    / [::math::complexnumbers::real [gomatt::block::chain_y $fit $units $tag]]}]
                if {![near [::math::complexnumbers::mod $k] [expr {sqrt($expected)}] 1e-9]} { lappend misses "$corner $count $tag" }
            }
        }
    }
    return $misses
} -result {}

test block-onset-greater-side {Vc takes the greater of |k| and |1 - k|, either way round} -body {
    list [near [gomatt::block::onset {0.25 0.0} 0.3] 0.4 1e-12] [near [gomatt::block::onset {0.75 0.0} 0.3] 0.4 1e-12]
} -result {1 1}

# swings and P1dB

test block-swing-unknown-bit {a stage of a bit the design does not have fails} -body {
    input_fault { gomatt::block::shunt_swings [list [ideal_stage pi 6]] [ideal_fit] 1g5 $design }
} -result {bit 6 is not one of the design's bits}

test block-swing-pi-open {series switch open: pi arms at (50 + Rs) / (100 + Rs) and 50 / (100 + Rs) of A} -body {
    set stage [ideal_stage pi 8]
    set series [expr {[lindex [dict get $stage resistors r_series] 0 0] / 1000.0}]
    set swings [gomatt::block::shunt_swings [list $stage] [ideal_fit ron 1e12] 1g5 $design]
    lmap swing $swings {
        lassign $swing each node volts
        set expected [expr {$node eq "a" ? (50 + $series) / (100 + $series) : 50 / (100 + $series)}]
        list $node [near [::math::complexnumbers::mod $volts] $expected 1e-9]
    }
} -result {{a 1} {b 1}}

test block-swing-pi-arm-left-out {a pi arm left out has no swing, and the other keeps its own} -body {
    set stage [ideal_stage pi 8]
    set series [expr {[lindex [dict get $stage resistors r_series] 0 0] / 1000.0}]
    lmap open {a b} {
        set swings [gomatt::block::shunt_swings [list [dict replace $stage open_arms $open]] [ideal_fit ron 1e12] 1g5 $design]
        lmap swing $swings {
            lassign $swing each node volts
            set expected [expr {$node eq "a" ? (50 + $series) / (100 + $series) : 50 / (100 + $series)}]
            list $node [near [::math::complexnumbers::mod $volts] $expected 1e-9]
        }
    }
} -result {{{b 1}} {{a 1}}}

test block-swing-middle-open {series switch open: the middle of a tee or bridged tee sits at A / 2} -body {
    lmap type {tee bridged_t} {
        set swings [gomatt::block::shunt_swings [list [ideal_stage $type 8]] [ideal_fit ron 1e12] 1g5 $design]
        lassign [lindex $swings 0] each node volts
        list $type [llength $swings] $node [near [::math::complexnumbers::mod $volts] 0.5 1e-9]
    }
} -result {{tee 1 middle 1} {bridged_t 1 middle 1}}

test block-p1db-hand {one 1 dB pi, x = 0.4 and t = 1: onset at 0.5 GHz, A = 2 x 0.41345 V, 2.3284 dBm} -body {
    # at 0.5 GHz k = 0.04 + 0.12j, |1 - k| = sqrt(0.936) = 0.96747 and
    # Vc = 0.41345 V, the least of the three tones (0.48507 V at 1.5 GHz,
    # 0.54975 V at 2.5 GHz). P = (0.82690 V)^2 / 400 ohm = 1.7094 mW. The open
    # arms, under 2 nS at 0.5 GHz behind 870 ohm, move it by under 1e-4 dB.
    set result [gomatt::block::input_p1db [list [ideal_stage pi 1]] [follow_fit 1 {0.4 1.0}] $design]
    list [near [dict get $result dbm] 2.32843 1e-3] [near [dict get $result dbm] [hand_p1db 0.4 1.0 0g5] 1e-3] \
        [dict get $result bit] [dict get $result node] [dict get $result tag]
} -result {1 1 1 a 0g5}

test block-p1db-tone-order {the worst tone is taken when it comes first or last} -body {
    set fit [follow_fit 1 {0.4 1.0}]
    lmap tags {{0g5 2g5} {2g5 0g5}} {
        set result [gomatt::block::input_p1db [list [ideal_stage pi 1]] $fit $design $tags]
        list [near [dict get $result dbm] [hand_p1db 0.4 1.0 0g5] 1e-3] [dict get $result tag]
    }
} -result {{1 0g5} {1 0g5}}

test block-p1db-stage-order {the worst stage is taken first or last along the line} -body {
    # the 2 dB stage's 2-finger shunt switches follow less (x = 0.2), so they start first
    set fit [follow_fit 1 {0.4 1.0} 2 {0.2 1.0}]
    set one [ideal_stage pi 1]
    set two [stage_with pi 2 shunt_fingers 2]
    lmap stages [list [list $one $two] [list $two $one]] {
        set result [gomatt::block::input_p1db $stages $fit $design]
        list [near [dict get $result dbm] [hand_p1db 0.2 1.0 0g5] 1e-3] [dict get $result bit]
    }
} -result {{1 2} {1 2}}

test block-p1db-stage-differs {the two stages' figures differ by more than the tolerance} -body {
    expr {[hand_p1db 0.4 1.0 0g5] - [hand_p1db 0.2 1.0 0g5] > 0.1}
} -result 1

# settling

test block-settling-order {the slowest stage is taken first or last along the line} -body {
    # ideal switches, so no loss error: each gate settles when a falling gate
    # passes Vt, tau ln(1.2 / 0.4) with tau = 1 kohm x C gate
    set fit [ideal_fit]
    dict set fit switch 1 c_gate 1000.0
    dict set fit switch 2 c_gate 3000.0
    set fast [ideal_stage pi 1]
    set slow [stage_with pi 2 series_fingers 2]
    lmap stages [list [list $fast $slow] [list $slow $fast]] {
        near [gomatt::block::settling $stages $fit $design 1.2] [expr {3 * log(3)}] 1e-6
    }
} -result {1 1}

test block-settling-same-as-stage {the block's figure is the stage's own} -body {
    set fit [ideal_fit]
    dict set fit switch 1 c_gate 1000.0
    set stage [ideal_stage pi 1]
    expr {[gomatt::block::settling [list $stage] $fit $design 1.2] == [gomatt::stage::settling $stage $fit $design 1.2]}
} -result 1

test block-settling-none {no stages fail} -body {
    input_fault { gomatt::block::settling {} [ideal_fit] $design 1.2 }
} -result {block: no stages}

# Liberty and decoder leakage

test block-decoder-hand {case library, 5 bits: greatest is every bit set with enable high, 5 x 41 pW over 0.5 V} -body {
    # enable high, bit set: nor2b A*B_N 40 + and2 A&B 1 = 41 pW a bit, against 22
    # clear; enable low gives 33 and 14. 205 pW / 0.5 V = 410 pA
    set library [gomatt::liberty::read $library_case $decoder_cells]
    near [gomatt::block::decoder_current $library 5] 4.1e-4 1e-12
} -result 1

test block-decoder-first-state {the greatest state is taken when it is the first, code 0 with enable high} -body {
    # nor2b !A*B_N raised to 100: 102 pW a bit for code 0, enable high
    set library [gomatt::liberty::read [library_variant first "value : 20;" "value : 100;"] $decoder_cells]
    near [gomatt::block::decoder_current $library 2] [expr {2 * 102 * 1e-12 / 0.5 * 1e6}] 1e-12
} -result 1

test block-decoder-last-state {the greatest state is taken when it is the last, code 3 with enable low} -body {
    # nor2b A*!B_N raised to 100: 103 pW a bit for code 3, enable low
    set library [gomatt::liberty::read [library_variant last "value : 30;" "value : 100;"] $decoder_cells]
    near [gomatt::block::decoder_current $library 2] [expr {2 * 103 * 1e-12 / 0.5 * 1e6}] 1e-12
} -result 1

test block-decoder-unit {a unit of 1nW scales every value by 1000} -body {
    set library [gomatt::liberty::read [library_variant nanowatt {"1pW"} {"1nW"}] $decoder_cells]
    near [gomatt::block::decoder_current $library 5] 0.41 1e-9
} -result 1

test block-decoder-kit {kit typical library, 5 bits: 5 x (166.694 + 177.219) pW over 1.2 V} -body {
    # enable high and every bit set; the other states are 287.118, 226.100
    # and 214.342 pW a bit
    set path [gomatt::block::liberty_path [gomatt::design::read $root/design/step_attenuator.tcl] typical]
    set library [gomatt::liberty::read $path $decoder_cells]
    list [dict get $library nom_voltage] [near [gomatt::block::decoder_current $library 5] [expr {5 * 343.913e-12 / 1.2 * 1e6}] 1e-12]
} -result {1.2 1}

test block-liberty-nokit {a kit that is not on this machine leaves its Liberty unread} -body {
    set path [gomatt::block::liberty_path [dict replace $design kit nokit] typical]
    input_fault { gomatt::liberty::read $path $decoder_cells }
} -match glob -result {liberty file */nokit/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib cannot be read}

test block-liberty-no-corner {a corner the design gives no library for fails} -body {
    input_fault { gomatt::block::liberty_path $design slow_cold }
} -result {block: decoder_liberty gives no library for corner slow_cold}

test block-liberty-no-map {a design without decoder_liberty fails} -body {
    input_fault { gomatt::block::liberty_path [dict remove $design decoder_liberty] typical }
} -result {block: design lacks 'decoder_liberty'}

test block-liberty-missing-cell {a library without a decoder cell fails naming it} -body {
    input_fault { gomatt::liberty::read [library_variant no_and2 "cell (sg13g2_and2_1)" "cell (sg13g2_and2_2)"] $decoder_cells }
} -match glob -result {liberty file *no_and2.lib has no cell sg13g2_and2_1}

test block-liberty-no-unit {a library without leakage_power_unit fails} -body {
    input_fault { gomatt::liberty::read [library_variant no_unit {leakage_power_unit : "1pW";} ""] $decoder_cells }
} -match glob -result {liberty file *no_unit.lib has no leakage_power_unit line}

test block-liberty-bad-unit {a leakage unit that is not a power fails} -body {
    input_fault { gomatt::liberty::read [library_variant volt_unit {"1pW"} {"1pV"}] $decoder_cells }
} -match glob -result {liberty file *volt_unit.lib: leakage_power_unit '1pV' is not a power unit}

test block-liberty-no-voltage {a library without nom_voltage fails} -body {
    input_fault { gomatt::liberty::read [library_variant no_voltage "nom_voltage : 0.5;" ""] $decoder_cells }
} -match glob -result {liberty file *no_voltage.lib has no nom_voltage line}

test block-liberty-garbled-value {a garbled leakage value fails naming the cell} -body {
    input_fault { gomatt::liberty::read [library_variant garbled "value : 30;" "value : 3O;"] $decoder_cells }
} -match glob -result {liberty file *garbled.lib: cell sg13g2_nor2b_1 leakage value '3O' is not a number of 0 or more}

test block-liberty-no-when {a leakage group without a condition fails} -body {
    input_fault { gomatt::liberty::read [library_variant no_when {when : "A&B";} ""] $decoder_cells }
} -match glob -result {liberty file *no_when.lib: cell sg13g2_and2_1 has a leakage group without 'when'}

test block-liberty-no-match {a state no leakage group matches fails naming the state} -body {
    set library [gomatt::liberty::read [library_variant no_match {"A&B"} {"A&!B&B"}] $decoder_cells]
    input_fault { gomatt::block::decoder_current $library 5 }
} -result {liberty: no leakage group of sg13g2_and2_1 matches A=1 B=1}

test block-liberty-two-matches {a state two leakage groups match fails} -body {
    set library [gomatt::liberty::read [library_variant two_match {"!A&B"} {"B"}] $decoder_cells]
    input_fault { gomatt::block::decoder_current $library 5 }
} -result {liberty: more than one leakage group of sg13g2_and2_1 matches A=1 B=1}

test block-liberty-unknown-pin {a condition on a pin the decoder does not drive fails} -body {
    input_fault { gomatt::liberty::holds "A*C" {A 1 B 1} }
} -result {liberty: when 'A*C' names pin C, which is not driven}

test block-liberty-conditions {conditions with !, *, &, +, | and parentheses} -body {
    lmap condition {"!A*B" "A&B" "!(A+B)" "A|!B" "(A*!B)+(!A*B)"} {
        gomatt::liberty::holds $condition {A 1 B 0}
    }
} -result {0 0 0 1 1}

# command line

proc gomatt_cli {args} {
    set status [catch {exec tclsh $::root/tool/gomatt {*}$args 2>@1} output]
    list $status [string trimright [string map {"child process exited abnormally" ""} $output]]
}

test block-cli-table {predict-block writes a row for every order corner and figure, and its report} -body {
    foreach file {devices params} {
        if {![file readable $root/build/sizing/step_attenuator.$file.tcl]} { error "no step_attenuator.$file.tcl: run make sizing" }
    }
    set folder [makeDirectory block_cli]
    lassign [gomatt_cli predict-block $root/design/step_attenuator.tcl $root/build/sizing/step_attenuator.devices.tcl \
        $root/build/sizing/step_attenuator.params.tcl $folder/block.tsv] status output
    set file [open $folder/block.tsv]
    set lines [split [string trimright [read $file] \n] \n]
    close $file
    set rows [lmap line [lrange $lines 1 end] {lrange [split $line \t] 0 1}]
    set numbers [lmap line [lrange $lines 1 end] {gomatt::is_finite [lindex [split $line \t] 2]}]
    list $status $output [lindex $lines 0] $rows [lsort -unique $numbers] [lsort [glob -tails -directory $folder *]]
} -result [list 0 {} "corner\tfigure\tvalue" \
    {{typical settling_ns} {typical input_p1db_dbm} {typical decoder_current_ua} {slow_hot settling_ns} {slow_hot input_p1db_dbm} {slow_hot decoder_current_ua} {fast_cold settling_ns} {fast_cold input_p1db_dbm} {fast_cold decoder_current_ua}} \
    1 {block.tsv block_model.md}]

test block-cli-no-library {a design without decoder_liberty fails and writes nothing} -body {
    set folder [makeDirectory block_cli_none]
    lassign [gomatt_cli predict-block $cases/two_bit_override.tcl $root/build/sizing/step_attenuator.devices.tcl \
        $root/build/sizing/step_attenuator.params.tcl $folder/block.tsv] status output
    list $status $output [glob -nocomplain -directory $folder *]
} -result {1 {gomatt: block: design lacks 'decoder_liberty'} {}}

test block-cli-missing-library {a Liberty file that is not there fails naming it and writes nothing} -body {
    set file [open $root/design/step_attenuator.tcl]
    set text [read $file]
    close $file
    set old sg13g2_stdcell_slow_1p08V_125C.lib
    if {[string first $old $text] < 0} { error "design file has no $old" }
    set design_file [makeFile [string map [list $old nosuch.lib] $text] missing_library.tcl]
    set folder [makeDirectory block_cli_missing]
    lassign [gomatt_cli predict-block $design_file $root/build/sizing/step_attenuator.devices.tcl \
        $root/build/sizing/step_attenuator.params.tcl $folder/block.tsv] status output
    list $status $output [glob -nocomplain -directory $folder *]
} -match glob -result {1 {gomatt: liberty file */libs.ref/sg13g2_stdcell/lib/nosuch.lib cannot be read} {}}

test block-cli-corners {predict-corners writes every figure at every corner of the fits, in the tool's order} -body {
    foreach file {devices params} {
        if {![file readable $root/build/sizing/step_attenuator.$file.tcl]} { error "no step_attenuator.$file.tcl: run make sizing" }
    }
    set folder [makeDirectory block_corners]
    lassign [gomatt_cli predict-corners $root/design/step_attenuator.tcl $root/build/sizing/step_attenuator.devices.tcl \
        $root/build/sizing/step_attenuator.params.tcl $folder/corners.tsv] status output
    set file [open $folder/corners.tsv]
    set lines [split [string trimright [read $file] \n] \n]
    close $file
    set rows [lmap line [lrange $lines 2 end] {split $line \t}]
    set corners [lsort -unique [lmap row $rows {lindex $row 0}]]
    set figures [lsort -unique [lmap row $rows {lindex $row 1}]]
    set numbers [lsort -unique [lmap row $rows {gomatt::is_finite [lindex $row 2]}]]
    set codes [lsort -unique [lmap row $rows {expr {[lindex $row 3] eq "-" || [string is integer -strict [lindex $row 3]]}}]]
    list $status $output [string match "# gomatt prediction at every corner*" [lindex $lines 0]] [lindex $lines 1] \
        [expr {[llength $rows] == 8 * [llength [gomatt::device::corner_names]]}] \
        [expr {$corners eq [lsort [gomatt::device::corner_names]]}] $figures $numbers $codes
} -result [list 0 {} 1 "corner\tfigure\tvalue\tcode\tfrequency_ghz" 1 1 \
    {input_p1db_dbm input_return_loss_db insertion_loss_db output_return_loss_db phase_spread_deg settling_ns state_error_db state_error_rms_db} 1 1]

test block-corners-order {the table lists typical before slow_hot_low whatever the fits' order} -body {
    set fits [gomatt::read_text $root/build/sizing/step_attenuator.devices.tcl "device fits"]
    set params [gomatt::bench::read_params $root/build/sizing/step_attenuator.params.tcl]
    set two [dict create slow_hot_low [dict get $fits slow_hot_low] typical [dict get $fits typical]]
    set table [gomatt::block::corners [dict get $params stages] $two $design]
    set lines [lrange [split [string trimright $table \n] \n] 1 end]
    list [lindex [split [lindex $lines 0] \t] 0] [lindex [split [lindex $lines end] \t] 0] [llength $lines]
} -result {typical slow_hot_low 16}

test block-corners-none {fits of no corner the tool knows fail} -body {
    set fits [gomatt::read_text $root/build/sizing/step_attenuator.devices.tcl "device fits"]
    set params [gomatt::bench::read_params $root/build/sizing/step_attenuator.params.tcl]
    input_fault { gomatt::block::corners [dict get $params stages] [dict create nokit_corner [dict get $fits typical]] $design }
} -result {block: the device fits hold none of the tool's corners}

test block-cli-corners-bad-params {a garbled params file fails and writes nothing} -body {
    set params_file [makeFile "order \"1 2" garbled.params.tcl]
    set folder [makeDirectory block_corners_bad]
    lassign [gomatt_cli predict-corners $root/design/step_attenuator.tcl $root/build/sizing/step_attenuator.devices.tcl \
        $params_file $folder/corners.tsv] status output
    list $status [expr {$output ne ""}] [glob -nocomplain -directory $folder *]
} -result {1 1 {}}

cleanupTests
