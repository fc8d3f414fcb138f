namespace eval gomatt::write {
    variable resistor_names {
        pi        {r_series r_shunt}
        tee       {r_series r_shunt}
        bridged_t {r_bridge r_arm r_shunt}
    }
    variable bleed_ohm 20000

    # decoder gate of each output, pins in the kit's order
    variable decoder_cells {
        bypass    sg13g2_nor2b_1
        attenuate sg13g2_and2_1
    }
}

proc gomatt::write::subckt_name {bit} {
    return "stage_[string map {. p} $bit]db"
}

proc gomatt::write::check_stage {stage} {
    variable resistor_names
    foreach key {type bit series_fingers shunt_fingers resistors series_gate_units shunt_gate_units} {
        if {![dict exists $stage $key]} { gomatt::fail "write: stage lacks '$key'" }
    }
    set bit [dict get $stage bit]
    set type [dict get $stage type]
    if {![dict exists $resistor_names $type]} {
        gomatt::fail "bit $bit: pad '$type' is not one of [join [dict keys $resistor_names] {, }]"
    }
    foreach key {series_fingers shunt_fingers series_gate_units shunt_gate_units} {
        set value [dict get $stage $key]
        if {![string is integer -strict $value] || $value < 1} {
            gomatt::fail "bit $bit: $key '$value' is not a whole number above 0"
        }
    }
    gomatt::stage::open_arms $stage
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

# SPICE subcircuit of one stage, a at rf_in and b at rf_out
proc gomatt::write::stage {stage design} {
    check_stage $stage
    set type [dict get $stage type]
    set bit [dict get $stage bit]
    set name [subckt_name $bit]
    set series_units [dict get $stage series_gate_units]
    set shunt_units [dict get $stage shunt_gate_units]
    set rppd_w [dict get $design rppd_w_um]
    set rppd_l [dict get $design rppd_l_um]
    set resistors [dict get $stage resistors]

    set title "* $bit dB stage, $type pad"
    foreach arm [gomatt::stage::open_arms $stage] { append title ", its R_P arm at $arm left out" }
    set lines [list $title ".subckt $name a b bypass attenuate vss"]

    # series switch across the pad
    lappend lines [transistor series_switch a series_gate b [dict get $stage series_fingers] $design]
    lappend lines {*}[gate_resistor series_gate_resistor bypass series_gate $series_units $design]

    # series path
    switch -- $type {
        pi {
            set open [gomatt::stage::open_arms $stage]
            set arms [lmap arm {a b} {expr {$arm in $open ? [continue] : $arm}}]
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
        lappend lines {*}[gate_resistor shunt_gate_resistor_$arm attenuate shunt_gate_$arm $shunt_units $design]
    }

    lappend lines ".ends $name" ""
    join $lines \n
}

# stages in line order, each bit of the design exactly once
proc gomatt::write::line_stages {params design} {
    if {[catch {dict size $params}]} { gomatt::fail "netlist: params are not a dict" }
    foreach key {order stages} {
        if {![dict exists $params $key]} { gomatt::fail "netlist: params lack '$key'" }
    }
    set order [lrange [dict get $params order] 0 end]
    set stages [dict get $params stages]
    set stage_bits {}
    foreach stage $stages {
        if {[catch {dict exists $stage bit} found] || !$found} {
            gomatt::fail "netlist: a stage in params lacks its bit"
        }
        lappend stage_bits [dict get $stage bit]
    }
    if {$stage_bits ne $order} {
        gomatt::fail "netlist: params order {$order} disagrees with the bits of the stages {$stage_bits}"
    }
    set bits [dict get $design bits]
    foreach bit $bits {
        set count [llength [lsearch -all -exact $order $bit]]
        if {$count == 0} { gomatt::fail "netlist: bit $bit has no stage in params" }
        if {$count > 1} { gomatt::fail "netlist: bit $bit has $count stages in params" }
    }
    foreach bit $order {
        if {$bit ni $bits} { gomatt::fail "netlist: params have a stage for bit $bit, which the design does not have" }
    }
    return $stages
}

# Bias units of the bleed resistor, enough at the corner of the lowest unit
proc gomatt::write::bleed_units {fits design} {
    variable bleed_ohm
    if {[catch {dict size $fits} size] || !$size} { gomatt::fail "netlist: device fits are not a dict of corners" }
    set least {}
    dict for {corner fit} $fits {
        if {[catch {dict exists $fit rppd_bias_unit_ohm} found] || !$found} {
            gomatt::fail "netlist: device fit at $corner lacks 'rppd_bias_unit_ohm'"
        }
        set ohm [dict get $fit rppd_bias_unit_ohm]
        if {![gomatt::is_finite $ohm] || $ohm <= 0} {
            gomatt::fail "netlist: rppd bias unit of '$ohm' ohm at $corner is not a positive number"
        }
        if {$least eq "" || $ohm < $least} {
            set least $ohm
            set weakest $corner
        }
    }
    set limit [dict get $design max_units]
    for {set count 1} {$count <= $limit} {incr count} {
        if {$count * $least >= $bleed_ohm} { return $count }
    }
    gomatt::fail [format "netlist: %d bias units of %g ohm at %s stay under the %g ohm bleed resistor" \
        $limit $least $weakest $bleed_ohm]
}

proc gomatt::write::numbered {name count} {
    set nets {}
    for {set index 0} {$index < $count} {incr index} { lappend nets ${name}_$index }
    return $nets
}

proc gomatt::write::decoder_ports {count} {
    concat [numbered code $count] enable [numbered bypass $count] [numbered attenuate $count] vdd vss
}

# decoder row, one gate per output
# sg13g2_nor2b_1 gives Y = B_N and not A, so enable goes to B_N and the code to A.
proc gomatt::write::decoder {count} {
    variable decoder_cells
    set lines [list "* decoder, every output low while enable is low" ".subckt decoder_row [decoder_ports $count]"]
    for {set index 0} {$index < $count} {incr index} {
        dict for {output cell} $decoder_cells {
            lappend lines "X${output}_gate_$index ${output}_$index code_$index enable vdd vss $cell"
        }
    }
    lappend lines ".ends decoder_row" ""
    join $lines \n
}

# SPICE text of the whole block, stages in the params' line order
proc gomatt::write::netlist {params design fits} {
    set stages [line_stages $params $design]
    if {[catch {dict exists $fits typical} found] || !$found} { gomatt::fail "netlist: device fits lack corner typical" }
    set bleed [bleed_units $fits $design]
    set bits [dict get $design bits]
    set count [llength $bits]

    set text "* Generated by make netlist (tool/gomatt netlist) from the sizing. Do not edit.\n"
    append text "* The decoder's kit cells are not included. A deck that runs this netlist\n"
    append text "* includes sg13g2_stdcell.spice from the PDK itself.\n\n"

    # stage subcircuits
    foreach bit $bits {
        append text [stage [lindex $stages [lsearch -exact [dict get $params order] $bit]] $design] \n
    }
    append text [decoder $count] \n

    # top, with a port inductor at each end where the sizing has one
    set lines [list ".subckt step_attenuator rf_in rf_out [numbered code $count] enable vdd vss"]
    lappend lines "Xdecoder [decoder_ports $count] decoder_row"
    set first rf_in
    set last rf_out
    if {[dict exists $params inductor]} {
        set spiral [dict get $params inductor]
        set first line_in
        set last line_out
        lappend lines "* port inductors, substrate on vss"
        lappend lines [gomatt::inductor::instance inductor_in rf_in line_in vss $spiral]
        lappend lines [gomatt::inductor::instance inductor_out line_out rf_out vss $spiral]
    }
    lappend lines "* stages along the line, rf_in side first"
    set from $first
    set position 0
    foreach stage $stages {
        incr position
        set bit [dict get $stage bit]
        set index [lsearch -exact $bits $bit]
        set to [expr {$position == [llength $stages] ? $last : "line_$position"}]
        set name [subckt_name $bit]
        lappend lines "X$name $from $to bypass_$index attenuate_$index vss $name"
        set from $to
    }
    lappend lines "* bleed resistor, $bleed bias units"
    lappend lines {*}[resistor bleed_resistor $first vss [list [list $bleed 1]] \
        [dict get $design bias_w_um] [dict get $design bias_l_um]]
    lappend lines ".ends step_attenuator" ""
    append text [join $lines \n]
}
