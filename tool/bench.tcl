namespace eval gomatt::bench {
    variable end_marker gomatt_done

    # figure kinds of a stage comparison and their tolerances at the band centre
    variable stage_kinds {
        bypass_loss {tolerance 0.05 unit dB figures {bypass_loss}}
        step        {tolerance 0.05 unit dB figures {step}}
        return_loss {tolerance 0.5 unit dB figures {return_in_bypass return_in_attenuate return_out_bypass return_out_attenuate}}
        phase       {tolerance 1.0 unit deg angle 1 figures {phase_bypass phase_attenuate}}
    }

    # limits of the extracted stages against the model, dB
    variable extracted_limits {
        bypass_loss 0.1 step 0.1 return_in_bypass 1.0 return_in_attenuate 1.0
        return_out_bypass 1.0 return_out_attenuate 1.0
    }

    # ngspice messages that mean a run went wrong, even when it exits 0
    variable error_patterns {
        {\merror\M} {could not find} {no such vector} {singular} {timestep too small}
        {aborted} {unknown subckt} {fatal}
    }
}

proc gomatt::bench::tag {hz} { gomatt::device::tag $hz }

proc gomatt::bench::is_number {text} {
    expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text] && [gomatt::is_finite $text]}
}

# Strict reading of a log whose figures are printed as `name = number`:
# every name once, a plain finite number, no ngspice error, and the end marker last
proc gomatt::bench::read_log {path names {end {}}} {
    variable error_patterns
    variable end_marker
    if {$end eq ""} { set end $end_marker }
    set lines [split [gomatt::read_text $path "bench: ngspice log"] \n]

    set figures [dict create]
    set done 0
    set number 0
    foreach line $lines {
        incr number
        foreach pattern $error_patterns {
            if {[regexp -nocase -- $pattern $line]} {
                gomatt::fail "bench: ngspice error in $path line $number: [string trim $line]"
            }
        }
        if {[string match ${end}* $line]} {
            if {[string trim $line] ne $end} { gomatt::fail "bench: garbled line $number of $path: $line" }
            set done 1
            continue
        }
        set first [lindex [split [string trim $line] " ="] 0]
        if {$first ni $names} {
            if {[regexp {^(\S+) = } $line -> other]} {
                gomatt::fail "bench: $path line $number prints '$other', which is not asked for"
            }
            continue
        }
        if {$done} { gomatt::fail "bench: $first printed after $end in $path (line $number)" }
        if {![regexp {^(\S+) = (\S+)\s*$} $line -> name value] || $name ne $first || ![is_number $value]} {
            gomatt::fail "bench: garbled line $number of $path: $line"
        }
        if {[dict exists $figures $name]} {
            gomatt::fail "bench: $name printed twice in $path (line $number)"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} { gomatt::fail "bench: $path lacks figure '$name'" }
    }
    if {!$done} { gomatt::fail "bench: $path ends before $end" }
    return $figures
}

# Signed difference simulated less tool, and for angles wrapped into -180 to 180
proc gomatt::bench::difference {tool simulated angle} {
    set difference [expr {$simulated - $tool}]
    if {$angle} { set difference [expr {$difference - 360.0 * round($difference / 360.0)}] }
    return $difference
}

# Agreement of tool and simulated figures, each {label {figure value ...} ...}.
# kinds is {kind {tolerance T figures {...} ?angle 1?} ...}. Returns the misses,
# each {label figure tool simulated difference tolerance}, and for each kind
# the worst difference as {difference D label L figure F}.
proc gomatt::bench::agreement {tool simulated kinds} {
    if {![dict size $tool]} { gomatt::fail "bench: no tool figures to compare" }
    dict for {label figures} $simulated {
        if {![dict exists $tool $label]} { gomatt::fail "bench: simulated $label has no tool figures" }
    }
    set misses {}
    set worst [dict create]
    dict for {kind rule} $kinds {
        foreach key {tolerance figures} {
            if {![dict exists $rule $key]} { gomatt::fail "bench: kind $kind lacks '$key'" }
        }
        set tolerance [dict get $rule tolerance]
        if {![gomatt::is_finite $tolerance] || $tolerance < 0} {
            gomatt::fail "bench: tolerance '$tolerance' of $kind is not a number of at least 0"
        }
        set angle [expr {[dict exists $rule angle] && [dict get $rule angle]}]
        dict for {label figures} $tool {
            if {![dict exists $simulated $label]} { gomatt::fail "bench: $label has no simulated figures" }
            foreach figure [dict get $rule figures] {
                set pair {}
                foreach side {tool simulated} {
                    if {![dict exists [set $side] $label $figure]} {
                        gomatt::fail "bench: $side figures of $label lack '$figure'"
                    }
                    set value [dict get [set $side] $label $figure]
                    if {![gomatt::is_finite $value]} {
                        gomatt::fail "bench: $side $figure of $label is '$value'"
                    }
                    lappend pair $value
                }
                lassign $pair model value
                set difference [difference $model $value $angle]
                if {abs($difference) > $tolerance} {
                    lappend misses [list $label $figure $model $value $difference $tolerance]
                }
                if {![dict exists $worst $kind]
                    || abs($difference) > abs([dict get $worst $kind difference])} {
                    dict set worst $kind [dict create difference $difference label $label figure $figure]
                }
            }
        }
    }
    dict create misses $misses worst $worst
}

