# Choice of pad, K_SW, series width and order for each bit
namespace eval gomatt::choose {
    namespace path ::gomatt::twoport
    variable tags {0g5 1g5 2g5}
}

# A figure meets a limit of sense max (at most) or min (at least)
proc gomatt::choose::meets {value limit sense} {
    switch -- $sense {
        max { expr {$value <= $limit} }
        min { expr {$value >= $limit} }
        default { gomatt::fail "budget sense '$sense' is not max or min" }
    }
}

# Index of the greatest (max) or least (min) of a list, the first on a tie
proc gomatt::choose::pick {values sense} {
    if {![llength $values]} { gomatt::fail "nothing to pick from" }
    set best 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        set value [lindex $values $index]
        set held [lindex $values $best]
        if {($sense eq "max" && $value > $held) || ($sense eq "min" && $value < $held)} {
            set best $index
        }
    }
    return $best
}

# Worst figures of a stage alone over corners and band
proc gomatt::choose::stage_figures {stage fits design} {
    variable tags
    set bypass_loss 0.0
    set step_error 0.0
    set return_loss 1e9
    foreach corner [dict get $design budget_corners] {
        set fit [dict get $fits $corner]
        foreach tag $tags {
            set bypass [gomatt::stage::figures $stage bypass $fit $tag $design]
            set attenuate [gomatt::stage::figures $stage attenuate $fit $tag $design]
            set bypass_loss [expr {max($bypass_loss, [dict get $bypass loss])}]
            set error [expr {[dict get $attenuate loss] - [dict get $bypass loss] - [dict get $stage bit]}]
            set step_error [expr {max($step_error, abs($error))}]
            foreach figures [list $bypass $attenuate] {
                set return_loss [expr {min($return_loss, [dict get $figures return_in], [dict get $figures return_out])}]
            }
        }
    }
    dict create bypass_loss $bypass_loss step_error $step_error return_loss $return_loss
}

# Every candidate of one bit with its figures and verdict, best first
proc gomatt::choose::candidates {bit fits design} {
    set typical [dict get $fits typical]
    set spread_fits [lmap corner [dict get $design budget_corners] {dict get $fits $corner}]
    set share [dict get $design stage_error_db $bit]
    set return_share [dict get $design stage_return_loss_db]
    set capacitance_share [dict get $design stage_capacitance_pf $bit]
    set rows {}
    foreach type [dict get $design pads] {
        foreach ksw [dict get $design ksw_grid] {
            foreach fingers [dict get $design series_fingers_grid] {
                set row [dict create type $type ksw $ksw series_fingers $fingers]
                if {[catch {gomatt::stage::build $type $bit $ksw $fingers $design $typical $spread_fits} stage options]} {
                    if {[dict get $options -errorcode] ne {GOMATT INPUT}} { return -options $options $stage }
                    dict set row verdict "refused: $stage"
                    lappend rows $row
                    continue
                }
                set figures [stage_figures $stage $fits $design]
                dict set figures capacitance [expr {[dict get [inventory [list $stage] [dict get $fits slow_hot] $design] total_pf] - [dict get $design extraction_pf]}]
                set row [dict merge $row $figures [dict create stage $stage]]
                set reasons {}
                if {![meets [dict get $figures step_error] $share max]} {
                    lappend reasons [format "step error %.3f dB over its %.3f dB share" [dict get $figures step_error] $share]
                }
                if {![meets [dict get $figures return_loss] $return_share min]} {
                    lappend reasons [format "return loss %.2f dB under %.2f dB" [dict get $figures return_loss] $return_share]
                }
                if {![meets [dict get $figures capacitance] $capacitance_share max]} {
                    lappend reasons [format "capacitance %.3f pF over its %.3f pF share" [dict get $figures capacitance] $capacitance_share]
                }
                dict set row verdict [expr {[llength $reasons] ? "refused: [join $reasons {, }]" : "kept"}]
                lappend rows $row
            }
        }
    }
    # kept ones by bypass loss, then the refused by how far they miss
    set kept {}
    set refused {}
    foreach row $rows {
        if {[dict get $row verdict] eq "kept"} {
            lappend kept [list [dict get $row bypass_loss] $row]
        } elseif {[dict exists $row step_error]} {
            set excess [expr {max([dict get $row step_error] / $share, $return_share / [dict get $row return_loss],
                                  [dict get $row capacitance] / $capacitance_share)}]
            lappend refused [list $excess $row]
        } else {
            lappend refused [list 1e9 $row]
        }
    }
    set ordered {}
    foreach pair [concat [lsort -real -index 0 $kept] [lsort -real -index 0 $refused]] {
        lappend ordered [lindex $pair 1]
    }
    return $ordered
}

