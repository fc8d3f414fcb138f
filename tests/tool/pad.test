source [file join [file dirname [info script]] helpers.tcl]

proc published_table {} {
    set rows {}
    set file [open $::fixtures/bridged_t_table_4_1.txt]
    foreach line [split [read $file] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        if {[llength $line] != 3} { error "table line '$line' has not three fields" }
        lappend rows $line
    }
    close $file
    if {[llength $rows] != 5} { error "table has [llength $rows] rows, not 5" }
    return $rows
}

test pad-bridged_t-table {bridged-T set recomputed within 0.01 ohm of Table 4.1} -body {
    set misses {}
    foreach row [published_table] {
        lassign $row bridge shunt loss
        set values [gomatt::pad::values bridged_t $loss 50]
        if {![near [dict get $values r_bridge] $bridge 0.01]
            || ![near [dict get $values r_shunt] $shunt 0.01]} {
            lappend misses "$loss dB: $values"
        }
    }
    set misses
} -result {}

test pad-bridged_t-16db {the 16 dB values to four places} -body {
    set values [gomatt::pad::values bridged_t 16 50]
    format "%.4f %.4f" [dict get $values r_bridge] [dict get $values r_shunt]
} -result {265.4787 9.4170}

# closed forms at 6 dB, where K is close to 2
test pad-pi-6db {pi values} -body {
    set k [expr {pow(10, 6/20.0)}]
    set values [gomatt::pad::values pi 6 50]
    list [near [dict get $values r_shunt] [expr {50*($k+1)/($k-1)}] 1e-9] \
         [format %.3f [dict get $values r_series]]
} -result {1 37.352}

test pad-tee-6db {tee values} -body {
    set values [gomatt::pad::values tee 6 50]
    format "%.3f %.3f" [dict get $values r_series] [dict get $values r_shunt]
} -result {16.614 66.931}

# a matched pad of any type has its shunt and series values tied by Z0^2
test pad-pi-tee-dual {pi and tee are duals} -body {
    set pi [gomatt::pad::values pi 10 50]
    set tee [gomatt::pad::values tee 10 50]
    format %.6f [expr {[dict get $pi r_shunt] * [dict get $tee r_series] / 2500.0}]
} -result {1.000000}

foreach bad {0 -1 abc Inf NaN {}} {
    test pad-loss-[string map {{} empty} $bad] "loss '$bad' is refused" -body {
        input_fault { gomatt::pad::values bridged_t $bad 50 4 }
    } -match glob -result "bit 4: loss '$bad' is not a finite number*"
}

foreach bad {0 -50 x} {
    test pad-z0-$bad "impedance '$bad' is refused" -body {
        input_fault { gomatt::pad::values pi 6 $bad 2 }
    } -match glob -result "impedance '$bad' is not a positive*"
}

test pad-unknown-type {an unknown pad is refused} -body {
    input_fault { gomatt::pad::values lattice 6 50 1 }
} -match glob -result "bit 1: pad 'lattice' is not one of*"

test pad-kit {a kit not on this machine is refused} -body {
    input_fault { gomatt::check_kit nokit }
} -match glob -result "kit 'nokit' is not known*"

# 290 ohm units, at most 64 per group: 4.53 to 18560 ohm.
# The bridged-T shunt reaches 4.53 ohm near 21.61 dB.
test pad-buildable-edge {last buildable loss passes, one 0.01 dB step on fails} -body {
    set inside [catch { gomatt::pad::check_pad 5 bridged_t 21.60 50 290 64 }]
    set outside [input_fault { gomatt::pad::check_pad 5 bridged_t 21.61 50 290 64 }]
    list $inside $outside
} -match glob -result {0 {bit 5: r_shunt of 4.5* ohm is outside what 64 rppd units*}}

test pad-buildable-small {a loss too small for the bridge resistor fails} -body {
    input_fault { gomatt::pad::check_pad 0 bridged_t 0.7 50 290 64 }
} -match glob -result {bit 0: r_bridge of * ohm is outside*}

cleanupTests
