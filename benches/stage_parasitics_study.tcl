# Extracted stages against their schematics and the stage model, at typical
#
#   tclsh benches/stage_parasitics_study.tcl table ?BIT?   one class of parasitic removed at a time
#   tclsh benches/stage_parasitics_study.tcl fit           pad_wiring from the DC resistances
#   tclsh benches/stage_parasitics_study.tcl ports         stage_wiring from the RF figures
#   tclsh benches/stage_parasitics_study.tcl line          the extracted stages in line, every code
#
# Each mode reads the sizing and build/extracted (make stage-extracted) and
# writes its table to build/stage_parasitics_study (stage_<bit>db.md, fit.md,
# ports.md, line.md), with one folder for each ngspice run beside it.

set root [file normalize [file dirname [info script]]/..]
lappend auto_path [file join $root tool]
package require gomatt

set corner typical
set design [gomatt::design::read [file join $root design step_attenuator.tcl]]
set fits [gomatt::read_text [file join $root build sizing step_attenuator.devices.tcl] "device fits"]
set fit [dict get $fits $corner]
set params [gomatt::bench::read_params [file join $root build sizing step_attenuator.params.tcl]]
set top [file join $root build stage_parasitics_study]
set tags {1g5 2g5}

# The nets and DC measures below are those of a pi pad's netlist.
foreach stage [dict get $params stages] {
    if {[dict get $stage type] ne "pi"} {
        gomatt::fail "study: the [dict get $stage bit] dB stage is a [dict get $stage type], and only pi stages are studied"
    }
}

proc stage_of {bit} {
    global params
    foreach stage [dict get $params stages] {
        if {[dict get $stage bit] == $bit} { return $stage }
    }
    gomatt::fail "study: the sizing has no $bit dB stage"
}

proc extracted_path {bit} {
    global root
    file join $root build extracted [gomatt::write::subckt_name $bit].spice
}

# net of an extracted node: Magic appends __ and a tap name
proc net {node} { lindex [split [string map {__ \x01} $node] \x01] 0 }

# classes of the extracted nets: shunt arms hold the shunt chains' inner nodes
proc classes {lines} {
    set units {}
    foreach line $lines {
        if {[string match X* $line] && [string match "* rppd *" $line] && [string match "* l=2u *" $line]} {
            lappend units [list [net [lindex $line 1]] [net [lindex $line 2]]]
        }
    }
    set arm {shunt_a shunt_b}
    set grown 1
    while {$grown} {
        set grown 0
        foreach pair $units {
            foreach {here there} [list {*}$pair {*}[lreverse $pair]] {
                if {$here in $arm && [string match net_* $there] && $there ni $arm} {
                    lappend arm $there
                    set grown 1
                }
            }
        }
    }
    set chains {}
    foreach pair $units {
        foreach node $pair {
            if {[string match net_* $node] && $node ni $arm} { lappend chains $node }
        }
    }
    dict create arm $arm chains $chains
}

proc node_class {node classes} {
    set net [net $node]
    if {$net in {a b}} { return rf }
    if {$net in [dict get $classes arm]} { return arm }
    if {$net in [dict get $classes chains]} { return chains }
    if {$net eq "vss"} { return vss }
    return gate
}

# The extracted netlist with one change: short {class ...} sets wiring
# resistors touching a class to 1 mohm, drop {pair ...} removes wiring
# capacitors between nets (all, a-b, rf), postsim 0 and body vss edit the rppd lines
proc variant {lines change} {
    set classes [classes $lines]
    lassign $change kind argument
    set result {}
    foreach line $lines {
        set card [lindex $line 0]
        if {$kind eq "short" && [string match Rw* $card]} {
            set touched [lmap node [lrange $line 1 2] {node_class $node $classes}]
            if {$argument eq "all" || $argument in $touched} {
                set line [format "%s %s %s 1e-3" $card [lindex $line 1] [lindex $line 2]]
            }
        }
        if {$kind eq "drop" && [string match Cw* $card]} {
            set pair [lsort [lmap node [lrange $line 1 2] {net $node}]]
            if {$argument eq "all" || ($argument eq "a-b" && $pair eq {a b})
                || ($argument eq "rf" && ("a" in $pair || "b" in $pair))} {
                continue
            }
        }
        if {[string match X* $card] && [string match "* rppd *" $line]} {
            if {$kind eq "postsim"} { set line [string map [list postsim=1 postsim=$argument] $line] }
            if {$kind eq "body"} { set line [lreplace $line 3 3 $argument] }
        }
        lappend result $line
    }
    return $result
}

