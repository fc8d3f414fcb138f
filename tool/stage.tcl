# A switched stage from the device fits. A stage is a dict:
#   type pi|tee|bridged_t, bit (dB), pad_loss (dB the pad is sized for), ksw,
#   series_fingers, shunt_fingers, resistors {name {{series parallel} ...} ...}
namespace eval gomatt::stage {
    namespace path ::gomatt::twoport
    variable builds
    variable switch_figures {ron_ohm_um c_on_ff c_on_ff_um c_off_dg_ff c_off_dg_ff_um c_off_ds_ff c_off_ds_ff_um}
}

proc gomatt::stage::omega {tag} {
    expr {2 * acos(-1) * [string map {g .} $tag] * 1e9}
}

proc gomatt::stage::check_fit {fit} {
    variable switch_figures
    foreach figure [concat $switch_figures rppd_unit_ohm rppd_unit_c_sub_ff] {
        if {![dict exists $fit $figure]} { gomatt::fail "stage: device fit lacks '$figure'" }
    }
}

# figure at a frequency tag, for fits that carry one
proc gomatt::stage::figure {fit name tag} {
    if {![dict exists $fit $name]} { gomatt::fail "stage: device fit lacks '$name'" }
    set value [dict get $fit $name]
    if {[llength $value] > 1} {
        if {![dict exists $value $tag]} { gomatt::fail "stage: device fit lacks '$name' at $tag" }
        set value [dict get $value $tag]
    }
    if {![gomatt::is_finite $value]} { gomatt::fail "stage: device figure '$name' is '$value'" }
    return $value
}

# Switch of a finger count at a corner: ron in ohm and capacitances in F.
# layout holds the extracted-over-schematic factors of the drawn array.
proc gomatt::stage::switch_model {fit fingers finger_um tag layout} {
    set width [expr {$fingers * $finger_um}]
    set result [dict create ron [expr {[figure $fit ron_ohm_um $tag] / $width}]]
    foreach name {c_on c_off_dg c_off_ds} {
        set farad [expr {([figure $fit ${name}_ff $tag] + [figure $fit ${name}_ff_um $tag] * $width) * 1e-15}]
        if {$farad < 0} { set farad 0.0 }
        dict set result $name [expr {$farad * [dict get $layout $name]}]
    }
    return $result
}

# Resistor of whole rppd units: a list of groups {series parallel}, each group
# `parallel` chains of `series` units, all groups in parallel
proc gomatt::stage::resistor {fit groups tag} {
    set conductance 0.0
    set units 0
    foreach group $groups {
        lassign $group series parallel
        set conductance [expr {$conductance + double($parallel) / $series}]
        incr units [expr {$series * $parallel}]
    }
    dict create ohm [expr {[figure $fit rppd_unit_ohm $tag] / $conductance}] \
        farad [expr {[figure $fit rppd_unit_c_sub_ff $tag] * $units * 1e-15}]
}

proc gomatt::stage::units {groups} {
    set units 0
    foreach group $groups { incr units [expr {[lindex $group 0] * [lindex $group 1]}] }
    return $units
}

# Every build of at most max_units units as {conductance units groups}, by
# conductance in units of 1/R_unit: one group, or two of different chain lengths
proc gomatt::stage::builds {max_units} {
    variable builds
    if {[info exists builds($max_units)]} { return $builds($max_units) }
    set rows {}
    for {set s1 1} {$s1 <= $max_units} {incr s1} {
        for {set p1 1} {$s1 * $p1 <= $max_units} {incr p1} {
            set used [expr {$s1 * $p1}]
            lappend rows [list [expr {double($p1) / $s1}] $used [list [list $s1 $p1]]]
            for {set s2 [expr {$s1 + 1}]} {$used + $s2 <= $max_units} {incr s2} {
                for {set p2 1} {$used + $s2 * $p2 <= $max_units} {incr p2} {
                    lappend rows [list [expr {double($p1) / $s1 + double($p2) / $s2}] \
                        [expr {$used + $s2 * $p2}] [list [list $s1 $p1] [list $s2 $p2]]]
                }
            }
        }
    }
    set builds($max_units) [lsort -real -index 0 $rows]
}

