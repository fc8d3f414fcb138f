namespace eval gomatt::choose {
    namespace path ::gomatt::twoport
    variable cascades 0
    variable phases {}
    variable phase {}
}

# Runs a script as a phase of the sizing and adds its time and its cascade
# evaluations to the phase's. A phase run inside another is taken off the
# outer one, so no time is counted twice.
proc gomatt::choose::timed {name script} {
    variable cascades
    variable phase
    set outer $phase
    set phase $name
    set counted $cascades
    set start [clock microseconds]
    try {
        uplevel 1 $script
    } finally {
        set microseconds [expr {[clock microseconds] - $start}]
        set count [expr {$cascades - $counted}]
        set phase $outer
        charge $name $microseconds $count
        if {$outer ne ""} { charge $outer [expr {-$microseconds}] [expr {-$count}] }
    }
}

proc gomatt::choose::charge {name microseconds count} {
    variable phases
    if {![dict exists $phases $name]} { dict set phases $name {0 0} }
    lassign [dict get $phases $name] held_microseconds held_count
    dict set phases $name [list [expr {$held_microseconds + $microseconds}] [expr {$held_count + $count}]]
}

# one log line a phase, in the order given
proc gomatt::choose::phase_log {phases names} {
    set lines {}
    foreach name $names {
        if {![dict exists $phases $name]} { gomatt::fail "sizing has no phase '$name'" }
        lassign [dict get $phases $name] microseconds count
        lappend lines [format "gomatt: %s %.2f s, %d cascade evaluations" $name [expr {$microseconds / 1e6}] $count]
    }
    return $lines
}

# max: at most, min: at least
proc gomatt::choose::meets {value limit sense} {
    switch -- $sense {
        max { expr {$value <= $limit} }
        min { expr {$value >= $limit} }
        default { gomatt::fail "budget sense '$sense' is not max or min" }
    }
}

# index of the greatest or least, first on a tie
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

# worst of a stage alone over corners and band
proc gomatt::choose::stage_figures {stage fits design} {
    set tags [gomatt::design::tags $design]
    set bypass_loss 0.0
    set step_error 0.0
    set return_loss 1e9
    set settling 0.0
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
        set vdd [dict get [gomatt::device::corner $corner] vdd]
        set settling [expr {max($settling, [gomatt::stage::settling $stage $fit $design $vdd])}]
    }
    dict create bypass_loss $bypass_loss step_error $step_error return_loss $return_loss settling $settling
}

# same devices drawn
proc gomatt::choose::same_stage {first second} {
    foreach key {type series_fingers shunt_fingers resistors} {
        if {[dict get $first $key] ne [dict get $second $key]} { return 0 }
    }
    expr {[gomatt::stage::open_arms $first] eq [gomatt::stage::open_arms $second]}
}

# reasons a stage misses its shares
proc gomatt::choose::misses {figures shares} {
    set reasons {}
    if {![meets [dict get $figures step_error] [dict get $shares step_error] max]} {
        lappend reasons [format "step error %.3f dB over its %.3f dB share" [dict get $figures step_error] [dict get $shares step_error]]
    }
    if {![meets [dict get $figures return_loss] [dict get $shares return_loss] min]} {
        lappend reasons [format "return loss %.2f dB under %.2f dB" [dict get $figures return_loss] [dict get $shares return_loss]]
    }
    if {![meets [dict get $figures capacitance] [dict get $shares capacitance] max]} {
        lappend reasons [format "capacitance %.3f pF over its %.3f pF share" [dict get $figures capacitance] [dict get $shares capacitance]]
    }
    if {![meets [dict get $figures settling] [dict get $shares settling] max]} {
        lappend reasons [format "settling %.1f ns over %.1f ns" [dict get $figures settling] [dict get $shares settling]]
    }
    return $reasons
}

