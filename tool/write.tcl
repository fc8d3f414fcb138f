namespace eval gomatt::write {
    variable resistor_names {
        pi        {r_series r_shunt}
        tee       {r_series r_shunt}
        bridged_t {r_bridge r_arm r_shunt}
    }
}

proc gomatt::write::subckt_name {bit} {
    return "stage_[string map {. p} $bit]db"
}

proc gomatt::write::check_stage {stage fit} {
    variable resistor_names
    foreach key {type bit series_fingers shunt_fingers resistors} {
        if {![dict exists $stage $key]} { gomatt::fail "write: stage lacks '$key'" }
    }
    set bit [dict get $stage bit]
    set type [dict get $stage type]
    if {![dict exists $resistor_names $type]} {
        gomatt::fail "bit $bit: pad '$type' is not one of [join [dict keys $resistor_names] {, }]"
    }
    foreach key {series_fingers shunt_fingers} {
        set value [dict get $stage $key]
        if {![string is integer -strict $value] || $value < 1} {
            gomatt::fail "bit $bit: $key '$value' is not a whole number above 0"
        }
    }
    set resistors [dict get $stage resistors]
    if {[catch {dict size $resistors}]} {
        gomatt::fail "bit $bit: resistors '$resistors' are not a dict of names"
    }
    foreach name [dict get $resistor_names $type] {
        if {![dict exists $resistors $name]} { gomatt::fail "bit $bit: $type pad lacks resistor $name" }
    }
    dict for {name groups} $resistors {
        if {$name ni [dict get $resistor_names $type]} { gomatt::fail "bit $bit: $type pad has no resistor $name" }
        if {![llength $groups]} { gomatt::fail "bit $bit: $name has no rppd groups" }
        foreach group $groups {
            if {[llength $group] != 2} { gomatt::fail "bit $bit: $name group '$group' is not {series parallel}" }
            foreach count $group {
                if {![string is integer -strict $count] || $count < 1} {
                    gomatt::fail "bit $bit: $name group '$group' is not two whole numbers above 0"
                }
            }
        }
    }
    if {![dict exists $fit rppd_bias_unit_ohm]} { gomatt::fail "bit $bit: device fit lacks 'rppd_bias_unit_ohm'" }
    set bias [dict get $fit rppd_bias_unit_ohm]
    if {![gomatt::is_finite $bias] || $bias <= 0} {
        gomatt::fail "bit $bit: rppd bias unit of '$bias' ohm is not a positive number"
    }
}

# One resistor of rppd units between two nets: every group is `parallel`
# chains of `series` units, and every unit is its own instance.
proc gomatt::write::resistor {prefix from to groups w_um l_um} {
    set lines {}
    set group_index 0
    foreach group $groups {
        incr group_index
        lassign $group series parallel
        for {set chain 1} {$chain <= $parallel} {incr chain} {
            set node $from
            for {set unit 1} {$unit <= $series} {incr unit} {
                set stem ${prefix}_group${group_index}_chain${chain}
                set next [expr {$unit == $series ? $to : "${stem}_node$unit"}]
                lappend lines [format "X%s_unit%d %s %s vss rppd w=%gu l=%gu b=0" $stem $unit $node $next $w_um $l_um]
                set node $next
            }
        }
    }
    return $lines
}

# A gate resistor of whole bias units in series
proc gomatt::write::gate_resistor {prefix from to count design} {
    resistor $prefix $from $to [list [list $count 1]] [dict get $design bias_w_um] [dict get $design bias_l_um]
}

proc gomatt::write::transistor {name drain gate source fingers design} {
    format "X%s %s %s %s vss sg13_lv_nmos w=%gu l=%gu ng=%d z1=%gu z2=%gu" $name $drain $gate $source \
        [expr {$fingers * [dict get $design finger_um]}] [dict get $design length_um] $fingers \
        [dict get $design end_diffusion_um] [dict get $design shared_diffusion_um]
}

# Bias units in series for one gate resistor
proc gomatt::write::gate_units {design fit} {
    expr {max(1, round([dict get $design gate_ohm] / double([dict get $fit rppd_bias_unit_ohm])))}
}

# SPICE subcircuit of one stage, a at rf_in and b at rf_out
proc gomatt::write::stage {stage design fit} {
    check_stage $stage $fit
    set type [dict get $stage type]
    set bit [dict get $stage bit]
    set name [subckt_name $bit]
    set gate_units [gate_units $design $fit]
    set rppd_w [dict get $design rppd_w_um]
    set rppd_l [dict get $design rppd_l_um]
    set resistors [dict get $stage resistors]

    set lines [list "* $bit dB stage, $type pad" ".subckt $name a b bypass attenuate vss"]

    # series switch across the pad
    lappend lines [transistor series_switch a series_gate b [dict get $stage series_fingers] $design]
    lappend lines {*}[gate_resistor series_gate_resistor bypass series_gate $gate_units $design]

    # series path
    switch -- $type {
        pi {
            set arms {a b}
            lappend lines {*}[resistor r_series a b [dict get $resistors r_series] $rppd_w $rppd_l]
        }
        tee - bridged_t {
            set arms {middle}
            set line [expr {$type eq "tee" ? "r_series" : "r_arm"}]
            lappend lines {*}[resistor ${line}_a a middle [dict get $resistors $line] $rppd_w $rppd_l]
            lappend lines {*}[resistor ${line}_b middle b [dict get $resistors $line] $rppd_w $rppd_l]
            if {$type eq "bridged_t"} {
                lappend lines {*}[resistor r_bridge a b [dict get $resistors r_bridge] $rppd_w $rppd_l]
            }
        }
    }

    # shunt arms
    foreach arm $arms {
        set prefix [expr {$type eq "pi" ? "r_shunt_$arm" : "r_shunt"}]
        lappend lines {*}[resistor $prefix $arm shunt_$arm [dict get $resistors r_shunt] $rppd_w $rppd_l]
        lappend lines [transistor shunt_switch_$arm shunt_$arm shunt_gate_$arm vss [dict get $stage shunt_fingers] $design]
        lappend lines {*}[gate_resistor shunt_gate_resistor_$arm attenuate shunt_gate_$arm $gate_units $design]
    }

    lappend lines ".ends $name" ""
    join $lines \n
}
