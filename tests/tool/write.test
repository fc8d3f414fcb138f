source [file join [file dirname [info script]] helpers.tcl]

set design [gomatt::design::read [file normalize [file dirname [info script]]/../../design/step_attenuator.tcl]]

# only the bias unit is read from a fit by the writer
set bias_fit [dict create rppd_bias_unit_ohm 7757.19]

proc sample_stage {type} {
    set resistors [dict get {
        pi        {r_series {{1 34} {3 1}} r_shunt {{3 2}}}
        tee       {r_series {{2 3}} r_shunt {{1 5} {7 1}}}
        bridged_t {r_bridge {{1 20}} r_arm {{1 6} {4 1}} r_shunt {{4 2}}}
    } $type]
    dict create type $type bit 4 pad_loss 4.7 ksw 0.25 series_fingers 16 shunt_fingers 3 resistors $resistors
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
        set lines [instances [gomatt::write::stage $stage $design $bias_fit]]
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
        set lines [instances [gomatt::write::stage $stage $design $bias_fit]]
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
        set lines [instances [gomatt::write::stage [sample_stage $type] $design $bias_fit]]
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
        set lines [instances [gomatt::write::stage $stage $design $bias_fit]]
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
    foreach type {pi tee bridged_t} { append text [gomatt::write::stage [sample_stage $type] $design $bias_fit] }
    regexp -nocase {(^|\s)m\s*=} $text
} -result 0

test write-ports {subckt name and ports, bit 4} -body {
    set text [gomatt::write::stage [sample_stage pi] $design $bias_fit]
    list [lsearch -inline [split $text \n] .subckt*] [lsearch -inline [split $text \n] .ends*]
} -result {{.subckt stage_4db a b bypass attenuate vss} {.ends stage_4db}}

test write-half-bit {a bit of 0.5 dB gives stage_0p5db} -body {
    set stage [dict replace [sample_stage tee] bit 0.5]
    lsearch -inline [split [gomatt::write::stage $stage $design $bias_fit] \n] .subckt*
} -result {.subckt stage_0p5db a b bypass attenuate vss}

test write-gate-units {gate resistors of whole bias units, round(8000 / 2100) = 4 per gate} -body {
    set lines [instances [gomatt::write::stage [sample_stage pi] $design [dict create rppd_bias_unit_ohm 2100]]]
    list [llength [lsearch -all $lines "Xseries_gate_resistor_* rppd w=0.5u l=15u b=0"]] \
        [llength [lsearch -all $lines "Xshunt_gate_resistor_a_* rppd w=0.5u l=15u b=0"]] \
        [llength [lsearch -all $lines "Xshunt_gate_resistor_b_* rppd w=0.5u l=15u b=0"]]
} -result {4 4 4}

test write-gate-least {a bias unit above the gate resistance still gives one unit} -body {
    set lines [instances [gomatt::write::stage [sample_stage tee] $design [dict create rppd_bias_unit_ohm 30000]]]
    llength [lsearch -all $lines "Xseries_gate_resistor_*"]
} -result 1

test write-bad-pad {an unknown pad fails naming the bit} -body {
    input_fault { gomatt::write::stage [dict replace [sample_stage pi] type bogus] $design $bias_fit }
} -result {bit 4: pad 'bogus' is not one of pi, tee, bridged_t}

test write-missing-resistor {a pad without one of its resistors fails naming the bit} -body {
    set stage [sample_stage bridged_t]
    dict unset stage resistors r_bridge
    input_fault { gomatt::write::stage $stage $design $bias_fit }
} -result {bit 4: bridged_t pad lacks resistor r_bridge}

test write-foreign-resistor {a resistor the pad does not have fails} -body {
    set stage [sample_stage pi]
    dict set stage resistors r_arm {{1 2}}
    input_fault { gomatt::write::stage $stage $design $bias_fit }
} -result {bit 4: pi pad has no resistor r_arm}

test write-fractional-fingers {a finger count that is not whole fails naming the bit} -body {
    list [input_fault { gomatt::write::stage [dict replace [sample_stage pi] series_fingers 2.5] $design $bias_fit }] \
        [input_fault { gomatt::write::stage [dict replace [sample_stage pi] shunt_fingers abc] $design $bias_fit }] \
        [input_fault { gomatt::write::stage [dict replace [sample_stage pi] shunt_fingers 0] $design $bias_fit }]
} -result {{bit 4: series_fingers '2.5' is not a whole number above 0} {bit 4: shunt_fingers 'abc' is not a whole number above 0} {bit 4: shunt_fingers '0' is not a whole number above 0}}

test write-bad-group {a group of no units fails naming the bit} -body {
    set stage [sample_stage tee]
    dict set stage resistors r_shunt {{0 2}}
    input_fault { gomatt::write::stage $stage $design $bias_fit }
} -result {bit 4: r_shunt group '0 2' is not two whole numbers above 0}

test write-no-bias-unit {a fit without the bias unit fails naming the bit} -body {
    input_fault { gomatt::write::stage [sample_stage pi] $design {} }
} -result {bit 4: device fit lacks 'rppd_bias_unit_ohm'}

cleanupTests
