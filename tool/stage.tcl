# stage dict: type bit pad_loss ksw series_fingers shunt_fingers resistors offset,
# and open_arms where an override leaves out an arm of a pi
# resistors: name -> groups {series parallel}, each group `parallel` chains of
# `series` rppd units, every group of a name in parallel
namespace eval gomatt::stage {
    namespace path ::gomatt::twoport
    variable builds
    variable resistors
    variable memo
    variable held {}
}

proc gomatt::stage::omega {tag} {
    expr {2 * acos(-1) * [string map {g .} $tag] * 1e9}
}

proc gomatt::stage::check_fit {fit} {
    foreach figure {switch rppd_unit_ohm rppd_unit_c_sub_ff} {
        if {![dict exists $fit $figure]} { gomatt::fail "stage: device fit lacks '$figure'" }
    }
}

# a fit swept at the design's band frequencies
proc gomatt::stage::check_band {fit design corner} {
    foreach tag [gomatt::design::tags $design] {
        if {![dict exists $fit rppd_unit_c_sub_ff $tag]} {
            gomatt::fail "device fits at $corner were not swept at the design's band_hz frequencies ([gomatt::design::band_words $design]); run gomatt characterise on this design"
        }
    }
}

# figure at a frequency tag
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

# switch as drawn: swept figures times the layout factors, in ohm, F and S
# The conductances are the gate resistor's loss seen at the terminals, and no
# layout factor applies to them. The device fit holds their signs.
proc gomatt::stage::switch_model {fit fingers tag layout} {
    if {![dict exists $fit switch]} { gomatt::fail "stage: device fit lacks 'switch'" }
    set table [dict get $fit switch]
    if {![dict exists $table $fingers]} {
        set counts [lsort -integer [dict keys $table]]
        gomatt::fail "stage: $fingers fingers is outside the swept counts [lindex $counts 0] to [lindex $counts end]"
    }
    set row [dict get $table $fingers]
    set ron [dict get $row ron]
    if {![gomatt::is_finite $ron] || $ron <= 0} { gomatt::fail "stage: on-resistance '$ron' at $fingers fingers" }
    set result [dict create ron [expr {$ron * [dict get $layout ron]}]]
    # the drawn source side takes the drain side's factor
    foreach {name factor} {c_on c_on c_off_dg c_off_dg c_off_ds c_off_ds c_off_sg c_off_dg} {
        if {![dict exists $row $name $tag]} { gomatt::fail "stage: switch table lacks $name at $fingers fingers and $tag" }
        set femto [dict get $row $name $tag]
        if {![gomatt::is_finite $femto] || $femto < 0} {
            gomatt::fail "stage: $name '$femto' fF at $fingers fingers and $tag"
        }
        dict set result $name [expr {$femto * 1e-15 * [dict get $layout $factor]}]
        set conductance g_[string range $name 2 end]
        if {![dict exists $row $conductance $tag]} { gomatt::fail "stage: switch table lacks $conductance at $fingers fingers and $tag" }
        set micro [dict get $row $conductance $tag]
        if {![gomatt::is_finite $micro]} {
            gomatt::fail "stage: $conductance '$micro' uS at $fingers fingers and $tag"
        }
        dict set result $conductance [expr {$micro * 1e-6}]
    }
    return $result
}

# resistor of whole rppd units, ohm and body F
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

# every build of at most max_units units, one group or two of different
# chain lengths, as {conductance units groups} sorted by conductance in 1/R_unit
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

# fewest units within tolerance, else the nearest build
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

    # nearest neighbour
    set nearest {}
    foreach index [list $low [expr {$low + 1}]] {
        if {$index < 0 || $index >= [llength $rows]} continue
        lassign [lindex $rows $index] conductance units groups
        set error [expr {abs($conductance / $target - 1)}]
        if {$nearest eq "" || $error < [lindex $nearest 0]} { set nearest [list $error $groups] }
    }
    lindex $nearest 1
}

