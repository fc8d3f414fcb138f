source [file join [file dirname [info script]] helpers.tcl]

set design [gomatt::design::read [file normalize [file dirname [info script]]/../../design/step_attenuator.tcl]]

proc sample_stage {type} {
    set resistors [dict get {
        pi        {r_series {{1 34} {3 1}} r_shunt {{3 2}}}
        tee       {r_series {{2 3}} r_shunt {{1 5} {7 1}}}
        bridged_t {r_bridge {{1 20}} r_arm {{1 6} {4 1}} r_shunt {{4 2}}}
    } $type]
    dict create type $type bit 4 pad_loss 4.7 ksw 0.25 series_fingers 16 shunt_fingers 3 resistors $resistors \
        series_gate_units 4 shunt_gate_units 4
}

# instance lines as {name nets... device parameters...}
proc instances {text} {
    lmap line [split $text \n] {
        expr {[string match X* $line] ? $line : [continue]}
    }
}

proc units {groups} {
    set total 0
    foreach group $groups { incr total [expr {[lindex $group 0] * [lindex $group 1]}] }
    return $total
}

# nets a resistor reaches outside its own chains
proc ends {lines prefix} {
    set nets {}
    foreach line $lines {
        if {![regexp "^X${prefix}_group\\d+_chain\\d+_unit\\d+ (\\S+) (\\S+) " $line -> from to]} continue
        foreach net [list $from $to] {
            if {![string match ${prefix}_group* $net] && $net ni $nets} { lappend nets $net }
        }
    }
    lsort $nets
}

# the nets of each resistor copy and switch, by pad
set wiring {
    pi {
        resistors {r_series {a b} r_shunt_a {a shunt_a} r_shunt_b {b shunt_b}
                   series_gate_resistor {bypass series_gate}
                   shunt_gate_resistor_a {attenuate shunt_gate_a} shunt_gate_resistor_b {attenuate shunt_gate_b}}
        switches {series_switch {a series_gate b vss} shunt_switch_a {shunt_a shunt_gate_a vss vss}
                  shunt_switch_b {shunt_b shunt_gate_b vss vss}}
    }
    tee {
        resistors {r_series_a {a middle} r_series_b {middle b} r_shunt {middle shunt_middle}
                   series_gate_resistor {bypass series_gate} shunt_gate_resistor_middle {attenuate shunt_gate_middle}}
        switches {series_switch {a series_gate b vss} shunt_switch_middle {shunt_middle shunt_gate_middle vss vss}}
    }
    bridged_t {
        resistors {r_arm_a {a middle} r_arm_b {middle b} r_bridge {a b} r_shunt {middle shunt_middle}
                   series_gate_resistor {bypass series_gate} shunt_gate_resistor_middle {attenuate shunt_gate_middle}}
        switches {series_switch {a series_gate b vss} shunt_switch_middle {shunt_middle shunt_gate_middle vss vss}}
    }
}