# kept by bypass loss, refused by how far they miss, unbuilt last.
# A stage equal to an earlier one is dropped to the end, so it takes no search slot.
proc gomatt::choose::rank {rows shares} {
    set kept {}
    set refused {}
    foreach row $rows {
        if {[dict get $row verdict] eq "kept"} {
            lappend kept [list [dict get $row bypass_loss] $row]
        } elseif {[dict exists $row step_error]} {
            set excess [expr {max([dict get $row step_error] / [dict get $shares step_error],
                                  [dict get $shares return_loss] / [dict get $row return_loss],
                                  [dict get $row capacitance] / [dict get $shares capacitance],
                                  [dict get $row settling] / [dict get $shares settling])}]
            lappend refused [list $excess $row]
        } else {
            lappend refused [list Inf $row]
        }
    }
    set ordered {}
    set duplicates {}
    foreach pair [concat [lsort -real -index 0 $kept] [lsort -real -index 0 $refused]] {
        set row [lindex $pair 1]
        if {[dict exists $row stage]} {
            set index 0
            foreach earlier $ordered {
                if {[dict exists $earlier stage] && [same_stage [dict get $row stage] [dict get $earlier stage]]} {
                    dict unset row stage
                    dict set row verdict "dropped: the same stage as index $index"
                    lappend duplicates $row
                    break
                }
                incr index
            }
            if {![dict exists $row stage]} continue
        }
        lappend ordered $row
    }
    concat $ordered $duplicates
}

# every candidate of a bit, best first
proc gomatt::choose::candidates {bit fits design} {
    set typical [dict get $fits typical]
    set spread_fits [lmap corner [dict get $design budget_corners] {dict get $fits $corner}]
    # a stage's capacitance share grows with the ports' ceiling over the budget
    set scale [expr {[capacitance_limit $design] / [dict get $design capacitance_pf]}]
    set shares [dict create step_error [dict get $design stage_error_db $bit] \
        return_loss [dict get $design stage_return_loss_db] \
        capacitance [expr {$scale * [dict get $design stage_capacitance_pf $bit]}] \
        settling [expr {[dict get $design settling_ns] / 3.0}]]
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
                set inventory [inventory [list $stage] [dict get $fits slow_hot] $design]
                dict set figures capacitance [expr {[dict get $inventory total_pf] - [dict get $inventory extraction_pf]}]
                set row [dict merge $row $figures [dict create stage $stage]]
                set reasons [misses $figures $shares]
                dict set row verdict [expr {[llength $reasons] ? "refused: [join $reasons {, }]" : "kept"}]
                lappend rows $row
            }
        }
    }
    rank $rows $shares
}

# nominal loss of a code: the bits it sets
proc gomatt::choose::nominal {code bits} {
    set loss 0.0
    set index 0
    foreach bit $bits {
        if {($code >> $index) & 1} { set loss [expr {$loss + $bit}] }
        incr index
    }
    return $loss
}

# junction before, between and after the stages, the extraction allowance
# spread over them
proc gomatt::choose::junction {stages tag design} {
    set w [gomatt::stage::omega $tag]
    shunt [complex 0 [expr {$w * [dict get $design extraction_pf] * 1e-12 / ([llength $stages] + 1)}]]
}

# sections of one code in line order, junctions between
proc gomatt::choose::sections {stages code fit tag design stage_matrices} {
    set junction [junction $stages $tag $design]
    set sections [list $junction]
    foreach stage $stages {
        set bit [dict get $stage bit]
        set index [lsearch -exact [dict get $design bits] $bit]
        if {$index < 0} { gomatt::fail "bit $bit is not one of the design's bits" }
        set state [expr {($code >> $index) & 1 ? "attenuate" : "bypass"}]
        lappend sections [dict get $stage_matrices $bit $state] $junction
    }
    return $sections
}

# The port inductor's two-pi at a tag, where the design carries its model
# (port_values, set by the sizing); its substrate returns straight to the
# ports' ground, outside the stages' common vss return
proc gomatt::choose::port_matrix {design tag} {
    if {![dict exists $design port_values]} { return "" }
    set hz [expr {[gomatt::stage::omega $tag] / (2 * acos(-1))}]
    flat [gomatt::inductor::abcd [dict get $design port_values] $hz]
}