# The fewest units within tolerance of a value, else the closest build
proc gomatt::stage::quantise {value unit_ohm max_units {tolerance 0.005}} {
    set rows [builds $max_units]
    set target [expr {double($unit_ohm) / $value}]
    set low [lsearch -bisect -real -index 0 $rows [expr {$target * (1 - $tolerance)}]]
    set best {}
    for {set index [expr {max($low, 0)}]} {$index < [llength $rows]} {incr index} {
        lassign [lindex $rows $index] conductance units groups
        if {$conductance > $target * (1 + $tolerance)} break
        if {$conductance < $target * (1 - $tolerance)} continue
        set error [expr {abs($conductance / $target - 1)}]
        if {$best eq "" || $units < [lindex $best 0]
            || ($units == [lindex $best 0] && $error < [lindex $best 1])} {
            set best [list $units $error $groups]
        }
    }
    if {$best ne ""} { return [lindex $best 2] }

    # nothing within tolerance: the nearer neighbour
    set nearest {}
    foreach index [list $low [expr {$low + 1}]] {
        if {$index < 0 || $index >= [llength $rows]} continue
        lassign [lindex $rows $index] conductance units groups
        set error [expr {abs($conductance / $target - 1)}]
        if {$nearest eq "" || $error < [lindex $nearest 0]} { set nearest [list $error $groups] }
    }
    lindex $nearest 1
}

# Admittance of an arm: a resistor in series with a shunt switch to ground,
# with half the resistor's body capacitance at each of its ends.
# The switch is on (ron with half its on capacitance at the inner node) or off.
proc gomatt::stage::arm {resistor switch state w} {
    if {$state eq "on"} {
        set y [add [expr {1.0 / [dict get $switch ron]}] \
                   [complex 0 [expr {$w * [dict get $switch c_on] / 2}]]]
    } else {
        set y [complex 0 [expr {$w * ([dict get $switch c_off_dg] + [dict get $switch c_off_ds])}]]
    }
    set body [complex 0 [expr {$w * [dict get $resistor farad] / 2}]]
    set y [add $y $body]
    add [div $y [add 1 [mul [dict get $resistor ohm] $y]]] $body
}

# ABCD of one stage in state bypass or attenuate, at a corner's fit and frequency tag
proc gomatt::stage::abcd {stage state fit tag design} {
    set w [omega $tag]
    set finger_um [dict get $design finger_um]
    set layout [dict get $design layout_factor]
    set series_switch [switch_model $fit [dict get $stage series_fingers] $finger_um $tag $layout]
    set shunt_switch [switch_model $fit [dict get $stage shunt_fingers] $finger_um $tag $layout]
    if {$state eq "bypass"} {
        set series_state on
        set shunt_state off
    } elseif {$state eq "attenuate"} {
        set series_state off
        set shunt_state on
    } else {
        gomatt::fail "stage: state '$state' is not bypass or attenuate"
    }

    # series switch: its admittance across the pad, and its capacitance at each end
    if {$series_state eq "on"} {
        set y_switch [complex [expr {1.0 / [dict get $series_switch ron]}] 0]
        set c_end [expr {[dict get $series_switch c_on] / 2}]
    } else {
        set y_switch [complex 0 [expr {$w * [dict get $series_switch c_off_ds]}]]
        set c_end [dict get $series_switch c_off_dg]
    }

    set r {}
    dict for {name group} [dict get $stage resistors] {
        dict set r $name [resistor $fit $group $tag]
    }

    switch -- [dict get $stage type] {
        pi {
            set series_r [dict get $r r_series]
            set y_series [add $y_switch [expr {1.0 / [dict get $series_r ohm]}]]
            set y_end [add [arm [dict get $r r_shunt] $shunt_switch $shunt_state $w] \
                [complex 0 [expr {$w * ($c_end + [dict get $series_r farad] / 2)}]]]
            return [cascade [shunt $y_end] [series [div 1 $y_series]] [shunt $y_end]]
        }
        tee - bridged_t {
            if {[dict get $stage type] eq "tee"} {
                set line [dict get $r r_series]
                set y_bridge $y_switch
            } else {
                set line [dict get $r r_arm]
                set bridge [dict get $r r_bridge]
                set y_bridge [add $y_switch [expr {1.0 / [dict get $bridge ohm]}]]
                set c_end [expr {$c_end + [dict get $bridge farad] / 2}]
            }
            set y_middle [add [arm [dict get $r r_shunt] $shunt_switch $shunt_state $w] \
                [complex 0 [expr {$w * [dict get $line farad]}]]]
            set half [series [dict get $line ohm]]
            set tee [cascade $half [shunt $y_middle] $half]
            if {[real $y_bridge] != 0 || [imag $y_bridge] != 0} {
                set tee [in_parallel $tee [series [div 1 $y_bridge]]]
            }
            set y_end [complex 0 [expr {$w * ($c_end + [dict get $line farad] / 2)}]]
            return [cascade [shunt $y_end] $tee [shunt $y_end]]
        }
        default { gomatt::fail "stage: pad '[dict get $stage type]' is not known" }
    }
}

