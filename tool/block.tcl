# figures of the whole sized line at each corner
namespace eval gomatt::block {
    namespace path ::gomatt::twoport
    variable figures {settling_ns input_p1db_dbm decoder_current_ua}

    # inputs of each decoder cell in the netlist writer's pin order, code bit first
    variable decoder_inputs {
        sg13g2_nor2b_1 {A B_N}
        sg13g2_and2_1  {A B}
    }
}

# slowest stage at one corner, ns
proc gomatt::block::settling {stages fit design vdd} {
    if {![llength $stages]} { gomatt::fail "block: no stages" }
    set slowest {}
    foreach stage $stages {
        set time [gomatt::stage::settling $stage $fit $design $vdd]
        if {$slowest eq "" || $time > $slowest} { set slowest $time }
    }
    return $slowest
}

# admittance into a gate resistor of whole bias units, far end grounded
proc gomatt::block::chain_y {fit units tag} {
    foreach name {rppd_bias_unit_ohm rppd_bias_unit_c_sub_ff} {
        if {![dict exists $fit $name]} { gomatt::fail "block: device fit lacks '$name'" }
    }
    set bias [dict replace $fit rppd_unit_ohm [dict get $fit rppd_bias_unit_ohm] \
        rppd_unit_c_sub_ff [dict get $fit rppd_bias_unit_c_sub_ff]]
    lindex [gomatt::stage::resistor_y $bias [list [list $units 1]] $tag] 0
}

# Gate star of an off switch, as Cx at each tag and Ct (F).
# The fit's off pi was swept with the gate held through the table's own chain
# Yc, so c_off_dg and c_off_sg are drain and source to ground, not to the gate.
# With drain-gate and source-gate capacitance Cx (equal, as the fit's equal
# g_off_dg and g_off_sg show) and Ct = 2 Cx + Cgb, the gate follows the drain
# by k = j w Cx / (Yc + j w Ct). The star then adds 2 |k|^2 Re(Yc) of loss from
# drain to ground and |k|^2 (Ct + Im(Yc) / w) to the drain-source capacitance.
# So g_off_dg gives |k| at each tag, and a line through c_off_ds against |k|^2
# over the fit's swept tags gives Ct. g_off_ds is not used, because any conductance
# straight from drain to source adds to it and cancels from g_off_dg (at
# slow_hot and 14 fingers, 0.18 uS against 4.3 uS from the gate).
proc gomatt::block::gate_star {fit fingers} {
    set units [gomatt::stage::gate_units $fit $fingers]
    if {![dict exists $fit rppd_bias_unit_c_sub_ff]} { gomatt::fail "block: device fit lacks 'rppd_bias_unit_c_sub_ff'" }
    set tags [dict keys [dict get $fit rppd_bias_unit_c_sub_ff]]
    set squares {}
    set capacitances {}
    set chains {}
    foreach tag $tags {
        foreach name {g_off_dg c_off_ds} {
            if {![dict exists $fit switch $fingers $name $tag]} {
                gomatt::fail "block: switch table lacks $name at $fingers fingers and $tag"
            }
        }
        set chain [chain_y $fit $units $tag]
        set micro [dict get $fit switch $fingers g_off_dg $tag]
        set squared [expr {$micro * 1e-6 / (2 * [real $chain])}]
        if {![gomatt::is_finite $squared] || $squared <= 0 || $squared >= 0.25} {
            gomatt::fail [format "block: g_off_dg of %s uS at %d fingers and %s gives |k| squared %.4g, not between 0 and 0.25" \
                $micro $fingers $tag $squared]
        }
        lappend squares $squared
        lappend capacitances [expr {[dict get $fit switch $fingers c_off_ds $tag] * 1e-15
            - $squared * [imag $chain] / [gomatt::stage::omega $tag]}]
        lappend chains $chain
    }
    set low [tcl::mathfunc::min {*}$squares]
    if {[tcl::mathfunc::max {*}$squares] - $low <= 1e-9 * $low} {
        gomatt::fail "block: g_off_dg at $fingers fingers does not change over the band, so the gate's capacitance cannot be found"
    }
    set total [lindex [gomatt::device::line $squares $capacitances] 1]

    set star [dict create total $total]
    foreach tag $tags squared $squares chain $chains {
        set w [gomatt::stage::omega $tag]
        set coupling [expr {sqrt($squared) * [mod [add $chain [complex 0 [expr {$w * $total}]]]] / $w}]
        # a gate-body capacitance below 0 beyond rounding
        if {$total < 2 * $coupling * (1 - 1e-3)} {
            gomatt::fail [format "block: the off figures at %d fingers give Ct %.4g fF below twice Cx %.4g fF at %s" \
                $fingers [expr {$total * 1e15}] [expr {$coupling * 1e15}] $tag]
        }
        dict set star $tag $coupling
    }
    return $star
}