# Comparison figures of one stage from its figures {loss phase return_in return_out} in each state
proc gomatt::bench::stage_figures {bypass attenuate} {
    dict create \
        bypass_loss [dict get $bypass loss] \
        step [expr {[dict get $attenuate loss] - [dict get $bypass loss]}] \
        phase_bypass [dict get $bypass phase] phase_attenuate [dict get $attenuate phase] \
        return_in_bypass [dict get $bypass return_in] return_in_attenuate [dict get $attenuate return_in] \
        return_out_bypass [dict get $bypass return_out] return_out_attenuate [dict get $attenuate return_out]
}

proc gomatt::bench::stage_log_names {frequencies} {
    set names {}
    foreach hz $frequencies {
        foreach figure {frequency loss phase return_in return_out} { lappend names ${figure}_[tag $hz] }
    }
    return $names
}

# S-parameter deck of one stage in one state, ports of 50 ohm at a and b
proc gomatt::bench::stage_deck {stage state design fit corner_name {netlist {}}} {
    variable end_marker
    set frequencies [gomatt::design::frequencies $design]
    set corner [gomatt::device::corner $corner_name]
    set name [gomatt::write::subckt_name [dict get $stage bit]]
    switch -- $state {
        bypass { set drive {bypass 1 attenuate 0} }
        attenuate { set drive {bypass 0 attenuate 1} }
        default { gomatt::fail "bench: state '$state' is not bypass or attenuate" }
    }

    append text "* gomatt $name in $state at corner $corner_name\n"
    append text ".lib cornerMOSlv.lib mos_[dict get $corner process]\n"
    append text ".lib cornerRES.lib res_[dict get $corner res]\n"
    append text ".temp [dict get $corner temp]\n\n"
    if {$netlist eq ""} {
        append text [gomatt::write::stage $stage $design]
    } else {
        if {![file readable $netlist]} { gomatt::fail "bench: extracted netlist $netlist cannot be read" }
        append text ".include [file normalize $netlist]\n"
    }
    append text "\nXstage rf_in rf_out bypass attenuate 0 $name\n"
    append text "Vrf_in rf_in 0 dc 0 ac 1 portnum 1 z0 [dict get $design z0]\n"
    append text "Vrf_out rf_out 0 dc 0 ac 1 portnum 2 z0 [dict get $design z0]\n"
    dict for {net on} $drive {
        append text [format "V%s %s 0 dc %s\n" $net $net [expr {$on ? [dict get $corner vdd] : 0}]]
    }

    append text "\n.control\nset num_threads=1\n"
    append text [format "sp lin %d %.12g %.12g\n" [llength $frequencies] [lindex $frequencies 0] [lindex $frequencies end]]
    append text "let loss = -db(S_2_1)\n"
    append text "let phase = 180 / pi * ph(S_2_1)\n"
    append text "let return_in = -db(S_1_1)\n"
    append text "let return_out = -db(S_2_2)\n"
    for {set index 0} {$index < [llength $frequencies]} {incr index} {
        set t [tag [lindex $frequencies $index]]
        foreach figure {frequency loss phase return_in return_out} {
            append text "let value = real($figure\[$index\])\n"
            append text "echo ${figure}_$t = \$&value\n"
        }
    }
    append text "echo $end_marker\n.endc\n.end\n"
    return $text
}

