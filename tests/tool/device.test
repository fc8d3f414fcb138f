source [file join [file dirname [info script]] helpers.tcl]

set fingers {2 4 8 16 32}
set setup [gomatt::design::sweep_setup [gomatt::design::read [file normalize [file dirname [info script]]/../../design/step_attenuator.tcl]]]
set band [dict get $setup frequencies]

proc fixture_text {} {
    set file [open $::fixtures/device_sweep_typical.log]
    set text [read $file]
    close $file
    return $text
}

# writes a changed copy of the fixture log and returns its path
proc log_case {name text} {
    set folder [makeDirectory device_cases]
    set path [file join $folder $name.log]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

test device-parse-fixture {the fixture log parses whole} -body {
    set figures [gomatt::device::parse $fixtures/device_sweep_typical.log $fingers $band]
    list [dict size $figures] [expr {[dict get $figures "8 ron_op"] > 10}]
} -result [list [llength [gomatt::device::expected {2 4 8 16 32} {0.5e9 1.5e9 2.5e9}]] 1]

test device-parse-missing-file {a log that is not there fails} -body {
    input_fault { gomatt::device::parse /nonexistent/sweep.log $fingers $band }
} -match glob -result {device: ngspice log * cannot be read}

test device-parse-missing-figure {a figure line taken out fails and is named} -body {
    set text [regsub -line {^gomatt_figure 16 c_on_1g5 .*$} [fixture_text] {}]
    input_fault { gomatt::device::parse [log_case missing $text] $fingers $band }
} -match glob -result {*lacks figure '16 c_on_1g5'}

test device-parse-truncated {a log cut short fails} -body {
    set lines [split [fixture_text] \n]
    set text [join [lrange $lines 0 [expr {[llength $lines] / 2}]] \n]
    input_fault { gomatt::device::parse [log_case truncated $text] $fingers $band }
} -match glob -result {*lacks figure*}

test device-parse-cut-mid-line {a log cut inside a figure line fails} -body {
    set text [fixture_text]
    set cut [string first "gomatt_figure 32 c_on_0g5 " $text]
    set text [string range $text 0 [expr {$cut + 24}]]
    input_fault { gomatt::device::parse [log_case mid_line $text] $fingers $band }
} -match glob -result {device: garbled line * gomatt_figure 32 c_on_0g5}

test device-parse-cut-tail {a log that lost only its last line fails} -body {
    set text [regsub -line {^gomatt_done$} [fixture_text] {}]
    input_fault { gomatt::device::parse [log_case tail $text] $fingers $band }
} -match glob -result {*ends before gomatt_done}

test device-parse-garbled-value {a value that is not a number fails with its line} -body {
    set text [regsub -line {^(gomatt_figure 8 ron_op) \S+$} [fixture_text] {\1 6.2e+01x}]
    input_fault { gomatt::device::parse [log_case garbled $text] $fingers $band }
} -match glob -result {device: garbled line * gomatt_figure 8 ron_op 6.2e+01x}

test device-parse-nan {a NaN value fails} -body {
    set text [regsub -line {^(gomatt_figure 4 c_off_ds_2g5) \S+$} [fixture_text] {\1 nan}]
    input_fault { gomatt::device::parse [log_case nan $text] $fingers $band }
} -match glob -result {device: garbled line *c_off_ds_2g5 nan}

test device-parse-twice {a figure printed twice fails} -body {
    set text [regsub -line {^(gomatt_figure 2 ron_op \S+)$} [fixture_text] "\\1\n\\1"]
    input_fault { gomatt::device::parse [log_case twice $text] $fingers $band }
} -match glob -result {device: 2 ron_op printed twice*}

test device-parse-ngspice-error {an ngspice error line fails} -body {
    set text [fixture_text]
    append text "Error: no such vector ron\n"
    input_fault { gomatt::device::parse [log_case error $text] $fingers $band }
} -match glob -result {device: ngspice error in * Error: no such vector ron}

test device-corner-unknown {an unknown corner fails} -body {
    input_fault { gomatt::device::corner nokit_corner }
} -match glob -result {corner 'nokit_corner' is not one of*}

# One live sweep at the typical corner
test device-sweep-typical {sweep at typical, Ron by operating point against AC, rppd by hand} -constraints {} -body {
    set folder [makeDirectory device_sweep]
    set figures [gomatt::device::sweep $setup $folder typical]
    set fit [gomatt::device::fit [dict get $figures typical] $setup]
    set misses {}

    # Ron from the operating point and 1/Re(Y21) of the AC run agree within 1%
    foreach tag {0g5 1g5 2g5} {
        set ratio [expr {[dict get $fit ron_ac_ohm_um $tag] / [dict get $fit ron_ohm_um]}]
        if {abs($ratio - 1) > 0.01} { lappend misses "Ron AC/op $ratio at $tag" }
    }

    # rppd by hand: rsh L/(W + 2 xw) + 2 rzspec/W, rsh 260, xw 0.006 um, rzspec 35 ohm um
    foreach {unit w l} {rppd_unit 2.0 2.0 rppd_bias_unit 0.5 15.0} {
        set hand [expr {260.0 * $l / ($w + 0.012) + 2 * 35.0 / $w}]
        set ratio [expr {[dict get $fit ${unit}_ohm] / $hand}]
        if {abs($ratio - 1) > 0.005} { lappend misses "$unit $ratio of hand $hand" }
    }

    # rppd body capacitance by hand, both ends: ca a + cp p with a = (l + 0.86) w / 2, p = l + 0.86 + w
    foreach {unit w l} {rppd_unit 2.0 2.0 rppd_bias_unit 0.5 15.0} {
        set hand [expr {2 * (0.090 * ($l + 0.86) * $w / 2 + 0.025 * ($l + 0.86 + $w))}]
        set ratio [expr {[dict get $fit ${unit}_c_sub_ff 1g5] / $hand}]
        if {abs($ratio - 1) > 0.01} { lappend misses "$unit capacitance $ratio of hand $hand fF" }
    }
    set misses
} -result {}

# The fit against the second simulation of switch-compare (the schematic switch_array,
# 8 fingers, 40 um, 1.5 GHz, 8 kOhm gate), and the extracted array beside it
test device-fit-against-array {tool fit at 40 um within 5% of the schematic array} -body {
    set path [file normalize [file dirname [info script]]/../../build/switch_compare/figures.tcl]
    if {![file readable $path]} { error "no $path: run make switch-compare" }
    set file [open $path]
    set compare [read $file]
    close $file
    set array [dict get $compare schematic]
    set width [dict get $compare width_um]

    set fit [gomatt::device::fit [dict get [gomatt::device::sweep $setup [makeDirectory device_fit] typical] typical] $setup]
    proc at {fit figure width} {
        expr {[dict get $fit ${figure}_ff 1g5] + [dict get $fit ${figure}_ff_um 1g5] * $width}
    }
    set tool [dict create \
        ron_ohm [expr {[dict get $fit ron_ohm_um] / $width}] \
        c_terminals_on_ff [at $fit c_on $width] \
        c_drain_off_ff [expr {[at $fit c_off_dg $width] + [at $fit c_off_ds $width]}] \
        c_drain_source_off_ff [at $fit c_off_ds $width]]
    set misses {}
    dict for {figure value} $tool {
        set ratio [expr {$value / [dict get $array $figure]}]
        if {abs($ratio - 1) > 0.05} { lappend misses [format "%s %.3f" $figure $ratio] }
    }
    set misses
} -result {}

# The design's layout factors are the extracted-over-schematic ratios of the drawn array
test device-layout-factor {layout factors within 3% of the extracted switch_array, Ron from the rc extraction} -body {
    set path [file normalize [file dirname [info script]]/../../build/switch_compare/figures.tcl]
    if {![file readable $path]} { error "no $path: run make switch-compare" }
    set file [open $path]
    set compare [read $file]
    close $file
    set schematic [dict get $compare schematic]
    set extracted [dict get $compare extracted]
    proc off_dg {values} {
        expr {[dict get $values c_drain_off_ff] - [dict get $values c_drain_source_off_ff]}
    }
    set measured [dict create \
        ron [expr {[dict get $extracted ron_ohm] / [dict get $schematic ron_ohm]}] \
        c_on [expr {[dict get $extracted c_terminals_on_ff] / [dict get $schematic c_terminals_on_ff]}] \
        c_off_dg [expr {[off_dg $extracted] / [off_dg $schematic]}] \
        c_off_ds [expr {[dict get $extracted c_drain_source_off_ff] / [dict get $schematic c_drain_source_off_ff]}]]
    set factors [dict get [gomatt::design::read [file normalize [file dirname [info script]]/../../design/step_attenuator.tcl]] layout_factor]
    set misses {}
    dict for {name ratio} $measured {
        if {abs([dict get $factors $name] / $ratio - 1) > 0.03} {
            lappend misses [format "%s design %s measured %.3f" $name [dict get $factors $name] $ratio]
        }
    }
    set misses
} -result {}

# a hand-made figure set of 1, 2 and 3 fingers
proc three_counts {args} {
    set figures [dict create]
    foreach count {1 2 3} {
        dict set figures "$count ron_op" [expr {120.0 / $count}]
        dict set figures "$count c_gate_0g5" [expr {10.0 * $count}]
        foreach tag {0g5 1g5 2g5} {
            dict set figures "$count ron_ac_$tag" [expr {120.0 / $count}]
            foreach name {c_on c_off_dg c_off_ds c_off_sg g_on g_off_dg g_off_sg} { dict set figures "$count ${name}_$tag" [expr {1.0 * $count}] }
            dict set figures "$count g_off_ds_$tag" [expr {-0.5 * $count}]
        }
    }
    foreach unit {rppd_unit rppd_bias_unit} {
        dict set figures "$unit r_ohm" 300.0
        foreach tag {0g5 1g5 2g5} { dict set figures "$unit c_sub_$tag" 0.75 }
    }
    dict merge $figures $args
}
set three_setup [dict replace $setup fingers {1 2 3}]

test device-fit-table {the fit keeps every measured count} -body {
    set fit [gomatt::device::fit [three_counts] $three_setup]
    list [dict get $fit switch 2 ron] [dict get $fit switch 1 c_off_ds 1g5] [format %.1f [dict get $fit ron_ohm_um]]
} -result {60.0 1.0 600.0}

test device-fit-negative {a negative capacitance at one count fails} -body {
    input_fault { gomatt::device::fit [three_counts "1 c_off_ds_0g5" -0.3] $three_setup }
} -result {device: c_off_ds of -0.3 fF at 1 fingers and 0g5 is negative}

# 100 fF at 0.5 GHz is 3183 ohm: ten times that is 31.8 units of 1000 ohm
# and 35.4 units of 900 ohm with no body capacitance
test device-gate-units {the fewest bias units over ten reactances at every corner, corners in both orders} -body {
    set strong {"1 c_gate_0g5" 100.0 "rppd_bias_unit r_ohm" 1000.0 "rppd_bias_unit c_sub_0g5" 0.0}
    set weak {"1 c_gate_0g5" 100.0 "rppd_bias_unit r_ohm" 900.0 "rppd_bias_unit c_sub_0g5" 0.0}
    list [gomatt::device::gate_units [dict create a $strong] 1 10 1.0 0.5e9] \
         [gomatt::device::gate_units [dict create a $strong b $weak] 1 10 1.0 0.5e9] \
         [gomatt::device::gate_units [dict create b $weak a $strong] 1 10 1.0 0.5e9]
} -result {{1 32} {1 36} {1 36}}

test device-gate-units-edge {exactly ten reactances takes that many units, a little more one more} -body {
    set reactance [expr {1.0 / (2 * acos(-1) * 0.5e9 * 100e-15)}]
    set exact [list "1 c_gate_0g5" 100.0 "rppd_bias_unit r_ohm" [expr {10 * $reactance / 4}] "rppd_bias_unit c_sub_0g5" 0.0]
    set short [list "1 c_gate_0g5" 100.0 "rppd_bias_unit r_ohm" [expr {10 * $reactance / 4 * 0.999}] "rppd_bias_unit c_sub_0g5" 0.0]
    list [gomatt::device::gate_units [dict create a $exact] 1 10 1.0 0.5e9] [gomatt::device::gate_units [dict create a $short] 1 10 1.0 0.5e9]
} -result {{1 4} {1 5}}

# by hand: 4 units of 10 kOhm with 50 fF of body at 0.5 GHz. From the grounded
# end: 10k, in parallel with 50 fF (b = 157.08 uS), plus 10k, and so on, the
# gate node holding 25 fF: Z = 4333.0 - j6352.2 ohm, |Z| = 7689.3 ohm
test device-gate-impedance-hand {the chain's impedance against the hand figure} -body {
    format %.1f [gomatt::device::gate_impedance 4 10000.0 50e-15 [expr {2 * acos(-1) * 0.5e9}]]
} -result 7689.3

test device-gate-units-saturate {a chain that cannot isolate takes its most isolating length} -body {
    # 10 fF gate: the chain of 7757 ohm, 1.53 fF units levels off near 1.4 reactances
    set small {"1 c_gate_0g5" 10.0 "rppd_bias_unit r_ohm" 7757.0 "rppd_bias_unit c_sub_0g5" 1.53}
    set units [dict get [gomatt::device::gate_units [dict create a $small] 1 10 1.0 0.5e9] 1]
    set omega [expr {2 * acos(-1) * 0.5e9}]
    set ratios [lmap number [list [expr {$units - 1}] $units [expr {$units + 1}]] {
        expr {[gomatt::device::gate_impedance $number 7757.0 1.53e-15 $omega] * $omega * 10e-15}
    }]
    list [expr {[lindex $ratios 1] < 10}] [expr {[lindex $ratios 2] <= [lindex $ratios 1] * 1.001}] \
         [expr {[lindex $ratios 1] > [lindex $ratios 0] * 1.001}]
} -result {1 1 1}

# 100 fF gate, units of 1000 ohm and 1 fF: 3 ns allows n (100 + 0.5 n) fF x 1000 ohm,
# so 26 units (2.94 ns, where 27 take 3.06 ns), short of tenfold isolation, so all 26 are taken
test device-gate-units-tau {a time constant limit caps the units} -body {
    set gate {"1 c_gate_0g5" 100.0 "rppd_bias_unit r_ohm" 1000.0 "rppd_bias_unit c_sub_0g5" 1.0}
    list [gomatt::device::gate_units [dict create a $gate] 1 10 3e-9 0.5e9] [format %.3g [gomatt::device::gate_tau 26 1000.0 1e-15 100e-15]] \
         [format %.3g [gomatt::device::gate_tau 27 1000.0 1e-15 100e-15]]
} -result {{1 26} 2.94e-09 3.06e-09}

test device-gate-units-zero {a gate capacitance of zero fails} -body {
    input_fault { gomatt::device::gate_units [dict create a {"1 c_gate_0g5" 0.0 "rppd_bias_unit r_ohm" 900.0 "rppd_bias_unit c_sub_0g5" 1.0}] 1 10 1.0 0.5e9 }
} -result {device: gate capacitance 0.0 F at 1 fingers and a is not positive}

test device-deck-gate-resistor {each count gets its own number of gate units in the deck} -body {
    set text [gomatt::device::deck typical [dict replace $setup fingers {1 2} gate_units {1 5 2 3} unit_ohm 7000 unit_farad 1e-15]]
    list [regexp {alterparam nf = 1\nalterparam nu = 5\n} $text] [regexp {alterparam nf = 2\nalterparam nu = 3\n} $text] \
         [regexp {\nRron_g_5 ron_g_4 ron_g_supply \{nu >= 5 \? ru : 1e-3\}\n} $text] [regexp {Rron_g_6 } $text]
} -result {1 1 1 0}

test device-fit-negative-conductance {a negative drain self-conductance of the off switch fails} -body {
    input_fault { gomatt::device::fit [three_counts "2 g_off_ds_1g5" -2.5] $three_setup }
} -result {device: g_off_dg + g_off_ds of -0.5 uS at 2 fingers and 1g5 is negative}

test device-fit-negative-on {a negative on conductance fails} -body {
    input_fault { gomatt::device::fit [three_counts "3 g_on_2g5" -1.0] $three_setup }
} -result {device: g_on of -1.0 uS at 3 fingers and 2g5 is negative}

test device-sweep-counts {the sweep covers every count from 1 to max_fingers} -body {
    set counts [dict get $setup fingers]
    list [lindex $counts 0] [lindex $counts end] [llength $counts] [llength [lsort -unique $counts]]
} -result {1 64 64 64}

test device-candidates-in-sweep {every series count of the candidate grid lies in the sweep} -body {
    set design [gomatt::design::read [file normalize [file dirname [info script]]/../../design/step_attenuator.tcl]]
    lmap count [dict get $design series_fingers_grid] {expr {$count in [dict get $setup fingers] ? [continue] : $count}}
} -result {}

# the three sign-off corners as the locked limits give them, and the crossings
proc limits_corners {} {
    set path [file normalize [file dirname [info script]]/../../signoff/step_attenuator.limits.toml]
    set file [open $path]
    set corners {}
    set name ""
    foreach line [split [read $file] \n] {
        if {[string trim $line] eq {[[corner]]}} { set name "" ; continue }
        if {[regexp {^(name|process|res|vdd|temp) = "?([^"]*)"?$} [string trim $line] -> key value]} {
            if {$key eq "name"} { set name $value ; continue }
            if {$name ne ""} { dict set corners $name $key $value }
        }
    }
    close $file
    return $corners
}

test device-corners-locked {typical, slow_hot and fast_cold as the specification gives them} -body {
    set misses {}
    dict for {name locked} [limits_corners] {
        set ours [gomatt::device::corner $name]
        if {![dict exists $locked res]} { dict set locked res typ }
        foreach key {process res temp vdd} {
            if {[dict get $ours $key] != [dict get $locked $key] && [dict get $ours $key] ne [dict get $locked $key]} {
                lappend misses "$name $key [dict get $ours $key] against [dict get $locked $key]"
            }
        }
    }
    list [dict size [limits_corners]] $misses
} -result {3 {}}

test device-corners-crossings {the crossings: 1.2 V but the low ones at 90% of it and typical_high at 110%} -body {
    lmap name {slow_cold fast_hot_low slow_hot_low slow_fet_bcs fast_fet_wcs slow_fet_bcs_hot fast_fet_wcs_cold typical_low typical_high} {
        set corner [gomatt::device::corner $name]
        format "%s %s %s %s" [dict get $corner process] [dict get $corner res] [dict get $corner temp] [dict get $corner vdd]
    }
} -result {{ss wcs -40 1.2} {ff bcs 125 1.08} {ss wcs 125 1.08} {ss bcs 27 1.2} {ff wcs 27 1.2} {ss bcs 125 1.2} {ff wcs -40 1.2} {tt typ 27 1.08} {tt typ 27 1.32}}

test device-corners-names {every corner once, the locked three first} -body {
    set names [gomatt::device::corner_names]
    list [lrange $names 0 2] [llength $names] [llength [lsort -unique $names]]
} -result {{typical slow_hot fast_cold} 12 12}

test device-deck-supply {the deck drives the gate from the corner's supply} -body {
    list [regexp {vgate=1\.08\M} [gomatt::device::deck fast_hot_low $setup]] \
         [regexp {vgate=1\.2\M} [gomatt::device::deck slow_cold $setup]]
} -result {1 1}

test device-sweep-no-kit {a sweep without PDK_ROOT fails} -body {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    try {
        input_fault { gomatt::device::sweep $setup [makeDirectory device_nokit] typical }
    } finally {
        set env(PDK_ROOT) $saved
    }
} -result {device: PDK_ROOT is not set}

# line fit
test device-line-hand {a line through three points, by hand} -body {
    lmap value [gomatt::device::line {1 2 3} {3 5 7.5}] {format %.6f $value}
} -result {0.666667 2.250000}

test device-line-close {points a part in 1e9 apart still give their line} -body {
    set base 1e9
    lmap value [gomatt::device::line [list $base [expr {$base + 1}] [expr {$base + 2}]] {5.0 7.0 9.0}] {format %.3f $value}
} -result {-1999999995.000 2.000}

test device-line-flat {points that do not differ fail} -body {
    input_fault { gomatt::device::line {2 2 2} {1 2 3} }
} -result {device: a line fit over points that do not differ}

test device-line-one {one point fails} -body {
    input_fault { gomatt::device::line {2} {1} }
} -result {device: a line fit needs two widths}

cleanupTests