# How far an off switch's gate follows its drain with the source grounded,
# as a complex ratio, the gate held through a chain of units
proc gomatt::block::gate_follow {fit fingers units tag} {
    set star [gate_star $fit $fingers]
    set w [gomatt::stage::omega $tag]
    div [complex 0 [expr {$w * [dict get $star $tag]}]] \
        [add [chain_y $fit $units $tag] [complex 0 [expr {$w * [dict get $star total]}]]]
}

# swing at which the switch begins to conduct, V
proc gomatt::block::onset {k threshold} {
    expr {$threshold / max([mod $k], [mod [sub 1 $k]])}
}

# Complex voltage across every off shunt switch at code 0 per volt of the
# source's open-circuit amplitude, z0 source and load, as {stage node volts}
proc gomatt::block::shunt_swings {stages fit tag design} {
    set z0 [dict get $design z0]
    set matrices {}
    foreach stage $stages {
        dict set matrices [dict get $stage bit] bypass [gomatt::stage::abcd $stage bypass $fit $tag $design]
    }
    set sections [gomatt::choose::sections $stages 0 $fit $tag $design $matrices]

    # voltage and current at every junction, back from 1 V on the load
    set states [list [list [c 1.0] [c [expr {1.0 / $z0}]]]]
    foreach section [lreverse $sections] {
        lassign $section a b c d
        lassign [lindex $states 0] volts amps
        set states [linsert $states 0 [list [add [mul $a $volts] [mul $b $amps]] [add [mul $c $volts] [mul $d $amps]]]]
    }
    lassign [lindex $states 0] volts amps
    set emf [add $volts [mul $z0 $amps]]

    # section 2n + 1 is stage n
    set swings {}
    set index 1
    foreach stage $stages {
        set parts [gomatt::stage::parts $stage bypass $fit $tag $design]
        set ohm [dict get $parts ohm]
        lassign [lindex $states $index] volts_in amps_in
        lassign [lindex $states [expr {$index + 1}]] volts_out amps_out
        set nodes [dict create a [sub $volts_in [mul $ohm $amps_in]] b [add $volts_out [mul $ohm $amps_out]]]
        # a tee's middle node from its two halves
        if {"middle" in [dict get $parts arm_nodes]} {
            lassign [dict get $parts line] y11 y12 y21 y22
            dict set nodes middle [neg [div [add [mul $y21 [dict get $nodes a]] [mul $y12 [dict get $nodes b]]] \
                [add [add $y11 $y22] [dict get $parts arm]]]]
        }
        lassign [dict get $parts r r_shunt] r11 r12 r21 r22
        foreach node [dict get $parts arm_nodes] {
            set drain [neg [div [mul $r21 [dict get $nodes $node]] [add $r22 [dict get $parts y_shunt]]]]
            lappend swings [list $stage $node [div $drain $emf]]
        }
        incr index 2
    }
    return $swings
}

# Input P1dB in dBm: the available power at which the first off shunt switch
# reaches its onset, least over the tones, with what sets it
proc gomatt::block::input_p1db {stages fit design {tags {}}} {
    if {$tags eq ""} { set tags [gomatt::design::tags $design] }
    set z0 [dict get $design z0]
    set threshold [dict get $design threshold_v]
    set least {}
    foreach tag $tags {
        foreach swing [shunt_swings $stages $fit $tag $design] {
            lassign $swing stage node volts
            set k [gate_follow $fit [dict get $stage shunt_fingers] [dict get $stage shunt_gate_units] $tag]
            set limit [onset $k $threshold]
            set per_volt [mod $volts]
            # a switch with no swing never starts to conduct
            if {$per_volt <= 0} continue
            set amplitude [expr {$limit / $per_volt}]
            set dbm [expr {10 * log10($amplitude ** 2 / (8.0 * $z0) / 1e-3)}]
            if {$least eq "" || $dbm < [dict get $least dbm]} {
                set least [dict create dbm $dbm tag $tag bit [dict get $stage bit] node $node \
                    k $k onset_v $limit per_volt $per_volt]
            }
        }
    }
    if {$least eq ""} { gomatt::fail "block: no off shunt switch sees a swing" }
    return $least
}