# Runs one deck in its own folder and returns the log's figures by frequency tag
proc gomatt::bench::run_stage_deck {folder text frequencies} {
    file delete -force $folder
    file mkdir $folder
    gomatt::device::write_spiceinit $folder
    gomatt::write_file [file join $folder deck.sp] $text
    set log [file join $folder deck.log]
    if {[catch {exec sh -c "cd '$folder' && exec ngspice -b deck.sp > deck.log 2>&1"} message]} {
        gomatt::fail "bench: ngspice failed on [file join $folder deck.sp] ($message), see $log"
    }
    set values [read_log $log [stage_log_names $frequencies]]
    set result [dict create]
    foreach hz $frequencies {
        set t [tag $hz]
        if {abs([dict get $values frequency_$t] - $hz) > 1.0} {
            gomatt::fail "bench: $log ran at [dict get $values frequency_$t] Hz where $hz Hz was asked for"
        }
        foreach figure {loss phase return_in return_out} {
            dict set result $t $figure [dict get $values ${figure}_$t]
        }
    }
    return $result
}

proc gomatt::bench::read_params {path} {
    set params [gomatt::read_text $path "stage parameters"]
    if {[catch {dict size $params}] || ![dict exists $params stages] || ![llength [dict get $params stages]]} {
        gomatt::fail "stage parameters $path are not a dict with a list of stages"
    }
    return $params
}

# Every stage of a params file in the tool's model and in ngspice, both states,
# at one corner. On the schematic the tool side has every layout factor at 1,
# as the schematic has no layout; netlists (bit to extracted netlist) puts the
# drawn stages in ngspice and keeps the design's factors. Returns the figures
# by tag and label, the decks and the run time.
proc gomatt::bench::compare_stages {design fits stages folder {corner typical} {netlists {}}} {
    global env
    set frequencies [gomatt::design::frequencies $design]
    if {![info exists env(PDK_ROOT)]} { gomatt::fail "bench: PDK_ROOT is not set" }
    if {[auto_execok ngspice] eq ""} { gomatt::fail "bench: ngspice is not on PATH" }
    if {![dict exists $fits $corner]} { gomatt::fail "bench: device fits lack corner $corner" }
    set fit [dict get $fits $corner]
    set design_unit $design
    if {![dict size $netlists]} { set design_unit [gomatt::choose::schematic_basis $design] }

    set labels {}
    foreach stage $stages {
        if {![dict exists $stage bit]} { gomatt::fail "bench: a stage lacks its bit" }
        set label [dict get $stage bit]
        if {$label in $labels} { gomatt::fail "bench: bit $label has two stages" }
        lappend labels $label
    }

    set tool [dict create]
    set simulated [dict create]
    set decks {}
    set milliseconds 0
    foreach stage $stages {
        set bit [dict get $stage bit]
        set name [gomatt::write::subckt_name $bit]
        set by_state [dict create]
        foreach state {bypass attenuate} {
            set run [file join $folder ${name}_$state]
            set netlist [expr {[dict exists $netlists $bit] ? [dict get $netlists $bit] : ""}]
            if {[dict size $netlists] && $netlist eq ""} { gomatt::fail "bench: no extracted netlist for the $bit dB stage" }
            set text [stage_deck $stage $state $design $fit $corner $netlist]
            set start [clock milliseconds]
            dict set by_state $state [run_stage_deck $run $text $frequencies]
            incr milliseconds [expr {[clock milliseconds] - $start}]
            lappend decks [list $bit $state [file join $run deck.sp]]
        }
        foreach hz $frequencies {
            set t [tag $hz]
            set model [lmap state {bypass attenuate} {gomatt::stage::figures $stage $state $fit $t $design_unit}]
            dict set tool $t $bit [stage_figures {*}$model]
            dict set simulated $t $bit [stage_figures [dict get $by_state bypass $t] [dict get $by_state attenuate $t]]
        }
    }
    dict create corner $corner tags [lmap hz $frequencies {tag $hz}] stages $stages \
        tool $tool simulated $simulated decks $decks seconds [expr {$milliseconds / 1000.0}]
}

proc gomatt::bench::figure_label {figure} {
    dict get {
        bypass_loss "bypass loss (dB)" step "step (dB)"
        return_in_bypass "input return loss, bypass (dB)" return_in_attenuate "input return loss, attenuate (dB)"
        return_out_bypass "output return loss, bypass (dB)" return_out_attenuate "output return loss, attenuate (dB)"
        phase_bypass "insertion phase, bypass (deg)" phase_attenuate "insertion phase, attenuate (deg)"
    } $figure
}

proc gomatt::bench::tag_ghz {tag} {
    format %g [string map {g .} $tag]
}

