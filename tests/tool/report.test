source [file join [file dirname [info script]] helpers.tcl]

set root [file normalize [file dirname [info script]]/../..]

set search [dict replace [gomatt::design::read $cases/two_bit_search.tcl] capacitance_pf 0.1]

# lines of one section of a report, up to the next heading
proc section {text heading} {
    set lines [split $text \n]
    set start [lsearch -exact $lines "## $heading"]
    if {$start < 0} { error "report has no section '$heading'" }
    set end [lsearch -start [expr {$start + 1}] $lines "## *"]
    join [lrange $lines $start [expr {$end < 0 ? "end" : $end - 1}]] \n
}

# gate resistors
# Bias units of R = 20 kOhm with Cu = 10 fF of body at 0.5 GHz, gates of
# 100 fF a finger, one unit on every gate but two on a one-finger gate.
# With the far end grounded and half a unit's body at each of its ends:
#   one unit: |Z| = R / sqrt(1 + (w R Cu / 2)^2), tau = R (Cg + Cu / 2)
#   two units: Z = (R + R || 1/(j w Cu)) || 1/(j w Cu / 2), tau = 2 R (Cg + Cu)
# and the isolation is |Z| w Cg at w = 2 pi 0.5 GHz.
set fits [search_fits 5.0 rppd_bias_unit_ohm 20000.0 rppd_bias_unit_c_sub_ff {0g5 10.0 1g5 10.0 2g5 10.0}]
foreach corner {typical slow_hot} {
    for {set count 1} {$count <= 64} {incr count} {
        dict set fits $corner switch $count c_gate [expr {100.0 * $count}]
        dict set fits $corner switch $count gate_units [expr {$count == 1 ? 2 : 1}]
    }
}

proc hand_gate {fingers units} {
    set ohm 20e3
    set body 10e-15
    set gate [expr {100e-15 * $fingers}]
    set w [expr {2 * acos(-1) * 0.5e9}]
    switch -- $units {
        1 {
            set impedance [expr {$ohm / sqrt(1 + ($w * $ohm * $body / 2) ** 2)}]
        }
        2 {
            # the inner node's R || 1/(j w Cu) in series with R, then the gate end's j w Cu / 2
            set a [expr {$w * $ohm * $body}]
            set real [expr {$ohm + $ohm / (1 + $a * $a)}]
            set imag [expr {-$ohm * $a / (1 + $a * $a)}]
            set magnitude [expr {$real * $real + $imag * $imag}]
            set impedance [expr {1.0 / hypot($real / $magnitude, -$imag / $magnitude + $w * $body / 2)}]
        }
    }
    list [expr {$impedance * $w * $gate}] [expr {$units * $ohm * ($gate + $units * $body / 2) * 1e9}]
}

test report-gate-isolation-hand {isolation and time constant of every gate group against the hand figures at 0.5 GHz} -body {
    set text [gomatt::report::sizing [gomatt::choose::run $search $fits] $search test]
    set stages [section $text Stages]
    set gates [section $text "Gate resistors"]
    set groups {}
    set misses {}
    foreach bit {1 2} {
        if {![regexp -line "^\\| $bit \\| pi \\|.* (\\d+) x 5.0 um \\| (\\d+) x 5.0 um \\|" $stages -> series shunt]} {
            error "no stage row for bit $bit"
        }
        if {![regexp -line "^\\| $bit \\| (\\d+) units?, \[^|\]+ \\| (\\S+) \\| (\\S+) \\| (\\d+) units?, \[^|\]+ \\| (\\S+) \\| (\\S+) \\|" $gates \
                -> series_units series_isolation series_tau shunt_units shunt_isolation shunt_tau]} {
            error "no gate row for bit $bit"
        }
        foreach group {series shunt} {
            set fingers [set $group]
            set units [set ${group}_units]
            lappend groups [list $bit $group $fingers $units]
            lassign [hand_gate $fingers $units] isolation tau
            if {![near [set ${group}_isolation] $isolation 0.0501] || ![near [set ${group}_tau] $tau 0.00501]} {
                lappend misses [format "%s dB %s: isolation %s tau %s against %.3f and %.4f" $bit $group \
                    [set ${group}_isolation] [set ${group}_tau] $isolation $tau]
            }
        }
    }
    list $groups $misses
} -result {{{1 series 8 1} {1 shunt 1 2} {2 series 8 1} {2 shunt 1 2}} {}}

test report-vss-return {the report names a common vss return only where the design has one} -body {
    set plain [gomatt::report::sizing [gomatt::choose::run $search $fits] $search test]
    set shared [dict replace $search vss_return_ohm 1.5]
    set returned [gomatt::report::sizing [gomatt::choose::run $shared $fits] $shared test]
    list [regexp {returns to ground through} $plain] \
        [regexp {Every shunt arm of the line returns to ground through 1\.5 ohm of vss that all of them share} $returned]
} -result {0 1}

test report-devices-gate-hand {the switch report's chain isolation at 0.5 GHz against the hand figures, one and two units} -body {
    set design [gomatt::design::read $root/design/step_attenuator.tcl]
    set summary {ron_ohm_um 600.0 ron_ac_ohm_um {0g5 600.0 1g5 600.0 2g5 600.0} c_on_ff_um {0g5 0.5 1g5 0.5 2g5 0.5}
                 c_off_dg_ff_um {0g5 0.4 1g5 0.4 2g5 0.4} c_off_ds_ff_um {0g5 0.2 1g5 0.2 2g5 0.2}}
    set report_fits [dict map {corner fit} $fits {dict merge $fit $summary}]
    set text [gomatt::report::devices $report_fits $design test]
    set misses {}
    foreach {fingers units} {1 2 2 1 64 1} {
        if {![regexp -line "^\\| $fingers \\| (\\S+) \\| $units \\| (\\S+) \\| (\\S+) \\|$" $text -> gate ohm isolation]} {
            error "no gate row for $fingers fingers"
        }
        set hand [lindex [hand_gate $fingers $units] 0]
        if {![near $isolation $hand 0.0501] || $ohm != 20000 * $units || ![near $gate [expr {100.0 * $fingers}] 0.05]} {
            lappend misses [format "%d fingers: %s %s %s against %.3f" $fingers $gate $ohm $isolation $hand]
        }
    }
    list [regexp {\| Chain impedance over gate reactance at 0\.5 GHz \|} $text] $misses
} -result {1 {}}

cleanupTests