# Greatest static supply current of the decoder row in uA, over every code
# with enable high and low, from each cell's leakage in that state
proc gomatt::block::decoder_current {library count} {
    variable decoder_inputs
    set cells [dict values $gomatt::write::decoder_cells]
    foreach cell $cells {
        if {![dict exists $decoder_inputs $cell]} { gomatt::fail "block: decoder cell $cell has no input pins listed" }
    }
    set greatest {}
    foreach enable {1 0} {
        for {set code 0} {$code < (1 << $count)} {incr code} {
            set total 0.0
            for {set index 0} {$index < $count} {incr index} {
                set level [expr {($code >> $index) & 1}]
                foreach cell $cells {
                    lassign [dict get $decoder_inputs $cell] code_pin enable_pin
                    set total [expr {$total + [gomatt::liberty::leakage $library $cell [list $code_pin $level $enable_pin $enable]]}]
                }
            }
            set current [expr {$total * [dict get $library unit] / [dict get $library nom_voltage] * 1e6}]
            if {$greatest eq "" || $current > $greatest} { set greatest $current }
        }
    }
    return $greatest
}

# Liberty file of a corner, under the kit in PDK_ROOT
proc gomatt::block::liberty_path {design corner} {
    global env
    if {![info exists env(PDK_ROOT)]} { gomatt::fail "block: PDK_ROOT is not set" }
    if {![dict exists $design decoder_liberty]} { gomatt::fail "block: design lacks 'decoder_liberty'" }
    set map [dict get $design decoder_liberty]
    if {[catch {dict size $map}] || ![dict exists $map $corner]} {
        gomatt::fail "block: decoder_liberty gives no library for corner $corner"
    }
    file join $env(PDK_ROOT) [dict get $design kit] [dict get $map $corner]
}

# every figure at every order corner, stages in line order
proc gomatt::block::predict {stages fits design} {
    set result [dict create]
    foreach corner [dict get $design order_corners] {
        if {![dict exists $fits $corner]} { gomatt::fail "block: device fits lack corner $corner" }
        set fit [dict get $fits $corner]
        set path [liberty_path $design $corner]
        set library [gomatt::liberty::read $path [dict values $gomatt::write::decoder_cells]]
        set vdd [dict get [gomatt::device::corner $corner] vdd]
        dict set result $corner [dict create \
            settling_ns [settling $stages $fit $design $vdd] \
            p1db [input_p1db $stages $fit $design] \
            decoder_current_ua [decoder_current $library [llength [dict get $design bits]]] \
            vdd $vdd liberty $path nom_voltage [dict get $library nom_voltage]]
    }
    return $result
}

proc gomatt::block::value {figures name} {
    if {$name eq "input_p1db_dbm"} { return [dict get $figures p1db dbm] }
    dict get $figures $name
}

proc gomatt::block::table {result} {
    variable figures
    set lines [list "corner\tfigure\tvalue"]
    dict for {corner values} $result {
        foreach name $figures {
            lappend lines [format "%s\t%s\t%.6g" $corner $name [value $values $name]]
        }
    }
    return "[join $lines \n]\n"
}