# S parameters of one stage alone, as figures in dB
proc gomatt::stage::figures {stage state fit tag design} {
    lassign [to_s [abcd $stage $state $fit $tag $design] [dict get $design z0]] s11 s12 s21 s22
    dict create loss [expr {-[db $s21]}] phase [degrees $s21] \
        return_in [expr {-[db $s11]}] return_out [expr {-[db $s22]}]
}

# Builds a stage for a bit, sized for its step plus its own bypass loss at 1.5 GHz.
# With no spread fits the step is exact at the typical corner. With them, the
# step is centred between its least and greatest over those corners at 1.5 GHz,
# so that the spread of the switches falls evenly on both sides. An offset in dB
# moves the step from there, for the trim of the whole line.
proc gomatt::stage::build {type bit ksw series_fingers design typical {spread_fits {}} {offset 0.0}} {
    check_fit $typical
    if {![gomatt::is_finite $ksw] || $ksw <= 0 || $ksw >= 1} {
        gomatt::fail "bit $bit: K_SW '$ksw' is not between 0 and 1"
    }
    if {![string is integer -strict $series_fingers] || $series_fingers < 1} {
        gomatt::fail "bit $bit: series finger count '$series_fingers' is not a whole number above 0"
    }
    set pad_loss $bit
    set aim $bit
    set stage [size_pad $type $bit $ksw $series_fingers $design $typical pad_loss $aim]
    if {[llength $spread_fits]} {
        set steps {}
        foreach fit $spread_fits { lappend steps [step $stage $fit 1g5 $design] }
        set centre [expr {([tcl::mathfunc::max {*}$steps] + [tcl::mathfunc::min {*}$steps]) / 2 - $bit}]
        set aim [expr {[step $stage $typical 1g5 $design] - $centre}]
    }
    if {[llength $spread_fits] || $offset != 0} {
        set stage [size_pad $type $bit $ksw $series_fingers $design $typical pad_loss [expr {$aim + $offset}]]
    }
    dict set stage offset $offset
    return $stage
}

proc gomatt::stage::step {stage fit tag design} {
    expr {[dict get [figures $stage attenuate $fit $tag $design] loss]
          - [dict get [figures $stage bypass $fit $tag $design] loss]}
}

# Sizes the pad until its step at the typical corner is aim dB
proc gomatt::stage::size_pad {type bit ksw series_fingers design typical pad_loss_name aim} {
    upvar 1 $pad_loss_name pad_loss
    set z0 [dict get $design z0]
    set finger_um [dict get $design finger_um]
    set unit [dict get $typical rppd_unit_ohm]
    set max_units [dict get $design max_units]
    set ron_um [dict get $typical ron_ohm_um]
    for {set pass 0} {$pass < 6} {incr pass} {
        set values [gomatt::pad::values $type $pad_loss $z0 $bit]
        set shunt [dict get $values r_shunt]
        set shunt_fingers [expr {max(1, round($ron_um / ($ksw * $shunt) / $finger_um))}]
        dict set values r_shunt [expr {$shunt - $ron_um / ($shunt_fingers * $finger_um)}]
        set resistors {}
        dict for {name value} $values {
            if {$value <= 0} {
                gomatt::fail "bit $bit: $type $name is $value ohm after the switch takes its share"
            }
            gomatt::pad::check_buildable $bit $name $value $unit $max_units
            dict set resistors $name [quantise $value $unit $max_units]
        }
        set stage [dict create type $type bit $bit pad_loss $pad_loss ksw $ksw \
            series_fingers $series_fingers shunt_fingers $shunt_fingers resistors $resistors]
        set pad_loss [expr {$pad_loss + $aim - [step $stage $typical 1g5 $design]}]
        if {$pad_loss <= 0} { gomatt::fail "bit $bit: $type cannot reach its step" }
    }
    return $stage
}