# Y parameters {y11 y12 y21 y22} of a resistor built unit by unit, each unit
# with half its body capacitance at each end, so a chain's inner nodes carry
# a whole unit's. chain_ohm is each chain's wiring to its two nets, half at
# each end.
proc gomatt::stage::resistor_y {fit groups tag {chain_ohm 0.0}} {
    variable resistors
    set w [omega $tag]
    set unit_ohm [figure $fit rppd_unit_ohm $tag]
    set unit_farad [expr {[figure $fit rppd_unit_c_sub_ff $tag] * 1e-15}]
    set key [list $groups $unit_ohm $unit_farad $w $chain_ohm]
    if {[info exists resistors($key)]} { return $resistors($key) }
    set half [shunt [complex 0 [expr {$w * $unit_farad / 2}]]]
    set unit [cascade $half [series $unit_ohm] $half]
    set end [series [expr {$chain_ohm / 2.0}]]
    set total {0 0 0 0}
    foreach group $groups {
        lassign $group length chains
        set chain [cascade $end [power $unit $length] $end]
        set total [lmap sum $total term [to_y $chain] {add $sum [mul $chains $term]}]
    }
    set resistors($key) $total
}

# n sections of one ABCD in cascade, by repeated squaring
proc gomatt::stage::power {matrix count} {
    set result [identity]
    while {$count > 0} {
        if {$count & 1} { set result [cascade $result $matrix] }
        set matrix [cascade $matrix $matrix]
        set count [expr {$count >> 1}]
    }
    return $result
}

# admittance into port 1 of a two-port in Y parameters, port 2 loaded by y
proc gomatt::stage::loaded {parameters y} {
    lassign $parameters y11 y12 y21 y22
    sub $y11 [div [mul $y12 $y21] [add $y22 $y]]
}

# admittance y behind a series resistance
proc gomatt::stage::behind {y ohm} {
    div $y [add 1 [mul $ohm $y]]
}

# half the on switch's admittance to ground, at each of its terminals
proc gomatt::stage::half_on {switch w} {
    complex [expr {[dict get $switch g_on] / 2}] [expr {$w * [dict get $switch c_on] / 2}]
}

# R_P arms of a pi that an override leaves out, by port (a or b)
proc gomatt::stage::open_arms {stage} {
    if {![dict exists $stage open_arms]} { return {} }
    set open [dict get $stage open_arms]
    set label [expr {[dict exists $stage bit] ? "bit [dict get $stage bit]" : "stage"}]
    if {[catch {llength $open} count]} { gomatt::fail "$label: open_arms '$open' is not a list" }
    if {!$count} { return {} }
    if {[dict get $stage type] ne "pi"} {
        gomatt::fail "$label: open_arms '$open' on a [dict get $stage type] pad, which has one middle arm"
    }
    if {$count > 1 || [lindex $open 0] ni {a b}} {
        gomatt::fail "$label: open_arms '$open' is not one arm, a or b"
    }
    return $open
}