# ABCD of the cascade in one code, stages in line order, with the extraction
# allowance spread over the junctions
proc gomatt::choose::cascade_abcd {stages code fit tag design stage_matrices} {
    set w [gomatt::stage::omega $tag]
    set junction [shunt [complex 0 [expr {$w * [dict get $design extraction_pf] * 1e-12 / ([llength $stages] + 1)}]]]
    set sections [list $junction]
    foreach stage $stages {
        set bit [dict get $stage bit]
        set index [lsearch -exact [dict get $design bits] $bit]
        set state [expr {($code >> $index) & 1 ? "attenuate" : "bypass"}]
        lappend sections [dict get $stage_matrices $bit $state] $junction
    }
    cascade {*}$sections
}

# S parameters {s11 s12 s21 s22} of every code, in code order, at one corner and frequency
proc gomatt::choose::code_s {stages fit tag design} {
    set matrices {}
    foreach stage $stages {
        foreach state {bypass attenuate} {
            dict set matrices [dict get $stage bit] $state [gomatt::stage::abcd $stage $state $fit $tag $design]
        }
    }
    set codes [expr {1 << [llength [dict get $design bits]]}]
    set result {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend result [to_s [cascade_abcd $stages $code $fit $tag $design $matrices] [dict get $design z0]]
    }
    return $result
}

# Figures of the cascade over all codes and the band at one corner
proc gomatt::choose::cascade_figures {stages fit design {tags {}}} {
    if {$tags eq ""} { set tags $gomatt::choose::tags }
    set codes [expr {1 << [llength [dict get $design bits]]}]
    set result [dict create insertion_loss 0.0 input_return_loss 1e9 output_return_loss 1e9 \
        state_error 0.0 state_error_rms 0.0 phase_spread 0.0]
    foreach tag $tags {
        set squares 0.0
        set phases {}
        set code 0
        foreach parameters [code_s $stages $fit $tag $design] {
            lassign $parameters s11 s12 s21 s22
            set loss [expr {-[db $s21]}]
            set phase [degrees $s21]
            if {$code == 0} {
                set reference_loss $loss
                set reference_phase $phase
                dict set result insertion_loss [expr {max([dict get $result insertion_loss], $loss)}]
            } else {
                set error [expr {$loss - $reference_loss - $code}]
                dict set result state_error [expr {max([dict get $result state_error], abs($error))}]
                set squares [expr {$squares + $error * $error}]
                set relative [expr {$phase - $reference_phase}]
                set relative [expr {$relative - 360.0 * round($relative / 360.0)}]
                lappend phases $relative
            }
            dict set result input_return_loss [expr {min([dict get $result input_return_loss], -[db $s11])}]
            dict set result output_return_loss [expr {min([dict get $result output_return_loss], -[db $s22])}]
            incr code
        }
        dict set result state_error_rms [expr {max([dict get $result state_error_rms], sqrt($squares / ($codes - 1)))}]
        lappend phases 0.0
        set spread [expr {[tcl::mathfunc::max {*}$phases] - [tcl::mathfunc::min {*}$phases]}]
        dict set result phase_spread [expr {max([dict get $result phase_spread], $spread)}]
    }
    return $result
}