# S parameters of every code at one corner and frequency. The codes share
# the left ends of their cascades, so each product is formed once for every
# setting of the stages to its left, in the order of a code's own cascade
# (sections), and gives the same bits. With a common vss return the
# sections carry the return as well (gomatt::twoport::return_product).
proc gomatt::choose::code_s {stages fit tag design} {
    set common [dict get $design vss_return_ohm]
    set multiply [expr {$common > 0 ? "return_product" : "product"}]
    set matrices {}
    foreach stage $stages {
        foreach state {bypass attenuate} {
            if {$common > 0} {
                set matrix [gomatt::stage::returned $stage $state $fit $tag $design]
            } else {
                set matrix [flat [gomatt::stage::abcd $stage $state $fit $tag $design]]
            }
            dict set matrices [dict get $stage bit] $state $matrix
        }
    }
    set junction [flat [junction $stages $tag $design]]
    set start [flat [identity]]
    if {$common > 0} {
        set junction [lift $junction]
        set start [lift $start]
    }
    set bits [dict get $design bits]

    # left ends of the cascades, the first stage's state the highest bit of a leaf
    set prefixes [list [$multiply $start $junction]]
    set indices {}
    foreach stage $stages {
        set bit [dict get $stage bit]
        set index [lsearch -exact $bits $bit]
        if {$index < 0} { gomatt::fail "bit $bit is not one of the design's bits" }
        lappend indices $index
        set pair [lmap state {bypass attenuate} {dict get $matrices $bit $state}]
        set longer {}
        foreach prefix $prefixes {
            foreach matrix $pair { lappend longer [$multiply [$multiply $prefix $matrix] $junction] }
        }
        set prefixes $longer
    }

    set port [port_matrix $design $tag]
    set codes [expr {1 << [llength $bits]}]
    set result {}
    for {set code 0} {$code < $codes} {incr code} {
        set leaf 0
        foreach index $indices { set leaf [expr {($leaf << 1) | (($code >> $index) & 1)}] }
        set line [lindex $prefixes $leaf]
        if {$common > 0} { set line [returned $line $common] }
        if {$port ne ""} { set line [product [product $port $line] $port] }
        lappend result [s_of $line [dict get $design z0]]
    }
    incr gomatt::choose::cascades $codes
    return $result
}