# Stage pieces, bypass or attenuate, as a dict: ohm, end_a, end_b, pad, r
# (resistor Y parameters), y_shunt, arm, arm_nodes (a and b less an open arm,
# or middle) and line (Y parameters of each half of a tee)
proc gomatt::stage::parts {stage state fit tag design} {
    set open [open_arms $stage]
    set w [omega $tag]
    set layout [dict get $design layout_factor]
    set series_switch [switch_model $fit [dict get $stage series_fingers] $tag $layout]
    set shunt_switch [switch_model $fit [dict get $stage shunt_fingers] $tag $layout]
    switch -- $state {
        bypass { set series_on 1 }
        attenuate { set series_on 0 }
        default { gomatt::fail "stage: state '$state' is not bypass or attenuate" }
    }

    # series switch across the pad, drain at a and source at b
    if {$series_on} {
        set y_switch [complex [expr {1.0 / [dict get $series_switch ron]}] 0]
        set y_a [half_on $series_switch $w]
        set y_b $y_a
    } else {
        set y_switch [complex [dict get $series_switch g_off_ds] [expr {$w * [dict get $series_switch c_off_ds]}]]
        set y_a [complex [dict get $series_switch g_off_dg] [expr {$w * [dict get $series_switch c_off_dg]}]]
        set y_b [complex [dict get $series_switch g_off_sg] [expr {$w * [dict get $series_switch c_off_sg]}]]
    }

    # shunt switch to ground, drain on the arm
    if {$series_on} {
        set y_shunt [complex [expr {[dict get $shunt_switch g_off_dg] + [dict get $shunt_switch g_off_ds]}] \
                             [expr {$w * ([dict get $shunt_switch c_off_dg] + [dict get $shunt_switch c_off_ds])}]]
    } else {
        set y_shunt [add [expr {1.0 / [dict get $shunt_switch ron]}] [half_on $shunt_switch $w]]
    }

    # pad wiring: each shunt arm's in series with its switch, and each chain
    # of a series resistor's at its ends
    set wiring [dict get $design pad_wiring]
    set y_shunt [behind $y_shunt [dict get $wiring shunt_arm_ohm]]
    set r {}
    dict for {name groups} [dict get $stage resistors] {
        set chain_ohm [expr {$name eq "r_shunt" ? 0.0 : [dict get $wiring series_chain_ohm]}]
        dict set r $name [resistor_y $fit $groups $tag $chain_ohm]
    }
    set arm [loaded [dict get $r r_shunt] $y_shunt]
    set device_a $y_a
    set device_b $y_b

    set line {}
    switch -- [dict get $stage type] {
        pi {
            set pad [from_y [dict get $r r_series]]
            set arm_nodes [lmap node {a b} {expr {$node in $open ? [continue] : $node}}]
            foreach node $arm_nodes { set y_$node [add [set y_$node] $arm] }
        }
        tee {
            set line [dict get $r r_series]
            set half [from_y $line]
            set pad [cascade $half [shunt $arm] $half]
            set arm_nodes middle
        }
        bridged_t {
            set line [dict get $r r_arm]
            set half [from_y $line]
            set pad [in_parallel [cascade $half [shunt $arm] $half] [from_y [dict get $r r_bridge]]]
            set arm_nodes middle
        }
        default { gomatt::fail "stage: pad '[dict get $stage type]' is not known" }
    }
    if {[real $y_switch] != 0 || [imag $y_switch] != 0} {
        set pad [in_parallel $pad [series [div 1 $y_switch]]]
    }

    # stage wiring at each port: trunk resistance outside, its capacitance inside
    set ohm [dict get $design stage_wiring port_ohm]
    set y_wire [complex 0 [expr {$w * [dict get $design stage_wiring port_ff] * 1e-15}]]
    dict create ohm $ohm end_a [add $y_wire $y_a] end_b [add $y_wire $y_b] pad $pad \
        r $r y_shunt $y_shunt arm $arm arm_nodes $arm_nodes line $line y_switch $y_switch \
        wire $y_wire device_a $device_a device_b $device_b
}

# Indices of fits or designs among those seen, compared by content. A sizing
# has few of them, so a memo key can hold an index in place of the long text.
# Past 64 the memo starts again, before any index of this call is handed out,
# as the indices are reused.
proc gomatt::stage::memo_index {args} {
    variable held
    variable memo
    set indices [lmap value $args {lsearch -exact $held $value}]
    if {-1 ni $indices} { return $indices }
    set missing [lsort -unique [lmap value $args index $indices {expr {$index < 0 ? $value : [continue]}}]]
    if {[llength $held] + [llength $missing] > 64} {
        set held {}
        array unset memo
        set indices [lrepeat [llength $args] -1]
    }
    lmap value $args index $indices {
        if {$index < 0} { set index [lsearch -exact $held $value] }
        if {$index < 0} {
            lappend held $value
            set index [expr {[llength $held] - 1}]
        }
        set index
    }
}

# what of a stage its model is drawn from
proc gomatt::stage::drawn {stage} {
    open_arms $stage
    dict filter $stage key type series_fingers shunt_fingers resistors open_arms
}

# Stage ABCD, bypass or attenuate, kept for the next call with the same
# inputs. Only the drawn devices of the stage go to parts, so the sizing's
# passes over one drawing share their matrices.
proc gomatt::stage::abcd {stage state fit tag design} {
    variable memo
    set drawn [drawn $stage]
    set key [list abcd {*}[memo_index $fit $design] $tag $state $drawn]
    if {[info exists memo($key)]} { return $memo($key) }
    set parts [parts $drawn $state $fit $tag $design]
    set ohm [dict get $parts ohm]
    set memo($key) [cascade [series $ohm] [shunt [dict get $parts end_a]] [dict get $parts pad] \
        [shunt [dict get $parts end_b]] [series $ohm]]
}