# How many of a named resistor a pad holds
proc gomatt::choose::copies {type name} {
    switch -- $type/$name {
        pi/r_shunt - tee/r_series - bridged_t/r_arm { return 2 }
        default { return 1 }
    }
}

# Capacitance to ground along the line in code 0, in pF
proc gomatt::choose::inventory {stages fit design} {
    set tag 2g5
    set finger_um [dict get $design finger_um]
    set layout [dict get $design layout_factor]
    set series 0.0
    set shunt 0.0
    set bodies 0.0
    foreach stage $stages {
        set switch [gomatt::stage::switch_model $fit [dict get $stage series_fingers] $finger_um $tag $layout]
        set series [expr {$series + [dict get $switch c_on]}]
        set arms [copies [dict get $stage type] r_shunt]
        set switch [gomatt::stage::switch_model $fit [dict get $stage shunt_fingers] $finger_um $tag $layout]
        set shunt [expr {$shunt + $arms * ([dict get $switch c_off_dg] + [dict get $switch c_off_ds])}]
        dict for {name group} [dict get $stage resistors] {
            set count [expr {[gomatt::stage::units $group] * [copies [dict get $stage type] $name]}]
            set bodies [expr {$bodies + $count * [dict get $fit rppd_unit_c_sub_ff 2g5] * 1e-15}]
        }
    }
    set extraction [expr {[dict get $design extraction_pf] * 1e-12}]
    dict create series_switches_pf [expr {$series * 1e12}] shunt_drains_pf [expr {$shunt * 1e12}] \
        rppd_bodies_pf [expr {$bodies * 1e12}] extraction_pf [expr {$extraction * 1e12}] \
        total_pf [expr {($series + $shunt + $bodies + $extraction) * 1e12}]
}

# Broken budgets of a cascade's figures at every corner, as text
proc gomatt::choose::broken {by_corner inventory design} {
    set error_limit [expr {[dict get $design state_error_db] - [dict get $design mismatch_allowance_db]}]
    set broken {}
    dict for {corner figures} $by_corner {
        foreach {figure limit sense} [list \
                insertion_loss [dict get $design insertion_loss_db] max \
                input_return_loss [dict get $design return_loss_db] min \
                output_return_loss [dict get $design return_loss_db] min \
                state_error $error_limit max] {
            set value [dict get $figures $figure]
            if {![meets $value $limit $sense]} {
                lappend broken [format "%s at %s: %.3f dB against %s %.3f dB" $figure $corner $value \
                    [expr {$sense eq "max" ? "at most" : "at least"}] $limit]
            }
        }
    }
    set total [dict get $inventory total_pf]
    if {![meets $total [dict get $design capacitance_pf] max]} {
        lappend broken [format "capacitance at slow_hot: %.3f pF against at most %.3f pF" $total [dict get $design capacitance_pf]]
    }
    return $broken
}

# Least margin against every budget in dB. Capacitance counts 10 dB per pF,
# about the slope of return loss near 10 dB at 2.5 GHz.
proc gomatt::choose::least_margin {by_corner inventory design} {
    set error_limit [expr {[dict get $design state_error_db] - [dict get $design mismatch_allowance_db]}]
    set margin [expr {10 * ([dict get $design capacitance_pf] - [dict get $inventory total_pf])}]
    dict for {corner figures} $by_corner {
        set margin [expr {min($margin,
            $error_limit - [dict get $figures state_error],
            [dict get $design insertion_loss_db] - [dict get $figures insertion_loss],
            [dict get $figures input_return_loss] - [dict get $design return_loss_db],
            [dict get $figures output_return_loss] - [dict get $design return_loss_db])}]
    }
    return $margin
}

proc gomatt::choose::permutations {items} {
    if {[llength $items] <= 1} { return [list $items] }
    set result {}
    foreach item $items {
        set rest [lsearch -all -inline -not -exact $items $item]
        foreach tail [permutations $rest] { lappend result [concat [list $item] $tail] }
    }
    return $result
}