foreach type {pi tee bridged_t} {
    test write-units-$type "$type: rppd instances of each resistor equal its units times its copies" -body {
        set stage [sample_stage $type]
        set lines [instances [gomatt::write::stage $stage $design]]
        set misses {}
        dict for {name groups} [dict get $stage resistors] {
            set count [llength [lsearch -all -regexp $lines "^X${name}_(\[ab\]_)?group\\d+_chain\\d+_unit\\d+ \\S+ \\S+ vss rppd w=2u l=2u b=0$"]]
            set expected [expr {[units $groups] * [gomatt::choose::copies $type $name]}]
            if {$count != $expected} { lappend misses "$name $count, not $expected" }
        }
        set rppd [llength [lsearch -all -regexp $lines { rppd w=2u l=2u b=0$}]]
        set all [tcl::mathop::+ {*}[lmap {name groups} [dict get $stage resistors] {
            expr {[units $groups] * [gomatt::choose::copies $type $name]}}]]
        if {$rppd != $all} { lappend misses "$rppd RF units in all, not $all" }
        set misses
    } -result {}

    test write-chains-$type "$type: each chain of a group has its series units" -body {
        set stage [sample_stage $type]
        set lines [instances [gomatt::write::stage $stage $design]]
        set misses {}
        dict for {name groups} [dict get $stage resistors] {
            set prefix [expr {[gomatt::choose::copies $type $name] == 2 ? "${name}_a" : $name}]
            set index 0
            foreach group $groups {
                incr index
                lassign $group series parallel
                for {set chain 1} {$chain <= $parallel} {incr chain} {
                    set count [llength [lsearch -all -regexp $lines "^X${prefix}_group${index}_chain${chain}_unit\\d+ "]]
                    if {$count != $series} { lappend misses "$prefix group $index chain $chain has $count" }
                }
                if {[llength [lsearch -all -regexp $lines "^X${prefix}_group${index}_chain[expr {$parallel + 1}]_"]]} {
                    lappend misses "$prefix group $index has a chain too many"
                }
            }
        }
        set misses
    } -result {}

    test write-wiring-$type "$type: every resistor and switch on its nets" -body {
        set lines [instances [gomatt::write::stage [sample_stage $type] $design]]
        set misses {}
        dict for {prefix nets} [dict get $wiring $type resistors] {
            set found [ends $lines $prefix]
            if {$found ne [lsort $nets]} { lappend misses "$prefix on {$found}" }
        }
        dict for {name nets} [dict get $wiring $type switches] {
            set matches [lsearch -all -inline -regexp $lines "^X$name "]
            if {[llength $matches] != 1} { lappend misses "$name [llength $matches] times"; continue }
            if {[lrange [lindex $matches 0] 1 4] ne $nets} { lappend misses "$name on [lrange [lindex $matches 0] 1 4]" }
        }
        foreach line [lsearch -all -inline $lines "* rppd *"] {
            if {[lindex $line 3] ne "vss"} { lappend misses "body of [lindex $line 0] on [lindex $line 3]" }
        }
        set misses
    } -result {}

    test write-switches-$type "$type: one sg13_lv_nmos per switch with its fingers" -body {
        set stage [sample_stage $type]
        set lines [instances [gomatt::write::stage $stage $design]]
        set switches [lsearch -all -inline $lines "* sg13_lv_nmos *"]
        set series [lsearch -all -inline $switches "Xseries_switch *"]
        set shunt [lsearch -all -inline $switches "Xshunt_switch_*"]
        list [llength $switches] [llength $series] [llength $shunt] \
            [regexp { w=80u l=0\.13u ng=16( |$)} [lindex $series 0]] \
            [llength [lsearch -all -regexp $shunt { w=15u l=0\.13u ng=3( |$)}]]
    } -result [list [expr {1 + [gomatt::choose::copies $type r_shunt]}] 1 \
        [gomatt::choose::copies $type r_shunt] 1 [gomatt::choose::copies $type r_shunt]]
}

test write-no-multiplier {no m= on any line of any pad} -body {
    set text ""
    foreach type {pi tee bridged_t} { append text [gomatt::write::stage [sample_stage $type] $design] }
    regexp -nocase {(^|\s)m\s*=} $text
} -result 0

test write-ports {subckt name and ports, bit 4} -body {
    set text [gomatt::write::stage [sample_stage pi] $design]
    list [lsearch -inline [split $text \n] .subckt*] [lsearch -inline [split $text \n] .ends*]
} -result {{.subckt stage_4db a b bypass attenuate vss} {.ends stage_4db}}

test write-half-bit {a bit of 0.5 dB gives stage_0p5db} -body {
    set stage [dict replace [sample_stage tee] bit 0.5]
    lsearch -inline [split [gomatt::write::stage $stage $design] \n] .subckt*
} -result {.subckt stage_0p5db a b bypass attenuate vss}

test write-bad-pad {an unknown pad fails naming the bit} -body {
    input_fault { gomatt::write::stage [dict replace [sample_stage pi] type bogus] $design }
} -result {bit 4: pad 'bogus' is not one of pi, tee, bridged_t}

test write-missing-resistor {a pad without one of its resistors fails naming the bit} -body {
    set stage [sample_stage bridged_t]
    dict unset stage resistors r_bridge
    input_fault { gomatt::write::stage $stage $design }
} -result {bit 4: bridged_t pad lacks resistor r_bridge}

test write-foreign-resistor {a resistor the pad does not have fails} -body {
    set stage [sample_stage pi]
    dict set stage resistors r_arm {{1 2}}
    input_fault { gomatt::write::stage $stage $design }
} -result {bit 4: pi pad has no resistor r_arm}