# The comparison report, with the held figures and misses first
proc gomatt::bench::compare_report {result agreement kinds design fits sources command} {
    set held_tag [gomatt::design::centre_tag $design]
    set held [dict get $result tool $held_tag]
    set simulated [dict get $result simulated $held_tag]
    set corner [gomatt::device::corner [dict get $result corner]]
    set labels [lsort -real [dict keys $held]]
    set types [dict create]
    foreach stage [dict get $result stages] { dict set types [dict get $stage bit] [dict get $stage type] }
    set others [lsearch -all -inline -not -exact [dict get $result tags] $held_tag]
    set held_ghz [tag_ghz $held_tag]

    set lines {}
    lappend lines "<!-- Generated by `$command` (tool/gomatt compare-stages); do not edit. -->"
    lappend lines "# Stage model against ngspice"
    lappend lines ""
    lappend lines [format "The sizing tool predicts each stage from its own model of the switch and the rppd units. To check that model, the tool's netlist writer turns every stage of the sizing into a schematic subcircuit with one sg13_lv_nmos per switch and one rppd instance per unit, grouped as the tool quantised each resistor. Each gate is driven through the sizing's own count of %g um by %g um rppd bias units in series. ngspice then simulates each stage alone with its S-parameter analysis between two %s ohm ports. The tool's figures come from its stage model with the same device fit and every layout factor set to 1, because the schematic has no layout." \
        [dict get $design bias_w_um] [dict get $design bias_l_um] [dict get $design z0]]
    lappend lines ""
    lappend lines [format "The run is at corner %s (mos_%s, res_%s, %s C). The gates are driven to %s V or 0 V from DC sources into bypass and attenuate. The stages come from %s and the device fit from %s. Only this corner was run, and no stage was simulated in the line with the others. The step is the attenuate loss less the bypass loss, and each difference is ngspice less the tool." \
        [dict get $result corner] [dict get $corner process] [dict get $corner res] [dict get $corner temp] \
        [dict get $corner vdd] [dict get $sources params] [dict get $sources devices]]
    lappend lines ""
    lappend lines "## Held figures at $held_ghz GHz"
    lappend lines ""
    set rules {}
    dict for {kind rule} $kinds {
        lappend rules [format "%s within %s %s" [string map {_ " "} $kind] [dict get $rule tolerance] [dict get $rule unit]]
    }
    lappend lines "Each figure is held at $held_ghz GHz, with [join [lrange $rules 0 end-1] {, }] and [lindex $rules end]."
    lappend lines ""
    lappend lines "| Bit (dB) | Pad | Figure | Tool | ngspice | Difference | Tolerance |"
    lappend lines "| --- | --- | --- | --- | --- | --- | --- |"
    foreach label $labels {
        dict for {kind rule} $kinds {
            foreach figure [dict get $rule figures] {
                set angle [expr {[dict exists $rule angle] && [dict get $rule angle]}]
                set model [dict get $held $label $figure]
                set value [dict get $simulated $label $figure]
                lappend lines [format "| %s | %s | %s | %.3f | %.3f | %+.3f | %s |" $label [dict get $types $label] \
                    [figure_label $figure] $model $value [difference $model $value $angle] [dict get $rule tolerance]]
            }
        }
    }
    lappend lines ""
    lappend lines "| Kind | Tolerance | Worst difference | Bit (dB) | Figure |"
    lappend lines "| --- | --- | --- | --- | --- |"
    dict for {kind rule} $kinds {
        set worst [dict get $agreement worst $kind]
        lappend lines [format "| %s | %s %s | %+.3f %s | %s | %s |" [string map {_ " "} $kind] \
            [dict get $rule tolerance] [dict get $rule unit] [dict get $worst difference] [dict get $rule unit] \
            [dict get $worst label] [figure_label [dict get $worst figure]]]
    }
    lappend lines ""
    set misses [dict get $agreement misses]
    if {[llength $misses]} {
        lappend lines [expr {[llength $misses] == 1 ? "One held figure misses its tolerance:" : "[llength $misses] held figures miss their tolerance:"}]
        lappend lines ""
        foreach miss $misses {
            lassign $miss label figure model value difference tolerance
            lappend lines [format "- %s dB stage, %s: tool %.3f, ngspice %.3f, difference %+.3f against %s" \
                $label [figure_label $figure] $model $value $difference $tolerance]
        }
    } else {
        lappend lines "Every held figure is within its tolerance."
    }
    lappend lines ""

    set ghz [lmap tag $others {tag_ghz $tag}]
    lappend lines "## Figures at [join $ghz { and }] GHz"
    lappend lines ""
    lappend lines "These figures are listed for reference and are not held."
    lappend lines ""
    set header "| Bit (dB) | Figure |"
    set rule_line "| --- | --- |"
    foreach value $ghz {
        append header " Tool, $value GHz | ngspice, $value GHz |"
        append rule_line " --- | --- |"
    }
    lappend lines $header $rule_line
    foreach label $labels {
        dict for {kind rule} $kinds {
            foreach figure [dict get $rule figures] {
                set row [format "| %s | %s |" $label [figure_label $figure]]
                foreach tag $others {
                    append row [format " %.3f | %.3f |" [dict get $result tool $tag $label $figure] \
                        [dict get $result simulated $tag $label $figure]]
                }
                lappend lines $row
            }
        }
    }
    lappend lines ""

    lappend lines "## Decks"
    lappend lines ""
    lappend lines "Each deck ran alone in its own folder with one thread."
    lappend lines ""
    lappend lines "| Bit (dB) | State | Deck |"
    lappend lines "| --- | --- | --- |"
    foreach deck [lsort -real -index 0 [dict get $result decks]] {
        lassign $deck label state path
        lappend lines "| $label | $state | $path |"
    }
    lappend lines ""
    join $lines \n
}