# Least margin of a cascade against the budgets, over the given corners and frequencies
proc gomatt::choose::margin {stages fits design corners tags} {
    set by_corner [dict create]
    foreach corner $corners {
        dict set by_corner $corner [cascade_figures $stages [dict get $fits $corner] $design $tags]
    }
    least_margin $by_corner [inventory $stages [dict get $fits slow_hot] $design] $design
}

# The order along the line with the greatest least margin
proc gomatt::choose::order {stages fits design} {
    set orders [permutations $stages]
    set margins {}
    foreach candidate $orders {
        lappend margins [margin $candidate $fits $design [dict get $design order_corners] 2g5]
    }
    lindex $orders [pick $margins max]
}

# Evaluates stages in line order at every corner
proc gomatt::choose::evaluate {stages fits design} {
    set by_corner [dict create]
    dict for {corner fit} $fits {
        dict set by_corner $corner [cascade_figures $stages $fit $design]
    }
    set held [dict filter $by_corner script {corner figures} {expr {$corner in [dict get $design budget_corners]}}]
    set inventory [inventory $stages [dict get $fits slow_hot] $design]
    dict create stages $stages by_corner $by_corner inventory $inventory \
        broken [broken $held $inventory $design] margin [least_margin $held $inventory $design]
}

# Applies the design file's overrides, which are honoured even when they break a budget
proc gomatt::choose::apply_overrides {stages design typical} {
    set overrides [dict get $design override]
    set result {}
    foreach stage $stages {
        set bit [dict get $stage bit]
        if {[dict exists $overrides $bit]} {
            set override [dict get $overrides $bit]
            dict for {key value} $override {
                if {$key ni {series_fingers shunt_fingers}} {
                    gomatt::fail "bit $bit: override '$key' is not series_fingers or shunt_fingers"
                }
                if {![string is integer -strict $value] || $value < 1} {
                    gomatt::fail "bit $bit: override $key '$value' is not a whole number above 0"
                }
            }
            # the pad keeps its resistors, so only the switches change
            foreach key {series_fingers shunt_fingers} {
                if {[dict exists $override $key]} { dict set stage $key [dict get $override $key] }
            }
        }
        lappend result $stage
    }
    return $result
}

# Whole choice: candidates for each bit, then cascades until the budgets hold
proc gomatt::choose::run {design fits} {
    foreach corner {typical slow_hot} {
        if {![dict exists $fits $corner]} { gomatt::fail "device fits lack corner $corner" }
    }
    dict for {corner fit} $fits { gomatt::stage::check_fit $fit }
    foreach bit [dict keys [dict get $design override]] {
        if {$bit ni [dict get $design bits]} { gomatt::fail "override names bit '$bit', which the design does not have" }
    }
    set lists [dict create]
    set picks [dict create]
    foreach bit [dict get $design bits] {
        set rows [candidates $bit $fits $design]
        if {![dict exists [lindex $rows 0] stage]} {
            gomatt::fail "bit $bit: no pad can be built ([dict get [lindex $rows 0] verdict])"
        }
        dict set lists $bit $rows
        dict set picks $bit 0
    }

    # each bit in turn, largest first, takes whichever of its first candidates
    # gives the cascade the greatest least margin, until a pass changes nothing
    set line_order {}
    set attempts {}
    set best_margin {}
    set rotation [lsort -real -decreasing [dict get $design bits]]
    for {set pass 0} {$pass < 3} {incr pass} {
        set changed 0
        foreach bit $rotation {
            set count [llength [dict get $lists $bit]]
            for {set index 0} {$index < min($count, [dict get $design search_candidates])} {incr index} {
                if {![dict exists [lindex [dict get $lists $bit] $index] stage]} break
                if {$best_margin ne "" && $index == [dict get $picks $bit]} continue
                set trial [dict replace $picks $bit $index]
                set stages [lmap each [dict get $design bits] {
                    dict get [lindex [dict get $lists $each] [dict get $trial $each]] stage
                }]
                # the order search is the slow part, so the search keeps the first order found
                if {$line_order eq ""} {
                    set line_order [lmap stage [order $stages $fits $design] {dict get $stage bit}]
                }
                set ordered [lmap each $line_order {lindex $stages [lsearch -exact [dict get $design bits] $each]}]
                set result [evaluate $ordered $fits $design]
                set margin [dict get $result margin]
                if {$best_margin eq "" || $margin > $best_margin} {
                    set best_margin $margin
                    set best $result
                    set picks $trial
                    set changed 1
                    lappend attempts [dict create picks $picks margin $margin broken [dict get $result broken]]
                }
            }
        }
        if {!$changed} break
    }

    set reordered [evaluate [order [dict get $best stages] $fits $design] $fits $design]
    if {[dict get $reordered margin] > [dict get $best margin]} { set best $reordered }
    set trimmed [evaluate [trim [dict get $best stages] $fits $design] $fits $design]
    dict set best trimmed 0
    if {[dict get $trimmed margin] > [dict get $best margin]} {
        set best $trimmed
        dict set best trimmed 1
    }
    set chosen [dict get $best stages]
    set overridden [apply_overrides $chosen $design [dict get $fits typical]]
    if {$overridden ne $chosen} {
        set trimmed [dict get $best trimmed]
        set best [evaluate $overridden $fits $design]
        dict set best trimmed $trimmed
        dict set best overridden 1
    } else {
        dict set best overridden 0
    }
    dict merge $best [dict create candidates $lists attempts $attempts]
}