test write-fractional-fingers {a finger count that is not whole fails naming the bit} -body {
    list [input_fault { gomatt::write::stage [dict replace [sample_stage pi] series_fingers 2.5] $design }] \
        [input_fault { gomatt::write::stage [dict replace [sample_stage pi] shunt_fingers abc] $design }] \
        [input_fault { gomatt::write::stage [dict replace [sample_stage pi] shunt_fingers 0] $design }]
} -result {{bit 4: series_fingers '2.5' is not a whole number above 0} {bit 4: shunt_fingers 'abc' is not a whole number above 0} {bit 4: shunt_fingers '0' is not a whole number above 0}}

test write-bad-group {a group of no units fails naming the bit} -body {
    set stage [sample_stage tee]
    dict set stage resistors r_shunt {{0 2}}
    input_fault { gomatt::write::stage $stage $design }
} -result {bit 4: r_shunt group '0 2' is not two whole numbers above 0}

test write-gate-units-from-stage {gate units given by the stage replace the rule, per switch group} -body {
    set stage [dict merge [sample_stage pi] {series_gate_units 2 shunt_gate_units 5}]
    set lines [instances [gomatt::write::stage $stage $design]]
    list [llength [lsearch -all $lines "Xseries_gate_resistor_* rppd w=0.5u l=15u b=0"]] \
        [llength [lsearch -all $lines "Xshunt_gate_resistor_a_* rppd w=0.5u l=15u b=0"]] \
        [llength [lsearch -all $lines "Xshunt_gate_resistor_b_* rppd w=0.5u l=15u b=0"]]
} -result {2 5 5}

test write-gate-units-missing {a stage without its gate units fails} -body {
    input_fault { gomatt::write::stage [dict remove [sample_stage pi] shunt_gate_units] $design }
} -result {write: stage lacks 'shunt_gate_units'}

test write-gate-units-bad {gate units that are not whole fail naming the bit} -body {
    list [input_fault { gomatt::write::stage [dict merge [sample_stage pi] {series_gate_units 0}] $design }] \
        [input_fault { gomatt::write::stage [dict merge [sample_stage pi] {shunt_gate_units 1.5}] $design }]
} -result {{bit 4: series_gate_units '0' is not a whole number above 0} {bit 4: shunt_gate_units '1.5' is not a whole number above 0}}

# one arm left out

test write-open-arm {a pi with its arm at a or b left out lacks exactly that arm's R_P, shunt switch and gate resistor} -body {
    set whole [instances [gomatt::write::stage [sample_stage pi] $design]]
    lmap open {a b} {
        set lines [instances [gomatt::write::stage [dict replace [sample_stage pi] open_arms $open] $design]]
        set missing [lmap line $whole {expr {$line in $lines ? [continue] : $line}}]
        set added [lmap line $lines {expr {$line in $whole ? [continue] : $line}}]
        set arm [lsearch -all -inline -regexp $whole "^X(r_shunt|shunt_switch|shunt_gate_resistor)_$open\[_ \]"]
        # 3 x 2 R_P units, the switch and 4 gate units
        list $open [llength $missing] [expr {$missing eq $arm}] [llength $added]
    }
} -result {{a 11 1 0} {b 11 1 0}}

test write-open-arm-title {the title line of a stage with an arm left out says which} -body {
    lindex [split [gomatt::write::stage [dict replace [sample_stage pi] open_arms b] $design] \n] 0
} -result {* 4 dB stage, pi pad, its R_P arm at b left out}

test write-open-arm-empty {an empty open_arms writes the whole pi} -body {
    expr {[gomatt::write::stage [dict replace [sample_stage pi] open_arms {}] $design] eq [gomatt::write::stage [sample_stage pi] $design]}
} -result 1

test write-open-arm-bad {an open arm on a tee or bridged-T, both arms or another name fails naming the bit} -body {
    lmap {type open} {tee a bridged_t b pi {a b} pi middle} {
        input_fault { gomatt::write::stage [dict replace [sample_stage $type] open_arms $open] $design }
    }
} -result {{bit 4: open_arms 'a' on a tee pad, which has one middle arm} {bit 4: open_arms 'b' on a bridged_t pad, which has one middle arm} {bit 4: open_arms 'a b' is not one arm, a or b} {bit 4: open_arms 'middle' is not one arm, a or b}}

# whole block

set sample_fits {
    typical   {rppd_bias_unit_ohm 7757.19}
    slow_hot  {rppd_bias_unit_ohm 8677.65}
    fast_cold {rppd_bias_unit_ohm 6938.61}
}

# params of sample stages in a given line order, a mix of pads
proc sample_params {order} {
    set types {1 bridged_t 2 tee 4 pi 8 tee 16 pi}
    set stages [lmap bit $order {dict replace [sample_stage [dict get $types $bit]] bit $bit}]
    dict create order $order stages $stages
}