# total wiring capacitance between two nets of the extracted stage, F
proc coupling {lines first second} {
    set total 0.0
    foreach line $lines {
        if {[string match Cw* [lindex $line 0]]
            && [lsort [lmap node [lrange $line 1 2] {net $node}]] eq [lsort [list $first $second]]} {
            set total [expr {$total + [lindex $line 3]}]
        }
    }
    return $total
}

# The schematic with added parts: across (F) between a and b, arm (ohm) from
# each shunt switch's source to vss, series (ohm) between a and the series resistor
proc schematic {stage design additions} {
    set lines {}
    foreach line [split [gomatt::write::stage $stage $design] \n] {
        if {[dict exists $additions arm] && [regexp {^Xshunt_switch_(\S+) } $line -> side]} {
            set line [lreplace $line 3 3 shunt_source_$side]
            lappend lines "Rarm_wiring_$side shunt_source_$side vss [dict get $additions arm]"
        }
        if {[dict exists $additions series] && [regexp {^Xr_series_} $line] && [lindex $line 1] eq "a"} {
            set line [lreplace $line 1 1 series_end]
        }
        if {[string match .ends* $line]} {
            if {[dict exists $additions across]} { lappend lines "Cacross a b [dict get $additions across]" }
            if {[dict exists $additions series]} { lappend lines "Rseries_wiring a series_end [dict get $additions series]" }
        }
        lappend lines $line
    }
    join $lines \n
}

proc write_lines {path lines} {
    gomatt::write_file $path "[join $lines \n]\n"
}

# series and arm resistance at DC in attenuate, from 1 mV at a with b held at 0 V
proc dc_run {folder netlist name corner_name} {
    set corner [gomatt::device::corner $corner_name]
    file mkdir $folder
    gomatt::device::write_spiceinit $folder
    set text "* $name series and arm resistance at DC in attenuate\n"
    append text ".lib cornerMOSlv.lib mos_[dict get $corner process]\n"
    append text ".lib cornerRES.lib res_[dict get $corner res]\n"
    append text ".temp [dict get $corner temp]\n"
    append text ".include $netlist\n"
    append text "Xstage a b bypass attenuate 0 $name\n"
    append text "Va a 0 dc 1m\nVb b 0 dc 0\nVbypass bypass 0 dc 0\n"
    append text "Vattenuate attenuate 0 dc [dict get $corner vdd]\n"
    append text ".control\nset num_threads=1\nop\n"
    append text "let series = 1m / i(Vb)\nlet arm = 1m / (-i(Va) - i(Vb))\n"
    append text "echo series = \$&series\necho arm = \$&arm\necho gomatt_done\n.endc\n.end\n"
    gomatt::write_file [file join $folder deck.sp] $text
    exec sh -c "cd '$folder' && exec ngspice -b deck.sp > deck.log 2>&1"
    gomatt::bench::read_log [file join $folder deck.log] {series arm}
}