# Signed state errors {code error ...} of stages in line order, over corners and band
proc gomatt::choose::code_errors {stages fits design corners} {
    set errors {}
    foreach corner $corners {
        foreach tag $gomatt::choose::tags {
            set code 0
            foreach parameters [code_s $stages [dict get $fits $corner] $tag $design] {
                set loss [expr {-[db [lindex $parameters 2]]}]
                if {$code == 0} {
                    set reference $loss
                } else {
                    lappend errors $code [expr {$loss - $reference - $code}]
                }
                incr code
            }
        }
    }
    return $errors
}

# Worst state error after moving each bit's step by its offset
proc gomatt::choose::trimmed_worst {errors offsets} {
    set worst 0.0
    foreach {code error} $errors {
        set moved $error
        set index 0
        foreach offset $offsets {
            if {($code >> $index) & 1} { set moved [expr {$moved + $offset}] }
            incr index
        }
        set worst [expr {max($worst, abs($moved))}]
    }
    return $worst
}

# Trim of the whole line: the step of each bit is moved so that the state errors
# of all codes, corners and frequencies are centred. The steps move the errors
# almost linearly, so the offsets are found on the errors and the stages rebuilt.
proc gomatt::choose::trim {stages fits design} {
    set corners [dict get $design budget_corners]
    set bits [dict get $design bits]
    set errors [code_errors $stages $fits $design $corners]
    set offsets [lrepeat [llength $bits] 0.0]
    set worst [trimmed_worst $errors $offsets]
    foreach size {0.08 0.04 0.02 0.01} {
        set improved 1
        while {$improved} {
            set improved 0
            for {set index 0} {$index < [llength $bits]} {incr index} {
                foreach sign {1 -1} {
                    set trial [lreplace $offsets $index $index [expr {[lindex $offsets $index] + $sign * $size}]]
                    set value [trimmed_worst $errors $trial]
                    if {$value < $worst - 1e-6} {
                        set worst $value
                        set offsets $trial
                        set improved 1
                    }
                }
            }
        }
    }
    set spread_fits [lmap corner $corners {dict get $fits $corner}]
    lmap stage $stages {
        set index [lsearch -exact $bits [dict get $stage bit]]
        set offset [expr {[dict get $stage offset] - [lindex $offsets $index]}]
        gomatt::stage::build [dict get $stage type] [dict get $stage bit] [dict get $stage ksw] \
            [dict get $stage series_fingers] $design [dict get $fits typical] $spread_fits $offset
    }
}