proc fits_of {args} {
    dict map {corner ohm} $args { dict create rppd_bias_unit_ohm $ohm }
}

# lines of one subcircuit, .subckt to .ends
proc subckt_lines {text name} {
    set lines [split $text \n]
    set first [lsearch -regexp $lines "^\\.subckt $name "]
    set last [lsearch -exact $lines ".ends $name"]
    if {$first < 0 || $last < $first} { error "no subcircuit $name" }
    lrange $lines $first $last
}

proc block {order {fits {}}} {
    if {$fits eq ""} { set fits $::sample_fits }
    gomatt::write::netlist [sample_params $order] $::design $fits
}

# bits of the stage instances from rf_in to rf_out
proc line_bits {text} {
    set stages [lsearch -all -inline -regexp [subckt_lines $text step_attenuator] {^Xstage_\S+ }]
    set net rf_in
    set bits {}
    while {$net ne "rf_out"} {
        set next [lsearch -all -inline -regexp $stages "^\\S+ $net "]
        if {[llength $next] != 1} { return "[llength $next] stages at $net" }
        set line [lindex $next 0]
        regexp {^stage_(\S+)db$} [lindex $line end] -> bit
        lappend bits $bit
        set net [lindex $line 2]
        if {[llength $bits] > 5} { return "no end at rf_out" }
    }
    return $bits
}

# the whole bleed chain from rf_in to vss, as units
proc bleed_chain {text} {
    set units [lsearch -all -inline [subckt_lines $text step_attenuator] "Xbleed_resistor_*"]
    set net rf_in
    set count 0
    while {$net ne "vss"} {
        set next [lsearch -all -inline -regexp $units "^\\S+ $net \\S+ vss rppd w=0.5u l=15u b=0$"]
        if {[llength $next] != 1} { return "[llength $next] units at $net" }
        set net [lindex $next 0 2]
        incr count
        if {$count > [llength $units]} { return "no end at vss" }
    }
    if {$count != [llength $units]} { return "[llength $units] units, $count in the chain" }
    return $count
}

test write-netlist-header {the first line says the netlist is generated and by what} -body {
    string match "\\* Generated by make netlist (tool/gomatt netlist)*Do not edit*" [lindex [split [block {2 16 1 8 4}] \n] 0]
} -result 1

test write-netlist-top-ports {ports of step_attenuator} -body {
    lindex [subckt_lines [block {2 16 1 8 4}] step_attenuator] 0
} -result {.subckt step_attenuator rf_in rf_out code_0 code_1 code_2 code_3 code_4 enable vdd vss}

test write-netlist-decoder-ports {ports of decoder_row, and its instance on the nets of the same names} -body {
    set text [block {2 16 1 8 4}]
    set ports [lrange [lindex [subckt_lines $text decoder_row] 0] 2 end]
    set instances [lsearch -all -inline [subckt_lines $text step_attenuator] "* decoder_row"]
    list $ports [llength $instances] [expr {[lrange [lindex $instances 0] 1 end-1] eq $ports}]
} -result {{code_0 code_1 code_2 code_3 code_4 enable bypass_0 bypass_1 bypass_2 bypass_3 bypass_4 attenuate_0 attenuate_1 attenuate_2 attenuate_3 attenuate_4 vdd vss} 1 1}

test write-netlist-decoder-gates {one nor2b_1 and one and2_1 per bit, A on the code and enable on B_N or B} -body {
    set lines [instances [join [subckt_lines [block {2 16 1 8 4}] decoder_row] \n]]
    set misses {}
    for {set index 0} {$index < 5} {incr index} {
        set nor [lsearch -all -inline $lines "* sg13g2_nor2b_1"]
        set and [lsearch -all -inline $lines "* sg13g2_and2_1"]
        foreach {cells pins} [list $nor "bypass_$index code_$index enable vdd vss" $and "attenuate_$index code_$index enable vdd vss"] {
            set found [lsearch -all -inline -regexp $cells "^X\\S+ $pins \\S+$"]
            if {[llength $found] != 1} { lappend misses "bit $index: [llength $found] gates on $pins" }
        }
    }
    list [llength $nor] [llength $and] [llength $lines] $misses
} -result {5 5 10 {}}