proc gomatt::block::report {result stages design sources command} {
    set order [join [lmap stage $stages {dict get $stage bit}] ", "]
    set z0 [dict get $design z0]
    lappend lines "## Block predictions" "" "Written by `$command`." ""
    lappend lines "The line of $order dB stages, rf_in side first, from [dict get $sources params] with the device fits in [dict get $sources devices], gives three figures at each order corner. Each is a model of the block, not a simulation of it." ""
    lappend lines "Settling is the slowest stage's estimate from the sizing (gate charging through its resistor chain and the loss error of the excess Ron), taken at each corner." ""
    lappend lines [format "Input P1dB is an onset estimate. At code 0 (every series switch on, every shunt switch off) the stage model, with layout factors 1 and no stage wiring or extraction allowance as in the schematic, gives the complex voltage V across each off shunt switch per volt of the open-circuit amplitude A of the %s ohm source, with a %s ohm load. Its gate floats behind the resistor chain of admittance Yc and follows the drain by k = j w Cx / (Yc + j w Ct), where Cx (to drain and to source) and Ct (the gate's whole capacitance) are found from the fit's g_off_dg and c_off_ds over the band, because its c_off_dg and c_off_sg are to ground rather than to the gate. P1dB is the available power A^2 / (8 x %s ohm) at which the first switch's swing reaches Vc = Vt / max(|k|, |1 - k|), Vt = %s V, least over %s. Forward bias of the drain junction to the grounded body, and how far past onset 1 dB of compression lies, are not in it." \
        $z0 $z0 $z0 [dict get $design threshold_v] [gomatt::design::band_words $design]] ""
    set differing {}
    set supplies {}
    dict for {corner values} $result {
        if {[dict get $values nom_voltage] != [dict get $values vdd]} {
            lappend differing [format "%s library at %s V" $corner [dict get $values nom_voltage]]
            lappend supplies [dict get $values vdd]
        }
    }
    set voltages ""
    if {[llength $differing]} {
        set voltages " The [join $differing { and the }] are not at the corner's supply of [join [lsort -unique $supplies] { or }] V, so those figures are the library's."
    }
    lappend lines "Decoder current is the static supply current of the decoder row (one [join [dict values $gomatt::write::decoder_cells] { and one }] a bit). It is the greatest over every code, with enable high and low, of the cells' summed state-dependent leakage_power from the kit's Liberty, divided by the library's nom_voltage.$voltages The switch gates' own leakage is not in it." ""

    lappend lines "| Corner | Settling (ns) | Input P1dB (dBm) | P1dB set by | Decoder current (uA) | Liberty |"
    lappend lines "| --- | --- | --- | --- | --- | --- |"
    dict for {corner values} $result {
        set p1db [dict get $values p1db]
        set k [dict get $p1db k]
        set limit [format "%s dB stage, node %s, %s GHz (k %.3f%+.3fj, Vc %.3f V, %.3f V per V of A)" \
            [dict get $p1db bit] [dict get $p1db node] [string map {g .} [dict get $p1db tag]] \
            [real $k] [imag $k] [dict get $p1db onset_v] [dict get $p1db per_volt]]
        lappend lines [format "| %s | %.2f | %.2f | %s | %.5f | %s |" $corner [dict get $values settling_ns] \
            [dict get $p1db dbm] $limit [dict get $values decoder_current_ua] [file tail [dict get $values liberty]]]
    }
    lappend lines "" ""
    join $lines \n
}

# Every row the tool predicts at every corner of the fits, each with the code
# and frequency where it is worst, as a table for the crossing study. The
# S-parameter rows are as drawn, the block rows on the schematic's basis as in
# predict.
proc gomatt::block::corners {stages fits design} {
    set schematic [gomatt::choose::schematic_basis $design]
    set lines [list "corner\tfigure\tvalue\tcode\tfrequency_ghz"]
    foreach corner [gomatt::device::corner_names] {
        if {![dict exists $fits $corner]} continue
        set fit [dict get $fits $corner]
        set located [gomatt::choose::located $stages $fit $design]
        foreach name {insertion_loss input_return_loss output_return_loss state_error state_error_rms phase_spread} {
            lassign [dict get $located $name] value code tag
            set unit [expr {$name eq "phase_spread" ? "deg" : "db"}]
            lappend lines [format "%s\t%s_%s\t%.4f\t%s\t%s" $corner $name $unit $value $code [string map {g .} $tag]]
        }
        set vdd [dict get [gomatt::device::corner $corner] vdd]
        lappend lines [format "%s\tsettling_ns\t%.4f\t-\t-" $corner [settling $stages $fit $schematic $vdd]]
        set p1db [input_p1db $stages $fit $schematic]
        lappend lines [format "%s\tinput_p1db_dbm\t%.4f\t-\t%s" $corner [dict get $p1db dbm] [string map {g .} [dict get $p1db tag]]]
    }
    if {[llength $lines] == 1} { gomatt::fail "block: the device fits hold none of the tool's corners" }
    return "[join $lines \n]\n"
}