# cascade figures over codes and band at one corner
proc gomatt::choose::cascade_figures {stages fit design {tags {}}} {
    if {$tags eq ""} { set tags [gomatt::design::tags $design] }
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
                set error [expr {$loss - $reference_loss - [nominal $code [dict get $design bits]]}]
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

# The same figures as cascade_figures, each with the code and tag where it
# is worst. Off the search's path, so cascade_figures stays lean; the tests
# hold the two to the same values.
proc gomatt::choose::located {stages fit design {tags {}}} {
    if {$tags eq ""} { set tags [gomatt::design::tags $design] }
    set bits [dict get $design bits]
    set codes [expr {1 << [llength $bits]}]
    set result [dict create \
        insertion_loss {0.0 {} {}} input_return_loss {1e9 {} {}} output_return_loss {1e9 {} {}} \
        state_error {0.0 {} {}} state_error_rms {0.0 {} {}} phase_spread {0.0 {} {}}]

    # ties keep the first, so the order is codes, then tags
    set worse {{name value sense code tag} {
        upvar result result
        set held [lindex [dict get $result $name] 0]
        if {[lindex [dict get $result $name] 1] eq "" || ($sense eq "max" ? $value > $held : $value < $held)} {
            dict set result $name [list $value $code $tag]
        }
    }}
    foreach tag $tags {
        set squares 0.0
        set phases {0.0}
        set code 0
        foreach parameters [code_s $stages $fit $tag $design] {
            lassign $parameters s11 s12 s21 s22
            set loss [expr {-[db $s21]}]
            set phase [degrees $s21]
            if {$code == 0} {
                set reference_loss $loss
                set reference_phase $phase
                apply $worse insertion_loss $loss max $code $tag
            } else {
                set error [expr {$loss - $reference_loss - [nominal $code $bits]}]
                apply $worse state_error [expr {abs($error)}] max $code $tag
                set squares [expr {$squares + $error * $error}]
                set relative [expr {$phase - $reference_phase}]
                lappend phases [expr {$relative - 360.0 * round($relative / 360.0)}]
            }
            apply $worse input_return_loss [expr {-[db $s11]}] min $code $tag
            apply $worse output_return_loss [expr {-[db $s22]}] min $code $tag
            incr code
        }
        apply $worse state_error_rms [expr {sqrt($squares / ($codes - 1))}] max - $tag
        apply $worse phase_spread [expr {[tcl::mathfunc::max {*}$phases] - [tcl::mathfunc::min {*}$phases]}] max - $tag
    }
    return $result
}

# copies of a resistor in a pad
proc gomatt::choose::copies {type name} {
    switch -- $type/$name {
        pi/r_shunt - tee/r_series - bridged_t/r_arm { return 2 }
        default { return 1 }
    }
}

# capacitance to ground in code 0 at the band's top, pF
proc gomatt::choose::inventory {stages fit design} {
    set tag [gomatt::design::upper_tag $design]
    set layout [dict get $design layout_factor]
    set series 0.0
    set shunt 0.0
    set bodies 0.0
    foreach stage $stages {
        set switch [gomatt::stage::switch_model $fit [dict get $stage series_fingers] $tag $layout]
        set series [expr {$series + [dict get $switch c_on]}]
        set open [llength [gomatt::stage::open_arms $stage]]
        set arms [expr {[copies [dict get $stage type] r_shunt] - $open}]
        set switch [gomatt::stage::switch_model $fit [dict get $stage shunt_fingers] $tag $layout]
        set shunt [expr {$shunt + $arms * ([dict get $switch c_off_dg] + [dict get $switch c_off_ds])}]
        dict for {name group} [dict get $stage resistors] {
            set drawn [expr {$name eq "r_shunt" ? $arms : [copies [dict get $stage type] $name]}]
            set count [expr {[gomatt::stage::units $group] * $drawn}]
            set bodies [expr {$bodies + $count * [gomatt::stage::figure $fit rppd_unit_c_sub_ff $tag] * 1e-15}]
        }
    }
    set extraction [expr {[dict get $design extraction_pf] * 1e-12}]
    set wiring [expr {2 * [llength $stages] * [dict get $design stage_wiring port_ff] * 1e-15}]
    dict create series_switches_pf [expr {$series * 1e12}] shunt_drains_pf [expr {$shunt * 1e12}] \
        rppd_bodies_pf [expr {$bodies * 1e12}] stage_wiring_pf [expr {$wiring * 1e12}] \
        extraction_pf [expr {$extraction * 1e12}] total_pf [expr {($series + $shunt + $bodies + $wiring + $extraction) * 1e12}]
}

# The line's capacitance: with port inductors a ceiling that keeps the
# ladder's cut-off at cutoff_ratio times the band's top, else the budget
proc gomatt::choose::capacitance_limit {design} {
    if {![dict exists $design port_values]} { return [dict get $design capacitance_pf] }
    lassign [gomatt::design::frequencies $design] lower centre upper
    gomatt::inductor::ceiling_pf [dict get $design port_values] $upper [dict get $design cutoff_ratio]
}

# cascade budgets
proc gomatt::choose::budgets {design} {
    list \
        [list insertion_loss [dict get $design insertion_loss_db] max] \
        [list input_return_loss [dict get $design return_loss_db] min] \
        [list output_return_loss [dict get $design return_loss_db] min] \
        [list state_error [expr {[dict get $design state_error_db] - [dict get $design mismatch_allowance_db]}] max]
}

# margin, positive where the limit holds
proc gomatt::choose::headroom {value limit sense} {
    switch -- $sense {
        max { expr {$limit - $value} }
        min { expr {$value - $limit} }
        default { gomatt::fail "budget sense '$sense' is not max or min" }
    }
}

# broken budgets at every corner
proc gomatt::choose::broken {by_corner inventory design} {
    set broken {}
    dict for {corner figures} $by_corner {
        foreach budget [budgets $design] {
            lassign $budget figure limit sense
            set value [dict get $figures $figure]
            if {![meets $value $limit $sense]} {
                lappend broken [format "%s at %s: %.3f dB against %s %.3f dB" $figure $corner $value \
                    [expr {$sense eq "max" ? "at most" : "at least"}] $limit]
            }
        }
    }
    set total [dict get $inventory total_pf]
    set limit [capacitance_limit $design]
    if {![meets $total $limit max]} {
        lappend broken [format "capacitance at slow_hot: %.3f pF against at most %.3f pF" $total $limit]
    }
    return $broken
}

# worst of each budget over the corners
proc gomatt::choose::margins {by_corner inventory design} {
    set rows {}
    foreach budget [budgets $design] {
        lassign $budget figure limit sense
        set corners [dict keys $by_corner]
        set values [lmap corner $corners {dict get $by_corner $corner $figure}]
        set index [pick $values [expr {$sense eq "max" ? "max" : "min"}]]
        set worst [lindex $values $index]
        lappend rows [list $figure [format "%s %.2f dB" [expr {$sense eq "max" ? "at most" : "at least"}] $limit] \
            $worst [lindex $corners $index] [headroom $worst $limit $sense] dB]
    }
    set total [dict get $inventory total_pf]
    set limit [capacitance_limit $design]
    lappend rows [list capacitance [format "at most %.2f pF" $limit] $total slow_hot [headroom $total $limit max] pF]
}

# Least margin against every budget in dB. Capacitance counts 10 dB per pF,
# about the slope of return loss near 10 dB at the top of a 2.5 GHz band.
proc gomatt::choose::least_margin {by_corner inventory design} {
    set least {}
    foreach row [margins $by_corner $inventory $design] {
        set margin [lindex $row 4]
        if {[lindex $row 5] eq "pF"} { set margin [expr {10 * $margin}] }
        if {$least eq "" || $margin < $least} { set least $margin }
    }
    return $least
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

# least margin over given corners and frequencies
proc gomatt::choose::margin {stages fits design corners tags} {
    set by_corner [dict create]
    foreach corner $corners {
        dict set by_corner $corner [cascade_figures $stages [dict get $fits $corner] $design $tags]
    }
    least_margin $by_corner [inventory $stages [dict get $fits slow_hot] $design] $design
}

# line order of greatest least margin
proc gomatt::choose::order {stages fits design} {
    set orders [permutations $stages]
    set margins {}
    foreach candidate $orders {
        lappend margins [margin $candidate $fits $design [dict get $design order_corners] [gomatt::design::upper_tag $design]]
    }
    lindex $orders [pick $margins max]
}

# stages in line order at every corner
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

# overrides, honoured even where a budget breaks
proc gomatt::choose::apply_overrides {stages design typical} {
    set overrides [dict get $design override]
    set result {}
    foreach stage $stages {
        set bit [dict get $stage bit]
        if {[dict exists $overrides $bit]} {
            set override [dict get $overrides $bit]
            if {[catch {dict size $override} size]} { gomatt::fail "bit $bit: override '$override' is not a list of keys and values" }
            if {2 * $size != [llength $override]} { gomatt::fail "bit $bit: override '$override' names a key twice" }
            dict for {key value} $override {
                switch -- $key {
                    series_fingers - shunt_fingers {
                        if {![string is integer -strict $value] || $value < 1} {
                            gomatt::fail "bit $bit: override $key '$value' is not a whole number above 0"
                        }
                        dict set stage $key $value
                    }
                    series_scale {
                        if {![gomatt::is_finite $value] || $value <= 0} {
                            gomatt::fail "bit $bit: override series_scale '$value' is not a positive number"
                        }
                        dict set stage series_fingers [expr {max(1, round([dict get $stage series_fingers] * $value))}]
                    }
                    open_arm {
                        if {[dict get $stage type] ne "pi"} {
                            gomatt::fail "bit $bit: override open_arm on a [dict get $stage type] pad, which has one middle arm and no a or b"
                        }
                        if {$value ni {a b}} { gomatt::fail "bit $bit: override open_arm '$value' is not a or b" }
                        dict set stage open_arms [list $value]
                    }
                    default {
                        gomatt::fail "bit $bit: override '$key' is not series_fingers, shunt_fingers, series_scale or open_arm"
                    }
                }
            }
            # the pad keeps its resistors, and each gate its rule
            foreach group {series shunt} {
                dict set stage ${group}_gate_units [gomatt::stage::gate_units $typical [dict get $stage ${group}_fingers]]
            }
        }
        lappend result $stage
    }
    return $result
}

# Worst return loss over codes, budget corners and band, with the corner and
# frequency where it falls, and the level that the line's resistance sets:
# the worst at the band's lower edge, where the capacitance barely counts
proc gomatt::choose::port_figures {stages fits design} {
    set lower [gomatt::design::lower_tag $design]
    set worst {}
    set level {}
    foreach corner [dict get $design budget_corners] {
        foreach tag [gomatt::design::tags $design] {
            set figures [cascade_figures $stages [dict get $fits $corner] $design [list $tag]]
            set value [expr {min([dict get $figures input_return_loss], [dict get $figures output_return_loss])}]
            if {$worst eq "" || $value < $worst} {
                set worst $value
                set where [list $corner $tag]
            }
            if {$tag eq $lower && ($level eq "" || $value < $level)} { set level $value }
        }
    }
    dict create worst $worst level $level corner [lindex $where 0] tag [lindex $where 1]
}

# The smallest spiral, by inductance, whose worst return loss reaches the
# level within inductor_level_db and whose ladder's ceiling holds the line's
# capacitance: more inductance only adds state error at the band's top. Where
# none does, the greatest worst return loss under the ceiling, or over all
# where no ceiling holds the line. Returns the chosen index and a row for
# every spiral.
proc gomatt::choose::pick_spiral {stages fits design spirals} {
    set tolerance [dict get $design inductor_level_db]
    set capacitance [expr {[llength $stages] ? [dict get [inventory $stages [dict get $fits slow_hot] $design] total_pf] : 0.0}]
    set rows {}
    set chosen ""
    set index 0
    foreach spiral $spirals {
        set trial [dict replace $design port_values [dict get $spiral values]]
        set figures [port_figures $stages $fits $trial]
        set ceiling [capacitance_limit $trial]
        set held [expr {$capacitance <= $ceiling}]
        set reached [expr {$held && [dict get $figures worst] >= [dict get $figures level] - $tolerance}]
        lappend rows [dict merge $spiral $figures [dict create reached $reached held $held ceiling_pf $ceiling capacitance_pf $capacitance]]
        if {$reached && $chosen eq ""} { set chosen $index }
        incr index
    }
    if {$chosen eq ""} {
        set candidates [lmap row $rows {expr {[dict get $row held] ? [dict get $row worst] : -Inf}}]
        if {[lsearch -exact -not $candidates -Inf] < 0} { set candidates [lmap row $rows {dict get $row worst}] }
        set chosen [pick $candidates max]
    }
    list $chosen $rows
}

# The line search over the bits' candidates: each bit takes its best
# candidate, largest bit first, until a pass changes nothing; then the order
# and the trim
proc gomatt::choose::line_search {lists fits design} {
    set picks [dict map {bit rows} $lists {expr {0}}]
    set line_order {}
    set attempts {}
    set best_margin {}
    set rotation [lsort -real -decreasing [dict get $design bits]]
    timed search {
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
                        set line_order [timed order {lmap stage [order $stages $fits $design] {dict get $stage bit}}]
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
    }

    set reordered [timed order {evaluate [order [dict get $best stages] $fits $design] $fits $design}]
    if {[dict get $reordered margin] > [dict get $best margin]} { set best $reordered }
    set untrimmed [dict get $best margin]
    set trimmed [timed trim {evaluate [trim [dict get $best stages] $fits $design] $fits $design}]
    dict set best trimmed 0
    if {[dict get $trimmed margin] > [dict get $best margin]} {
        set best $trimmed
        dict set best trimmed 1
    }
    dict set best untrimmed_margin $untrimmed
    dict set best attempts $attempts
    return $best
}

# candidates for each bit, then the search
proc gomatt::choose::run {design fits} {
    foreach corner {typical slow_hot} {
        if {![dict exists $fits $corner]} { gomatt::fail "device fits lack corner $corner" }
    }
    dict for {corner fit} $fits {
        gomatt::stage::check_fit $fit
        gomatt::stage::check_band $fit $design $corner
    }
    foreach bit [dict keys [dict get $design override]] {
        if {$bit ni [dict get $design bits]} { gomatt::fail "override names bit '$bit', which the design does not have" }
    }
    variable phases {}

    # the grid's spirals; the search starts with the smallest kept one
    set spirals {}
    if {[dict exists $design inductor_grid]} {
        foreach name {inductor_level_db cutoff_ratio} {
            if {![dict exists $design $name]} { gomatt::fail "port inductors: the design lacks '$name'" }
        }
        set grid [timed inductors {gomatt::inductor::grid $design}]
        set spirals [lmap row $grid {expr {[dict get $row verdict] eq "kept" ? $row : [continue]}}]
        if {![llength $spirals]} {
            gomatt::fail "port inductors: no spiral of inductor_grid can be drawn within the area margin ([join [lmap row $grid {dict get $row verdict}] {; }])"
        }
        set current 0
        dict set design port_values [dict get [lindex $spirals 0] values]
    }

    set lists [dict create]
    timed candidates {
        foreach bit [dict get $design bits] {
            set rows [candidates $bit $fits $design]
            if {![dict exists [lindex $rows 0] stage]} {
                gomatt::fail "bit $bit: no pad can be built ([dict get [lindex $rows 0] verdict])"
            }
            dict set lists $bit $rows
        }
    }

    # the search with one spiral, the pick of a spiral for its line, and again
    # while the pick moves
    set best [line_search $lists $fits $design]
    set port {}
    if {[llength $spirals]} {
        set rounds {}
        for {set round 0} {$round < 3} {incr round} {
            lassign [timed pick {pick_spiral [dict get $best stages] $fits $design $spirals}] chosen rows
            lappend rounds [dict create searched $current chosen $chosen]
            if {$chosen == $current} break
            set current $chosen
            dict set design port_values [dict get [lindex $spirals $current] values]
            set best [line_search $lists $fits $design]
        }
        if {$chosen != $current} {
            lassign [timed pick {pick_spiral [dict get $best stages] $fits $design $spirals}] chosen rows
        }
        set port [dict create grid $grid rows $rows chosen $current rounds $rounds \
            spiral [dict get [lindex $spirals $current] spiral] values [dict get [lindex $spirals $current] values] \
            box [dict get [lindex $spirals $current] box] ceiling_pf [capacitance_limit $design]]
    }
    set attempts [dict get $best attempts]

    set chosen [dict get $best stages]
    set overridden [apply_overrides $chosen $design [dict get $fits typical]]
    if {$overridden ne $chosen} {
        set kept [dict filter $best key trimmed untrimmed_margin]
        set best [dict merge [evaluate $overridden $fits $design] $kept]
        dict set best overridden 1
    } else {
        dict set best overridden 0
    }
    set settling [dict create]
    foreach stage [dict get $best stages] {
        set slowest 0.0
        foreach corner [dict get $design budget_corners] {
            set vdd [dict get [gomatt::device::corner $corner] vdd]
            set slowest [expr {max($slowest, [gomatt::stage::settling $stage [dict get $fits $corner] $design $vdd])}]
        }
        dict set settling [dict get $stage bit] $slowest
    }
    dict merge $best [dict create candidates $lists attempts $attempts settling $settling typical_fit [dict get $fits typical] \
        phases $phases port $port]
}

# Trim of the whole line. Each bit's step is moved by an offset, the stage is
# rebuilt from its resistor units, and a trial is kept only where the rebuilt
# line's least margin rises. Rounding to whole units moves a step by 0.03 to
# 0.05 dB, so no linear model of the offsets would hold below that.
proc gomatt::choose::trim {stages fits design {sizes {0.08 0.04 0.02}}} {
    set spread_fits [lmap corner [dict get $design budget_corners] {dict get $fits $corner}]
    set offsets [lmap stage $stages {dict get $stage offset}]
    set best [dict get [evaluate $stages $fits $design] margin]
    foreach size $sizes {
        set improved 1
        while {$improved} {
            set improved 0
            for {set index 0} {$index < [llength $stages]} {incr index} {
                foreach sign {1 -1} {
                    set stage [lindex $stages $index]
                    set offset [expr {[lindex $offsets $index] + $sign * $size}]
                    set rebuilt [gomatt::stage::build [dict get $stage type] [dict get $stage bit] \
                        [dict get $stage ksw] [dict get $stage series_fingers] $design \
                        [dict get $fits typical] $spread_fits $offset]
                    if {[same_stage $rebuilt $stage]} continue
                    set trial [lreplace $stages $index $index $rebuilt]
                    set margin [dict get [evaluate $trial $fits $design] margin]
                    if {$margin > $best + 1e-6} {
                        set best $margin
                        set stages $trial
                        set offsets [lreplace $offsets $index $index $offset]
                        set improved 1
                    }
                }
            }
        }
    }
    return $stages
}

# The schematic has no layout and no wiring, so its design has layout factors
# of 1, no extraction allowance and no vss return.
proc gomatt::choose::schematic_basis {design} {
    dict set design layout_factor [dict map {name value} [dict get $design layout_factor] {expr {1.0}}]
    dict set design stage_wiring {port_ohm 0.0 port_ff 0.0}
    dict set design pad_wiring {series_chain_ohm 0.0 shunt_arm_ohm 0.0}
    dict set design extraction_pf 0.0
    dict set design vss_return_ohm 0.0
    return $design
}

# Every code at every tag of one fit, on the schematic's basis for the
# schematic comparison or as drawn for the extracted block's
proc gomatt::choose::prediction {stages fit design {basis schematic}} {
    set tags [gomatt::design::tags $design]
    switch -- $basis {
        schematic {
            set design [schematic_basis $design]
            set header "# gomatt prediction at typical, layout factors 1, no extraction allowance"
        }
        drawn {
            set header [format "# gomatt prediction at typical as drawn, layout factors {%s}, stage wiring {%s}, pad wiring {%s}, extraction allowance %s pF, vss return %s ohm" \
                [dict get $design layout_factor] [dict get $design stage_wiring] [dict get $design pad_wiring] \
                [dict get $design extraction_pf] [dict get $design vss_return_ohm]]
        }
        default { gomatt::fail "prediction basis '$basis' is not schematic or drawn" }
    }
    if {[dict exists $design port_values]} {
        append header [format ", port inductors of %.4f nH" [expr {[dict get $design port_values series_l] * 1e9}]]
    }
    set lines [list $header "tag\tcode\tloss_db\tphase_deg\treturn_in_db\treturn_out_db"]
    foreach tag $tags {
        set code 0
        foreach parameters [code_s $stages $fit $tag $design] {
            lassign $parameters s11 s12 s21 s22
            lappend lines [format "%s\t%d\t%.6f\t%.6f\t%.6f\t%.6f" $tag $code [expr {-[db $s21]}] [degrees $s21] \
                [expr {-[db $s11]}] [expr {-[db $s22]}]]
            incr code
        }
    }
    return "[join $lines \n]\n"
}