test write-netlist-stages {each stage defined once and instanced once on its bit's decoder nets} -body {
    set text [block {2 16 1 8 4}]
    set top [subckt_lines $text step_attenuator]
    set misses {}
    foreach bit {1 2 4 8 16} index {0 1 2 3 4} {
        set defined [llength [lsearch -all [split $text \n] ".subckt stage_${bit}db *"]]
        set used [lsearch -all -inline -regexp $top " stage_${bit}db$"]
        if {$defined != 1} { lappend misses "stage_${bit}db defined $defined times" }
        if {[llength $used] != 1} { lappend misses "stage_${bit}db instanced [llength $used] times"; continue }
        set line [lindex $used 0]
        if {[lrange $line 3 5] ne "bypass_$index attenuate_$index vss"} { lappend misses "stage_${bit}db on [lrange $line 3 5]" }
    }
    set misses
} -result {}

foreach order {{2 16 1 8 4} {4 8 1 16 2} {1 2 4 8 16} {16 8 4 2 1}} {
    test write-netlist-order-[join $order _] "line in order $order from rf_in to rf_out" -body {
        line_bits [block $order]
    } -result $order
}

test write-netlist-bleed {bleed of whole bias units by hand: 20000 / 5100 ohm at the weakest corner needs 4} -body {
    bleed_chain [block {2 16 1 8 4} [fits_of typical 7000 slow_hot 8000 fast_cold 5100 slow_cold 6000]]
} -result 4

test write-netlist-bleed-sample {the sample fits need 3 units, 20000 / 6938.61 ohm rounded up} -body {
    bleed_chain [block {2 16 1 8 4}]
} -result 3

test write-netlist-bleed-edge {three units just under 20 kOhm at the weakest corner take a fourth, just over do not} -body {
    list [bleed_chain [block {2 16 1 8 4} [fits_of typical 7757 fast_cold 6666.6 slow_hot 6666.7]]] \
        [bleed_chain [block {2 16 1 8 4} [fits_of typical 7757 fast_cold 6666.7 slow_hot 8000]]] \
        [bleed_chain [block {2 16 1 8 4} [fits_of typical 10000]]]
} -result {4 3 2}

test write-netlist-bleed-limit {a bias unit too small for the bleed resistor within max_units fails} -body {
    input_fault { block {2 16 1 8 4} [fits_of typical 7757 fast_cold 100] }
} -result {netlist: 64 bias units of 100 ohm at fast_cold stay under the 20000 ohm bleed resistor}

test write-netlist-bleed-no-unit {a corner without the bias unit fails naming the corner} -body {
    input_fault { block {2 16 1 8 4} [dict merge [fits_of typical 7757] {slow_hot {rppd_unit_ohm 300}}] }
} -result {netlist: device fit at slow_hot lacks 'rppd_bias_unit_ohm'}

test write-netlist-no-multiplier {no m= on any line of the block} -body {
    regexp -nocase {(^|\s)m\s*=} [block {2 16 1 8 4}]
} -result 0

test write-netlist-kit-cells {kit cells are instanced and not defined} -body {
    set text [block {2 16 1 8 4}]
    list [regexp -nocase {\.subckt\s+sg13g2_} $text] [regexp -nocase {^\s*\.(include|lib)} $text]
} -result {0 0}

test write-netlist-order-disagrees {params whose order and stages disagree fail} -body {
    set params [sample_params {2 16 1 8 4}]
    dict set params order {16 2 1 8 4}
    input_fault { gomatt::write::netlist $params $design $sample_fits }
} -result {netlist: params order {16 2 1 8 4} disagrees with the bits of the stages {2 16 1 8 4}}

test write-netlist-missing-stage {a bit without a stage fails naming the bit} -body {
    input_fault { gomatt::write::netlist [sample_params {2 16 1 8}] $design $sample_fits }
} -result {netlist: bit 4 has no stage in params}

test write-netlist-twice {a bit with two stages fails} -body {
    input_fault { gomatt::write::netlist [sample_params {2 16 1 8 4 8}] $design $sample_fits }
} -result {netlist: bit 8 has 2 stages in params}

test write-netlist-foreign-bit {a stage for a bit the design lacks fails} -body {
    set params [sample_params {2 16 1 8 4}]
    dict lappend params order 32
    dict lappend params stages [dict replace [sample_stage pi] bit 32]
    input_fault { gomatt::write::netlist $params $design $sample_fits }
} -result {netlist: params have a stage for bit 32, which the design does not have}