# one row: RF figures in both states and the DC resistances
proc run {stage folder label netlist} {
    global design fit corner tags
    set name [gomatt::write::subckt_name [dict get $stage bit]]
    set run [file join $folder runs [string map {" " _ , "" ' "" + plus} $label]]
    set by_state {}
    foreach state {bypass attenuate} {
        set text [gomatt::bench::stage_deck $stage $state $design $fit $corner $netlist]
        dict set by_state $state [gomatt::bench::run_stage_deck [file join $run $state] $text]
    }
    set row [list $label]
    foreach tag $tags {
        set bypass [dict get $by_state bypass $tag]
        set attenuate [dict get $by_state attenuate $tag]
        lappend row [expr {[dict get $attenuate loss] - [dict get $bypass loss]}] \
            [dict get $attenuate return_in] [dict get $attenuate return_out]
    }
    set dc [dc_run [file join $run dc] $netlist $name $corner]
    lappend row [dict get $dc series] [dict get $dc arm]
}

proc model_row {stage label design} {
    global fit tags
    set row [list $label]
    foreach tag $tags {
        set bypass [gomatt::stage::figures $stage bypass $fit $tag $design]
        set attenuate [gomatt::stage::figures $stage attenuate $fit $tag $design]
        lappend row [expr {[dict get $attenuate loss] - [dict get $bypass loss]}] \
            [dict get $attenuate return_in] [dict get $attenuate return_out]
    }
    lappend row {*}[model_dc $stage $design]
}

proc unwired {design} {
    dict replace $design pad_wiring [dict map {key value} [dict get $design pad_wiring] {expr {0.0}}]
}

# the model's series and arm resistance at DC, measured as dc_run does, with
# the trunk's port_ohm outside each end
proc model_dc {stage design} {
    global fit
    set wiring [dict get $design pad_wiring]
    set unit [gomatt::stage::figure $fit rppd_unit_ohm 1g5]
    set resistance {}
    dict for {name groups} [dict get $stage resistors] {
        set chain_ohm [expr {$name eq "r_shunt" ? 0.0 : [dict get $wiring series_chain_ohm]}]
        set conductance 0.0
        foreach group $groups {
            lassign $group length chains
            set conductance [expr {$conductance + $chains / ($length * $unit + $chain_ohm)}]
        }
        dict set resistance $name [expr {1.0 / $conductance}]
    }
    set ron [dict get [gomatt::stage::switch_model $fit [dict get $stage shunt_fingers] 1g5 [dict get $design layout_factor]] ron]
    set arm [expr {$ron + [dict get $wiring shunt_arm_ohm] + [dict get $resistance r_shunt]}]
    set port [gomatt::twoport::series [dict get $design stage_wiring port_ohm]]
    set leg [gomatt::twoport::shunt [expr {1.0 / $arm}]]
    lassign [gomatt::twoport::to_y [gomatt::twoport::cascade $port $leg \
        [gomatt::twoport::series [dict get $resistance r_series]] $leg $port]] y11 y12 y21 y22
    list [expr {-1.0 / [gomatt::twoport::real $y21]}] \
        [expr {1.0 / [gomatt::twoport::real [gomatt::twoport::add $y11 $y21]]}]
}

proc table_lines {caption rows} {
    set table [list $caption ""]
    lappend table "| Run | Step 1.5 | RL in 1.5 | RL out 1.5 | Step 2.5 | RL in 2.5 | RL out 2.5 | Series DC | Arm DC |"
    lappend table "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    foreach row $rows {
        set cells [list [lindex $row 0]]
        foreach value [lrange $row 1 end] { lappend cells [format %.3f $value] }
        lappend table "| [join $cells { | }] |"
    }
    return $table
}

# one class at a time on one stage
proc study {bit} {
    global top design
    set stage [stage_of $bit]
    set name [gomatt::write::subckt_name $bit]
    set folder [file join $top $name]
    file delete -force $folder
    set extracted [extracted_path $bit]
    set lines [split [gomatt::read_text $extracted "extracted netlist"] \n]
    set rows {}

    # extracted, one class at a time
    set changes {
        "extracted as is"                              {}
        "wiring R removed, all"                        {short all}
        "wiring R removed, a and b nets"               {short rf}
        "wiring R removed, shunt arms"                 {short arm}
        "wiring R removed, series chains' inner nodes" {short chains}
        "wiring R removed, vss"                        {short vss}
        "wiring R removed, gates"                      {short gate}
        "rppd postsim=0"                               {postsim 0}
        "rppd bodies on one vss node"                  {body vss}
        "wiring C removed, all"                        {drop all}
        "wiring C removed, a to b"                     {drop a-b}
        "wiring C removed, on a and b"                 {drop rf}
    }
    dict for {label change} $changes {
        set path [file join $folder netlists [string map {" " _ , "" ' ""} $label].spice]
        write_lines $path [variant $lines $change]
        lappend rows [run $stage $folder $label $path]
    }
    lassign [lrange [lindex $rows 0] end-1 end] extracted_series extracted_arm

    # schematic, with extracted figures added
    set plain [file join $folder netlists schematic.spice]
    gomatt::write_file $plain "[schematic $stage $design {}]\n"
    lappend rows [run $stage $folder "schematic" $plain]
    lassign [lrange [lindex $rows end] end-1 end] schematic_series schematic_arm
    set across [coupling $lines a b]
    set arm [expr {$extracted_arm - $schematic_arm}]
    set series [expr {$extracted_series - $schematic_series}]
    foreach {label additions} [list \
            [format "schematic + %.1f fF a to b" [expr {$across * 1e15}]] [list across $across] \
            [format "schematic + %.2f ohm in each arm" $arm] [list arm $arm] \
            [format "schematic + %.2f ohm in each arm and %.2f ohm in series" $arm $series] [list arm $arm series $series]] {
        set path [file join $folder netlists [string map {" " _ + plus , ""} $label].spice]
        gomatt::write_file $path "[schematic $stage $design $additions]\n"
        lappend rows [run $stage $folder $label $path]
    }

    # the stage model, without and with the pad wiring
    lappend rows [model_row $stage "model, no pad wiring" [unwired $design]]
    lappend rows [model_row $stage "model" $design]

    set table [table_lines "$bit dB stage at typical: step and attenuate return losses at 1.5 and 2.5 GHz (dB), series and arm resistance at DC in attenuate (ohm)." $rows]
    write_lines [file join $top $name.md] $table
    puts [join $table \n]
}

# squared relative misses of the model's DC resistances
proc cost {design measured} {
    global params
    set sum 0.0
    foreach stage [dict get $params stages] {
        lassign [model_dc $stage $design] series arm
        set figures [dict get $measured [dict get $stage bit]]
        set sum [expr {$sum + (log($series / [dict get $figures series]))**2 + (log($arm / [dict get $figures arm]))**2}]
    }
    return $sum
}

# pad_wiring that fits the DC resistances of every extracted stage, by
# relative error, so each bit counts alike
proc fit_wiring {} {
    global top design params
    set measured {}
    foreach stage [dict get $params stages] {
        set bit [dict get $stage bit]
        set name [gomatt::write::subckt_name $bit]
        dict set measured $bit [dc_run [file join $top fit $name] [extracted_path $bit] $name typical]
    }

    # coordinate descent in 0.05 ohm steps from no wiring
    set trial [unwired $design]
    set step 0.05
    set best [cost $trial $measured]
    for {set moved 1} {$moved} {} {
        set moved 0
        foreach key {series_chain_ohm shunt_arm_ohm} {
            foreach sign {1 -1} {
                while 1 {
                    set value [expr {[dict get $trial pad_wiring $key] + $sign * $step}]
                    if {$value < 0} break
                    set next [dict replace $trial pad_wiring [dict replace [dict get $trial pad_wiring] $key $value]]
                    set value [cost $next $measured]
                    if {$value >= $best} break
                    set trial $next
                    set best $value
                    set moved 1
                }
            }
        }
    }

    set fitted [dict map {key value} [dict get $trial pad_wiring] {format %.2f $value}]
    set table [list "Series and arm resistance at DC in attenuate (ohm), each extracted stage at typical against the model with the design's pad_wiring ([dict get $design pad_wiring]) and with the fitted one ($fitted)." ""]
    lappend table "| Bit (dB) | Series extracted | Series, design | Series, fit | Arm extracted | Arm, design | Arm, fit |"
    lappend table "| --- | --- | --- | --- | --- | --- | --- |"
    foreach stage [dict get $params stages] {
        set bit [dict get $stage bit]
        lassign [model_dc $stage $design] design_series design_arm
        lassign [model_dc $stage $trial] fit_series fit_arm
        lappend table [format "| %s | %.3f | %.3f | %.3f | %.3f | %.3f | %.3f |" $bit \
            [dict get $measured $bit series] $design_series $fit_series [dict get $measured $bit arm] $design_arm $fit_arm]
    }
    write_lines [file join $top fit.md] $table
    puts [join $table \n]
}

# worst difference of the model from the extracted figures of make
# stage-extracted, each over its limit, at every tag but the lowest
proc worst_miss {design run} {
    global fit params
    set limits $gomatt::bench::extracted_limits
    set worst {0.0 {}}
    foreach tag [lrange [dict get $run tags] 1 end] {
        foreach stage [dict get $params stages] {
            set bit [dict get $stage bit]
            set model [gomatt::bench::stage_figures \
                [gomatt::stage::figures $stage bypass $fit $tag $design] \
                [gomatt::stage::figures $stage attenuate $fit $tag $design]]
            dict for {figure limit} $limits {
                set miss [expr {abs([dict get $run simulated $tag $bit $figure] - [dict get $model $figure]) / $limit}]
                if {$miss > [lindex $worst 0]} { set worst [list $miss "$bit dB $figure at $tag"] }
            }
        }
    }
    return $worst
}

# stage_wiring that fits the RF figures of the extracted stages with the
# design's pad_wiring, on a grid of 0.05 ohm and 0.5 fF
proc fit_ports {} {
    global root design top
    set run [gomatt::read_text [file join $root build stage_extracted stage_extracted.figures.tcl] "extracted figures"]
    set best {}
    for {set ohm 0.2} {$ohm < 0.601} {set ohm [expr {$ohm + 0.05}]} {
        for {set farad 10.0} {$farad < 25.01} {set farad [expr {$farad + 0.5}]} {
            set wiring [list port_ohm [format %.2f $ohm] port_ff [format %.1f $farad]]
            set miss [worst_miss [dict replace $design stage_wiring $wiring] $run]
            if {$best eq "" || [lindex $miss 0] < [lindex $best 0]} { set best [list {*}$miss $wiring] }
        }
    }
    lassign [worst_miss $design $run] now where
    lassign $best fitted fitted_where wiring
    set lines [list "Worst difference of the stage model from the extracted stages (make stage-extracted), over its limit, at every frequency but the lowest, with the design's pad_wiring ([dict get $design pad_wiring])." ""]
    lappend lines "| stage_wiring | Worst over limit | Where |" "| --- | --- | --- |"
    lappend lines [format "| %s (design) | %.3f | %s |" [dict get $design stage_wiring] $now $where]
    lappend lines [format "| %s (fit) | %.3f | %s |" $wiring $fitted $fitted_where]
    write_lines [file join $top ports.md] $lines
    puts [join $lines \n]
}

# The extracted stages in the sizing's order between 50 ohm ports, every
# code, against the tool's model of the same line without the top cell's
# allowance: loss and state error at 0.5, 1.5 and 2.5 GHz
proc line {} {
    global top design fit params corner
    set folder [file join $top line]
    file delete -force $folder
    set corner_figures [gomatt::device::corner $corner]
    set stages [dict get $params stages]
    set bits [dict get $design bits]
    set frequencies {0.5e9 1.5e9 2.5e9}
    set tags [lmap hz $frequencies {gomatt::device::tag $hz}]
    set names {}
    foreach tag $tags { lappend names loss_$tag }

    set codes [expr {1 << [llength $bits]}]
    set simulated {}
    for {set code 0} {$code < $codes} {incr code} {
        set run [file join $folder code_$code]
        file mkdir $run
        gomatt::device::write_spiceinit $run
        set text "* extracted stages in line, code $code\n"
        append text ".lib cornerMOSlv.lib mos_[dict get $corner_figures process]\n"
        append text ".lib cornerRES.lib res_[dict get $corner_figures res]\n"
        append text ".temp [dict get $corner_figures temp]\n"
        set node rf_in
        set index 0
        foreach stage $stages {
            set bit [dict get $stage bit]
            set name [gomatt::write::subckt_name $bit]
            set next [expr {[incr index] == [llength $stages] ? "rf_out" : "n$index"}]
            set on [expr {($code >> [lsearch -exact $bits $bit]) & 1}]
            append text ".include [extracted_path $bit]\n"
            append text "X$name $node $next bypass_$name attenuate_$name 0 $name\n"
            append text [format "Vbypass_%s bypass_%s 0 dc %s\n" $name $name [expr {$on ? 0 : [dict get $corner_figures vdd]}]]
            append text [format "Vattenuate_%s attenuate_%s 0 dc %s\n" $name $name [expr {$on ? [dict get $corner_figures vdd] : 0}]]
            set node $next
        }
        append text "Vrf_in rf_in 0 dc 0 ac 1 portnum 1 z0 [dict get $design z0]\n"
        append text "Vrf_out rf_out 0 dc 0 ac 1 portnum 2 z0 [dict get $design z0]\n"
        append text ".control\nset num_threads=1\nsp lin 3 0.5e9 2.5e9\nlet loss = -db(S_2_1)\n"
        set index 0
        foreach tag $tags {
            append text "let value = real(loss\[$index\])\necho loss_$tag = \$&value\n"
            incr index
        }
        append text "echo gomatt_done\n.endc\n.end\n"
        gomatt::write_file [file join $run deck.sp] $text
        exec sh -c "cd '$run' && exec ngspice -b deck.sp > deck.log 2>&1"
        dict set simulated $code [gomatt::bench::read_log [file join $run deck.log] $names]
    }

    # the tool's drawn line, as the sizing sees it but without the top cell
    set bare [dict replace $design extraction_pf 0.0]
    set model {}
    foreach tag $tags {
        set code 0
        foreach parameters [gomatt::choose::code_s $stages $fit $tag $bare] {
            dict set model $code loss_$tag [expr {-[gomatt::twoport::db [lindex $parameters 2]]}]
            incr code
        }
    }

    set lines [list "State error (dB) of the five extracted stages in line ([join [lmap stage $stages {dict get $stage bit}] {, }] dB) at $corner, and of the tool's model of the same line, by code." ""]
    set header "| Code |"
    set rule "| --- |"
    foreach tag $tags {
        append header " Extracted [gomatt::bench::tag_ghz $tag] | Model [gomatt::bench::tag_ghz $tag] |"
        append rule " --- | --- |"
    }
    lappend lines $header $rule
    set worst {}
    for {set code 1} {$code < $codes} {incr code} {
        set row "| $code |"
        foreach tag $tags {
            foreach {side figures} [list extracted $simulated model $model] {
                set error [expr {[dict get $figures $code loss_$tag] - [dict get $figures 0 loss_$tag] - $code}]
                append row [format " %+.3f |" $error]
                set key $side,[expr {$code >= 16 ? "high" : "low"}]
                if {![dict exists $worst $key] || abs($error) > abs([dict get $worst $key])} { dict set worst $key $error }
            }
        }
        lappend lines $row
    }
    lappend lines "" [format "Worst state error: extracted %+.3f dB in codes 1 to 15 and %+.3f dB in codes 16 to 31, model %+.3f and %+.3f dB." \
        [dict get $worst extracted,low] [dict get $worst extracted,high] [dict get $worst model,low] [dict get $worst model,high]]
    write_lines [file join $top line.md] $lines
    puts [join $lines \n]
}

switch -- [lindex $argv 0] {
    table { study [expr {[llength $argv] > 1 ? [lindex $argv 1] : 16}] }
    fit { fit_wiring }
    ports { fit_ports }
    line { line }
    default {
        puts stderr "usage: stage_parasitics_study.tcl table ?BIT? | fit | ports | line"
        exit 2
    }
}