# Stage ABCD as a section of a line with a common vss return (eighteen
# reals, see gomatt::twoport::return_product). The shunt arms and the rppd
# bodies sit on the vss net in the extracted block, so the pad with its arms
# is referred to the return. The series switch's capacitance at a and b is
# mostly to its gate, which returns through the gate resistor and the
# decoder, so it stays on ground with the trunk's.
proc gomatt::stage::returned {stage state fit tag design} {
    variable memo
    set drawn [drawn $stage]
    set key [list returned {*}[memo_index $fit $design] $tag $state $drawn]
    if {[info exists memo($key)]} { return $memo($key) }
    set parts [parts $drawn $state $fit $tag $design]

    # admittances of the pad and its arms among a, b and the return, each row and column summing to zero
    set arms {}
    foreach node {a b} {
        lappend arms [expr {$node in [dict get $parts arm_nodes] ? [dict get $parts arm] : 0}]
    }
    lassign [to_y [cascade [shunt [lindex $arms 0]] [dict get $parts pad] [shunt [lindex $arms 1]]]] \
        y11 y12 y21 y22
    set y3 [list $y11 $y12 [neg [add $y11 $y12]] $y21 $y22 [neg [add $y21 $y22]] \
        [neg [add $y11 $y21]] [neg [add $y12 $y22]] [add [add $y11 $y12] [add $y21 $y22]]]

    set port [lift [flat [series [dict get $parts ohm]]]]
    set end_a [lift [flat [shunt [add [dict get $parts wire] [dict get $parts device_a]]]]]
    set end_b [lift [flat [shunt [add [dict get $parts wire] [dict get $parts device_b]]]]]
    set result $port
    foreach section [list $end_a [from_y3 $y3] $end_b $port] {
        set result [return_product $result $section]
    }
    set memo($key) $result
}

# stage alone, dB and degrees
proc gomatt::stage::figures {stage state fit tag design} {
    lassign [to_s [abcd $stage $state $fit $tag $design] [dict get $design z0]] s11 s12 s21 s22
    dict create loss [expr {-[db $s21]}] phase [degrees $s21] \
        return_in [expr {-[db $s11]}] return_out [expr {-[db $s22]}]
}