test write-netlist-no-typical {fits without the typical corner fail} -body {
    input_fault { gomatt::write::netlist [sample_params {2 16 1 8 4}] $design [fits_of slow_hot 8000] }
} -result {netlist: device fits lack corner typical}

# command line

set root [file normalize [file dirname [info script]]/../..]

proc netlist_cli {params_text out} {
    set params [makeFile $params_text netlist_params.tcl]
    set fits [makeFile $::sample_fits netlist_devices.tcl]
    set status [catch {exec tclsh $::root/tool/gomatt netlist $::root/design/step_attenuator.tcl $fits $params $out 2>@1} output]
    list $status [string trimright [string map {"child process exited abnormally" ""} $output]]
}

test write-cli-netlist {gomatt netlist writes the block} -body {
    set folder [makeDirectory netlist_cli]
    set out $folder/step_attenuator.spice
    file delete -force $out
    set params [sample_params {2 16 1 8 4}]
    dict set params stages [lmap stage [dict get $params stages] {dict merge $stage {series_gate_units 1 shunt_gate_units 2}}]
    lassign [netlist_cli $params $out] status output
    set file [open $out]
    set text [read $file]
    close $file
    list $status $output [expr {$text eq [gomatt::write::netlist $params $design $sample_fits]}]
} -result {0 {} 1}

test write-cli-netlist-bad {gomatt netlist on bad params fails and writes nothing} -body {
    set folder [makeDirectory netlist_cli_bad]
    set out $folder/step_attenuator.spice
    file delete -force $out
    lassign [netlist_cli [sample_params {2 16 1 8}] $out] status output
    list $status $output [glob -nocomplain -directory $folder *]
} -result {1 {gomatt: netlist: bit 4 has no stage in params} {}}

test write-cli-stages {gomatt stages writes each stage's subcircuit as the block netlist holds it} -body {
    set folder [makeDirectory stages_cli]
    set params [sample_params {2 16 1 8 4}]
    set status [catch {exec tclsh $::root/tool/gomatt stages $::root/design/step_attenuator.tcl \
        [makeFile $params stages_params.tcl] $folder 2>@1} output]
    set block [gomatt::write::netlist $params $design $sample_fits]
    set misses {}
    foreach bit {1 2 4 8 16} {
        set name [gomatt::write::subckt_name $bit]
        set file [open $folder/$name.spice]
        set text [read $file]
        close $file
        if {[subckt_lines $text $name] ne [subckt_lines $block $name]} { lappend misses $name }
        if {![string match "* $name, generated by make stages*" [lindex [split $text \n] 0]]} { lappend misses "$name header" }
    }
    list $status $misses
} -result {0 {}}

test write-cli-stages-decoder {gomatt stages writes decoder_row as the block netlist holds it} -body {
    set folder [makeDirectory stages_decoder]
    set params [sample_params {2 16 1 8 4}]
    set status [catch {exec tclsh $::root/tool/gomatt stages $::root/design/step_attenuator.tcl \
        [makeFile $params stages_decoder_params.tcl] $folder 2>@1} output]
    set file [open $folder/decoder_row.spice]
    set text [read $file]
    close $file
    set block [gomatt::write::netlist $params $design $sample_fits]
    list $status [expr {[subckt_lines $text decoder_row] eq [subckt_lines $block decoder_row]}] \
        [string match "* decoder_row, generated by make stages*" [lindex [split $text \n] 0]]
} -result {0 1 1}

test write-cli-stages-missing-bit {gomatt stages on params short of a bit fails and writes nothing} -body {
    set folder [makeDirectory stages_missing_bit]
    set status [catch {exec tclsh $::root/tool/gomatt stages $::root/design/step_attenuator.tcl \
        [makeFile [sample_params {2 16 1 8}] stages_missing_bit.tcl] $folder 2>@1} output]
    list $status [string trimright [string map {"child process exited abnormally" ""} $output]] \
        [glob -nocomplain -directory $folder *.spice]
} -result {1 {gomatt: netlist: bit 4 has no stage in params} {}}

test write-cli-stages-bad-params {gomatt stages on garbled params fails and writes nothing} -body {
    set folder [makeDirectory stages_bad]
    set status [catch {exec tclsh $::root/tool/gomatt stages $::root/design/step_attenuator.tcl \
        [makeFile "order \{1" stages_garbled.tcl] $folder 2>@1} output]
    list $status [glob -nocomplain -directory $folder *.spice]
} -result {1 {}}

cleanupTests