# The extracted stages beside the tool's model of the drawn stage. Every tag
# but the lowest is held to the limits, and the lowest is listed.
proc gomatt::bench::extracted_report {result design sources command} {
    variable extracted_limits
    set corner [gomatt::device::corner [dict get $result corner]]
    set tags [dict get $result tags]
    set held [lrange $tags 1 end]
    set held_ghz [join [lmap tag $held {tag_ghz $tag}] " and "]
    set factors [join [lmap {key value} [dict get $design layout_factor] {format "%s %s" $key $value}] ", "]
    set wiring [join [lmap {key value} [dict merge [dict get $design stage_wiring] [dict get $design pad_wiring]] {format "%s %s" $key $value}] ", "]
    set lines {}
    lappend lines "<!-- Generated by `$command` (tool/gomatt compare-extracted); do not edit. -->"
    lappend lines "# Extracted stages against the stage model"
    lappend lines ""
    lappend lines [format "Each stage as drawn, extracted by `signoff extract` with parasitics \"rc\", runs alone between two %s ohm ports in ngspice's S-parameter analysis, in both states, at corner %s (mos_%s, res_%s, %s C). The tool's figures come from its stage model of the same stage with the design's layout factors (%s), taken from the extracted switch_array, and its stage and pad wiring (%s), fitted to the extracted stages. The extracted netlists are %s and the device fit %s." \
        [dict get $design z0] [dict get $result corner] [dict get $corner process] [dict get $corner res] [dict get $corner temp] \
        $factors $wiring [dict get $sources netlists] [dict get $sources devices]]
    lappend lines ""
    lappend lines [format "Each difference is the extracted stage less the tool. At %s GHz a difference past %s dB in loss or step or %s dB in return loss is marked. The figures at %s GHz are listed and not held, because there the attenuate return losses approach 40 dB, where a change of a thousandth or two in the reflection moves them by a decibel." \
        $held_ghz [dict get $extracted_limits step] [dict get $extracted_limits return_in_attenuate] [tag_ghz [lindex $tags 0]]]
    lappend lines ""
    set marked 0
    foreach tag $tags {
        lappend lines "## [tag_ghz $tag] GHz"
        lappend lines ""
        lappend lines "| Bit (dB) | Figure | Tool | Extracted | Difference |"
        lappend lines "| --- | --- | --- | --- | --- |"
        foreach label [lsort -real [dict keys [dict get $result tool $tag]]] {
            dict for {figure limit} $extracted_limits {
                set model [dict get $result tool $tag $label $figure]
                set value [dict get $result simulated $tag $label $figure]
                set difference [expr {$value - $model}]
                set mark [expr {$tag in $held && abs($difference) > $limit ? " past $limit" : ""}]
                if {$mark ne ""} { incr marked }
                lappend lines [format "| %s | %s | %.3f | %.3f | %+.3f%s |" $label [figure_label $figure] $model $value $difference $mark]
            }
        }
        lappend lines ""
    }
    lappend lines [expr {$marked == 1 ? "One held difference is past its limit." : $marked ? "$marked held differences are past their limit." : "Every held difference is within its limit."}]
    lappend lines ""
    join $lines \n
}