# A stage for a bit, sized for its step plus its own bypass loss at the band's centre.
# With spread fits the step is centred between its least and greatest over
# those corners rather than exact at typical, so the switch spread falls evenly
# on both sides. offset (dB) raises the step from there, for the trim.
proc gomatt::stage::build {type bit ksw series_fingers design typical {spread_fits {}} {offset 0.0}} {
    check_fit $typical
    if {![gomatt::is_finite $ksw] || $ksw <= 0 || $ksw >= 1} {
        gomatt::fail "bit $bit: K_SW '$ksw' is not between 0 and 1"
    }
    if {![string is integer -strict $series_fingers] || $series_fingers < 1} {
        gomatt::fail "bit $bit: series finger count '$series_fingers' is not a whole number above 0"
    }
    if {![gomatt::is_finite $offset]} { gomatt::fail "bit $bit: offset '$offset' is not a number" }
    set pad_loss $bit
    set aim $bit
    set stage [size_pad $type $bit $ksw $series_fingers $design $typical pad_loss $aim]
    if {[llength $spread_fits]} {
        set tag [gomatt::design::centre_tag $design]
        set steps [lmap fit $spread_fits {step $stage $fit $tag $design}]
        set centre [expr {([tcl::mathfunc::max {*}$steps] + [tcl::mathfunc::min {*}$steps]) / 2 - $bit}]
        set aim [expr {[step $stage $typical $tag $design] - $centre}]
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

# on-resistance as drawn at each finger count, kept for the next call
proc gomatt::stage::rons {fit counts tag layout} {
    variable memo
    set key [list rons [memo_index $fit] $counts $tag $layout]
    if {[info exists memo($key)]} { return $memo($key) }
    set memo($key) [lmap count $counts {dict get [switch_model $fit $count $tag $layout] ron}]
}

# shunt finger count nearest a target Ron
proc gomatt::stage::shunt_count {fit target layout bit tag} {
    set counts [lsort -integer [dict keys [dict get $fit switch]]]
    set best {}
    foreach count $counts ron [rons $fit $counts $tag $layout] {
        set distance [expr {abs(log($ron / $target))}]
        if {$best eq "" || $distance < [lindex $best 1]} { set best [list $count $distance $ron] }
    }
    lassign $best count distance ron
    if {$count == [lindex $counts end] && $count * $ron / $target > $count + 0.5} {
        gomatt::fail [format "bit %s: a shunt switch of %.3g ohm needs more than the %d swept fingers" $bit $target $count]
    }
    return $count
}

proc gomatt::stage::gate_units {fit fingers} {
    if {![dict exists $fit switch $fingers gate_units]} {
        gomatt::fail "stage: device fit has no gate resistor for $fingers fingers"
    }
    dict get $fit switch $fingers gate_units
}

# Time in ns for the stage to come within 0.1 dB of each state's loss at one
# corner. A gate rises as 1 - exp(-t/tau) through its resistor, tau the
# chain's Elmore time constant with its body capacitance, an on switch's
# Ron goes as 1/(Vg - Vt), and the loss error is the state's sensitivity to Ron
# times the Ron excess. A falling gate is taken as settled once below Vt.
proc gomatt::stage::settling {stage fit design vdd} {
    set lower [gomatt::design::lower_tag $design]
    set tag [gomatt::design::centre_tag $design]
    set threshold [dict get $design threshold_v]
    set unit_ohm [dict get $fit rppd_bias_unit_ohm]
    set taus [dict create]
    foreach group {series shunt} {
        set fingers [dict get $stage ${group}_fingers]
        if {![dict exists $fit switch $fingers c_gate]} {
            gomatt::fail "stage: device fit has no gate capacitance for $fingers fingers"
        }
        dict set taus $group [gomatt::device::gate_tau [dict get $stage ${group}_gate_units] $unit_ohm \
            [expr {[figure $fit rppd_bias_unit_c_sub_ff $lower] * 1e-15}] [expr {[dict get $fit switch $fingers c_gate] * 1e-15}]]
    }
    set slowest 0.0
    foreach {state rising falling} {bypass series shunt attenuate shunt series} {
        set loss [dict get [figures $stage $state $fit $tag $design] loss]
        set factors [dict get $design layout_factor]
        set high [dict replace $design layout_factor [dict replace $factors ron [expr {[dict get $factors ron] * 1.01}]]]
        set sensitivity [expr {abs([dict get [figures $stage $state $fit $tag $high] loss] - $loss) / 0.01}]
        set ratio [expr {$sensitivity * $vdd / (0.1 * ($vdd - $threshold))}]
        set rise [expr {[dict get $taus $rising] * log(max(1.0, $ratio))}]
        set fall [expr {[dict get $taus $falling] * log($vdd / $threshold)}]
        set slowest [expr {max($slowest, $rise, $fall)}]
    }
    expr {$slowest * 1e9}
}

# pad sized until its typical step is aim dB
proc gomatt::stage::size_pad {type bit ksw series_fingers design typical pad_loss_name aim} {
    upvar 1 $pad_loss_name pad_loss
    set z0 [dict get $design z0]
    set layout [dict get $design layout_factor]
    set unit [dict get $typical rppd_unit_ohm]
    set max_units [dict get $design max_units]
    set tag [gomatt::design::centre_tag $design]
    for {set pass 0} {$pass < 6} {incr pass} {
        set values [gomatt::pad::values $type $pad_loss $z0 $bit]
        set shunt [dict get $values r_shunt]
        set shunt_fingers [shunt_count $typical [expr {$ksw * $shunt}] $layout $bit $tag]
        set ron [dict get [switch_model $typical $shunt_fingers $tag $layout] ron]
        set wiring_ohm [dict get $design pad_wiring shunt_arm_ohm]
        dict set values r_shunt [expr {$shunt - $ron - $wiring_ohm}]
        set resistors {}
        dict for {name value} $values {
            if {$value <= 0} {
                gomatt::fail "bit $bit: $type $name is $value ohm after the switch takes its share"
            }
            gomatt::pad::check_buildable $bit $name $value $unit $max_units
            dict set resistors $name [quantise $value $unit $max_units]
        }
        set arm [expr {$ron + $wiring_ohm + [dict get [resistor $typical [dict get $resistors r_shunt] $tag] ohm]}]
        set stage [dict create type $type bit $bit pad_loss $pad_loss ksw $ksw \
            ksw_built [expr {$ron / $arm}] series_fingers $series_fingers \
            shunt_fingers $shunt_fingers resistors $resistors \
            series_gate_units [gate_units $typical $series_fingers] \
            shunt_gate_units [gate_units $typical $shunt_fingers]]
        set pad_loss [expr {$pad_loss + $aim - [step $stage $typical $tag $design]}]
        if {$pad_loss <= 0} { gomatt::fail "bit $bit: $type cannot reach its step" }
    }
    return $stage
}
