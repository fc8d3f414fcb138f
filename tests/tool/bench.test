source [file join [file dirname [info script]] helpers.tcl]

set root [file normalize [file dirname [info script]]/../..]
set names [gomatt::bench::stage_log_names {0.5e9 1.5e9 2.5e9}]

proc fixture_text {} {
    set file [open $::fixtures/stage_16db_bypass.log]
    set text [read $file]
    close $file
    return $text
}

# writes a changed copy of the fixture log and returns its path
proc log_case {name text} {
    set folder [makeDirectory bench_cases]
    set path [file join $folder $name.log]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# log reader

test bench-log-fixture {the fixture log of the 16 dB stage in bypass parses whole} -body {
    set figures [gomatt::bench::read_log $fixtures/stage_16db_bypass.log $names]
    list [dict size $figures] [dict get $figures loss_1g5] [dict get $figures frequency_2g5]
} -result [list 15 0.419139 2.5E+09]

test bench-log-missing-file {a log that is not there fails} -body {
    input_fault { gomatt::bench::read_log /nonexistent/deck.log $names }
} -result {bench: ngspice log /nonexistent/deck.log cannot be read}

test bench-log-missing-name {a figure line taken out fails and is named} -body {
    set text [regsub -line {^return_out_1g5 = .*$} [fixture_text] {}]
    input_fault { gomatt::bench::read_log [log_case missing $text] $names }
} -match glob -result {bench: * lacks figure 'return_out_1g5'}

test bench-log-twice {a figure printed twice fails} -body {
    set text [regsub -line {^(loss_0g5 = \S+)$} [fixture_text] "\\1\n\\1"]
    input_fault { gomatt::bench::read_log [log_case twice $text] $names }
} -match glob -result {bench: loss_0g5 printed twice in * (line *)}

test bench-log-garbled {a value that is not a number fails with its line} -body {
    set text [regsub -line {^(phase_1g5 =) \S+$} [fixture_text] {\1 -2.42114x}]
    input_fault { gomatt::bench::read_log [log_case garbled $text] $names }
} -match glob -result {bench: garbled line * phase_1g5 = -2.42114x}

test bench-log-no-spaces {a figure line without its spaces fails} -body {
    set text [regsub -line {^loss_2g5 = (\S+)$} [fixture_text] {loss_2g5=\1}]
    input_fault { gomatt::bench::read_log [log_case spaces $text] $names }
} -match glob -result {bench: garbled line * loss_2g5=0.439446}

foreach value {nan -nan inf -inf 1e999 0x1A {}} {
    test bench-log-value-[string map {- minus} $value] "a value of '$value' fails" -body {
        set text [regsub -line {^(return_in_2g5 =) \S+$} [fixture_text] "\\1 $value"]
        input_fault { gomatt::bench::read_log [log_case value $text] $names }
    } -match glob -result "bench: garbled line * return_in_2g5 =*"
}

test bench-log-error {an ngspice error line fails even with every figure present} -body {
    set text [string map {gomatt_done "Error: unknown subckt: stage_16db\ngomatt_done"} [fixture_text]]
    input_fault { gomatt::bench::read_log [log_case error $text] $names }
} -match glob -result {bench: ngspice error in * Error: unknown subckt: stage_16db}

test bench-log-model-missing {a model ngspice could not find fails} -body {
    set text "Could not find a valid modelname\n[fixture_text]"
    input_fault { gomatt::bench::read_log [log_case model $text] $names }
} -match glob -result {bench: ngspice error in * line 1: Could not find a valid modelname}

test bench-log-no-end {a log that lost its end marker fails} -body {
    set text [regsub -line {^gomatt_done$} [fixture_text] {}]
    input_fault { gomatt::bench::read_log [log_case end $text] $names }
} -match glob -result {bench: * ends before gomatt_done}

test bench-log-truncated {a log cut short fails} -body {
    set text [fixture_text]
    set text [string range $text 0 [string first "loss_1g5 = " $text]+5]
    input_fault { gomatt::bench::read_log [log_case truncated $text] $names }
} -match glob -result {bench: * lacks figure 'loss_1g5'}

test bench-log-cut-value {a log cut inside the last value fails} -body {
    set text [fixture_text]
    set text [string range $text 0 [string first "return_out_2g5 = " $text]+20]
    input_fault { gomatt::bench::read_log [log_case cut $text] $names }
} -match glob -result {bench: * ends before gomatt_done}

test bench-log-stranger {a figure the deck does not ask for fails} -body {
    set text [string map {gomatt_done "gain_1g5 = 3.1\ngomatt_done"} [fixture_text]]
    input_fault { gomatt::bench::read_log [log_case stranger $text] $names }
} -match glob -result {bench: * prints 'gain_1g5', which is not asked for}

test bench-log-after-end {a figure after the end marker fails} -body {
    set text [regsub -line {^(loss_2g5 = \S+)\n} [fixture_text] {}]
    append text "loss_2g5 = 0.439446\n"
    input_fault { gomatt::bench::read_log [log_case after $text] $names }
} -match glob -result {bench: loss_2g5 printed after gomatt_done in *}

# deck runs on a fake ngspice

# A fake ngspice put first on PATH, and a folder to run it in. It prints the
# fixture log with each tag's frequency moved by its offset in Hz, and writes
# warning on standard error.
proc fake_ngspice {name offsets {warning {}}} {
    set text [fixture_text]
    foreach {tag offset} $offsets {
        set hz [expr {[string map {g .} $tag] * 1e9 + $offset}]
        set text [regsub -line "^frequency_$tag = \\S+$" $text "frequency_$tag = $hz"]
    }
    set folder [makeDirectory fake_$name]
    set out [open [file join $folder stage.log] w]
    puts -nonewline $out $text
    close $out
    set script [file join $folder ngspice]
    set out [open $script w]
    puts $out "#!/bin/sh"
    if {$warning ne ""} { puts $out "echo '$warning' >&2" }
    puts $out "cat '[file join $folder stage.log]'"
    close $out
    file attributes $script -permissions 0755
    set ::env(PATH) "$folder:$::env(PATH)"
    makeDirectory run_$name
}

test bench-run-frequency-inside {frequencies 0.5 and 1 Hz off what was asked for are taken} -setup {
    set path $::env(PATH)
} -body {
    set folder [fake_ngspice inside {0g5 0.5 2g5 -1.0}]
    set result [gomatt::bench::run_stage_deck $folder "* deck\n" {0.5e9 1.5e9 2.5e9}]
    lmap tag {0g5 1g5 2g5} {dict get $result $tag loss}
} -cleanup {
    set ::env(PATH) $path
} -result {0.406301 0.419139 0.439446}

foreach {tag offset} {1g5 1.5 2g5 -1.5} {
    test bench-run-frequency-past-$tag "a frequency $offset Hz off at $tag fails" -setup {
        set path $::env(PATH)
    } -body {
        set folder [fake_ngspice past_$tag [list $tag $offset]]
        input_fault { gomatt::bench::run_stage_deck $folder "* deck\n" {0.5e9 1.5e9 2.5e9} }
    } -cleanup {
        set ::env(PATH) $path
    } -match glob -result "bench: */deck.log ran at * Hz where * Hz was asked for"
}

test bench-run-standard-error {an error that ngspice writes only on standard error reaches the log and fails} -setup {
    set path $::env(PATH)
} -body {
    set folder [fake_ngspice error {} "Error: no such vector S_2_1"]
    list [input_fault { gomatt::bench::run_stage_deck $folder "* deck\n" {0.5e9 1.5e9 2.5e9} }] \
        [string first "Error: no such vector S_2_1" [gomatt::read_text $folder/deck.log log]]
} -cleanup {
    set ::env(PATH) $path
} -match glob -result {{bench: ngspice error in */deck.log line 1: Error: no such vector S_2_1} 0}

test bench-run-standard-warning {a warning on standard error alone leaves the run whole} -setup {
    set path $::env(PATH)
} -body {
    set folder [fake_ngspice warning {} "Warning: vsrc has no dc value"]
    dict get [gomatt::bench::run_stage_deck $folder "* deck\n" {0.5e9 1.5e9 2.5e9}] 1g5 return_in
} -cleanup {
    set ::env(PATH) $path
} -result 25.4384

# agreement

proc stage_sample {} {
    dict create bypass_loss 0.42 step 16.47 phase_bypass -2.42 phase_attenuate 0.58 \
        return_in_bypass 24.9 return_in_attenuate 35.4 return_out_bypass 24.9 return_out_attenuate 35.4
}

test bench-held-tolerances {the held tolerances of the stage comparison} -body {
    lmap {kind rule} $gomatt::bench::stage_kinds {list $kind [dict get $rule tolerance]}
} -result {{bypass_loss 0.05} {step 0.05} {return_loss 0.5} {phase 1.0}}

test bench-held-figures {every figure of both states is held} -body {
    lsort [concat {*}[lmap {kind rule} $gomatt::bench::stage_kinds {dict get $rule figures}]]
} -result [lsort [dict keys [stage_sample]]]

dict for {kind rule} $gomatt::bench::stage_kinds {
    foreach figure [dict get $rule figures] {
        foreach sign {1 -1} {
            test bench-agreement-$figure-$sign "$figure moved by $sign times just past and just inside [dict get $rule tolerance]" -body {
                set tool [dict create 16 [stage_sample]]
                set tolerance [dict get $rule tolerance]
                set past [dict create 16 [dict replace [stage_sample] $figure \
                    [expr {[dict get [stage_sample] $figure] + $sign * $tolerance * 1.01}]]]
                set inside [dict create 16 [dict replace [stage_sample] $figure \
                    [expr {[dict get [stage_sample] $figure] + $sign * $tolerance * 0.99}]]]
                set missed [dict get [gomatt::bench::agreement $tool $past $gomatt::bench::stage_kinds] misses]
                set held [dict get [gomatt::bench::agreement $tool $inside $gomatt::bench::stage_kinds] misses]
                list [llength $missed] [lrange [lindex $missed 0] 0 1] \
                    [near [lindex $missed 0 4] [expr {$sign * $tolerance * 1.01}] 1e-9] $held
            } -result [list 1 [list 16 $figure] 1 {}]
        }
    }
}

test bench-agreement-phase-wrap {phases either side of 180 degrees are 0.3 degrees apart} -body {
    set tool [dict create 1 [dict replace [stage_sample] phase_attenuate 179.8]]
    set simulated [dict create 1 [dict replace [stage_sample] phase_attenuate -179.9]]
    set result [gomatt::bench::agreement $tool $simulated $gomatt::bench::stage_kinds]
    list [dict get $result misses] [near [dict get $result worst phase difference] 0.3 1e-9]
} -result {{} 1}

test bench-agreement-worst-both-orders {the worst difference of a kind, unequal values in both orders} -body {
    set tool [dict create 1 [stage_sample] 16 [stage_sample]]
    set result {}
    foreach {first second} {0.01 -0.03 -0.03 0.01} {
        set simulated [dict create \
            1 [dict replace [stage_sample] step [expr {16.47 + $first}]] \
            16 [dict replace [stage_sample] step [expr {16.47 + $second}]]]
        set worst [dict get [gomatt::bench::agreement $tool $simulated $gomatt::bench::stage_kinds] worst step]
        lappend result [dict get $worst label] [format %.3f [dict get $worst difference]]
    }
    return $result
} -result {16 -0.030 1 -0.030}

test bench-agreement-worst-figure {the worst of a kind names its figure, in both orders} -body {
    set tool [dict create 4 [stage_sample]]
    set result {}
    foreach {in out} {0.1 0.3 0.3 0.1} {
        set simulated [dict create 4 [dict replace [stage_sample] \
            return_in_bypass [expr {24.9 + $in}] return_out_attenuate [expr {35.4 + $out}]]]
        lappend result [dict get [gomatt::bench::agreement $tool $simulated $gomatt::bench::stage_kinds] worst return_loss figure]
    }
    return $result
} -result {return_out_attenuate return_in_bypass}

test bench-agreement-missing-figure {a simulated stage without a held figure fails} -body {
    set tool [dict create 2 [stage_sample]]
    set simulated [dict create 2 [dict remove [stage_sample] return_out_bypass]]
    input_fault { gomatt::bench::agreement $tool $simulated $gomatt::bench::stage_kinds }
} -result {bench: simulated figures of 2 lack 'return_out_bypass'}

test bench-agreement-missing-stage {a stage ngspice did not run fails} -body {
    set tool [dict create 2 [stage_sample] 8 [stage_sample]]
    set simulated [dict create 2 [stage_sample]]
    input_fault { gomatt::bench::agreement $tool $simulated $gomatt::bench::stage_kinds }
} -result {bench: 8 has no simulated figures}

test bench-agreement-extra-stage {a simulated stage the tool has not fails} -body {
    set tool [dict create 2 [stage_sample]]
    set simulated [dict create 2 [stage_sample] 8 [stage_sample]]
    input_fault { gomatt::bench::agreement $tool $simulated $gomatt::bench::stage_kinds }
} -result {bench: simulated 8 has no tool figures}

test bench-agreement-nan {a value that is not a number fails} -body {
    set tool [dict create 2 [stage_sample]]
    set simulated [dict create 2 [dict replace [stage_sample] step NaN]]
    input_fault { gomatt::bench::agreement $tool $simulated $gomatt::bench::stage_kinds }
} -result {bench: simulated step of 2 is 'NaN'}

# The stage comparison of make stage-compare: every stage of the sizing, held at
# 1.5 GHz with the tolerances written here rather than read from the run
test bench-stage-compare {every held figure of every stage within tolerance} -body {
    set path $root/build/stage_compare/stage_compare.figures.tcl
    set params_path $root/build/sizing/step_attenuator.params.tcl
    foreach file [list $path $params_path] {
        if {![file readable $file]} { error "no $file: run make stage-compare" }
    }
    set file [open $path]
    set run [read $file]
    close $file
    set params [gomatt::bench::read_params $params_path]
    set bits [lsort -real [lmap stage [dict get $params stages] {dict get $stage bit}]]
    foreach bit {1 16} {
        if {$bit ni $bits} { error "the sizing has no $bit dB stage" }
    }
    if {[lsort -real [dict keys [dict get $run tool 1g5]]] ne $bits} {
        error "the run compares bits [dict keys [dict get $run tool 1g5]], the sizing has $bits"
    }
    if {[dict get $run corner] ne "typical"} { error "the run is at [dict get $run corner], not typical" }
    set kinds {
        bypass_loss {tolerance 0.05 figures {bypass_loss}}
        step        {tolerance 0.05 figures {step}}
        return_loss {tolerance 0.5 figures {return_in_bypass return_in_attenuate return_out_bypass return_out_attenuate}}
        phase       {tolerance 1.0 angle 1 figures {phase_bypass phase_attenuate}}
    }
    set result [gomatt::bench::agreement [dict get $run tool 1g5] [dict get $run simulated 1g5] $kinds]
    lmap miss [dict get $result misses] {
        lassign $miss bit figure model value difference tolerance
        format "%s dB %s: tool %.3f, ngspice %.3f, off by %+.3f against %s" $bit $figure $model $value $difference $tolerance
    }
} -result {}

# extracted stages

# one 4 dB stage at three tags, the differences at 1g5 only, and at 0g5 the
# listed tag, a difference of 2 dB in every figure
proc extracted_result {bypass_difference return_difference} {
    set figures {bypass_loss 0.5 step 4.0 return_in_bypass 25.0 return_in_attenuate 35.0 return_out_bypass 25.0 return_out_attenuate 35.0
                 phase_bypass -2.0 phase_attenuate 1.0}
    set shifted [dict map {key value} $figures {expr {$value + 2.0}}]
    set simulated [dict replace $figures bypass_loss [expr {0.5 + $bypass_difference}] return_out_attenuate [expr {35.0 + $return_difference}]]
    dict create corner typical tags {0g5 1g5 2g5} stages {} decks {} seconds 0 \
        tool [dict create 0g5 [dict create 4 $figures] 1g5 [dict create 4 $figures] 2g5 [dict create 4 $figures]] \
        simulated [dict create 0g5 [dict create 4 $shifted] 1g5 [dict create 4 $simulated] 2g5 [dict create 4 $figures]]
}

test bench-extracted-marks {at the held tags a difference just past its limit is marked and one just inside is not, and the lowest tag is not held} -body {
    set design [gomatt::design::read $root/design/step_attenuator.tcl]
    set sources {netlists build/extracted/stage_*db.spice devices fits.tcl}
    set inside [gomatt::bench::extracted_report [extracted_result 0.099 -0.99] $design $sources test]
    set past [gomatt::bench::extracted_report [extracted_result 0.101 -1.01] $design $sources test]
    list [regexp {Every held difference is within its limit} $inside] [regexp {2 held differences are past their limit} $past] \
         [regexp {\| 4 \| bypass loss \(dB\) \| 0.500 \| 0.601 \| \+0.101 past 0.1 \|} $past] \
         [regexp {\| 4 \| output return loss, attenuate \(dB\) \| 35.000 \| 33.990 \| -1.010 past 1.0 \|} $past] \
         [regexp {\| 4 \| step \(dB\) \| 4.000 \| 6.000 \| \+2.000 \|} $past]
} -result {1 1 1 1 1}

test bench-extracted-missing-netlist {a stage without its extracted netlist fails} -body {
    set design [gomatt::design::read $root/design/step_attenuator.tcl]
    set stage [dict create type pi bit 4 series_fingers 8 shunt_fingers 2 series_gate_units 1 shunt_gate_units 1 \
        resistors {r_series {{1 10}} r_shunt {{1 1}}}]
    input_fault { gomatt::bench::compare_stages $design {typical {}} [list $stage] [makeDirectory extracted_missing] typical {16 /nowhere.spice} }
} -result {bench: no extracted netlist for the 4 dB stage}

test bench-extracted-unreadable {an extracted netlist that cannot be read fails} -body {
    set design [gomatt::design::read $root/design/step_attenuator.tcl]
    set stage [dict create type pi bit 4 series_fingers 8 shunt_fingers 2 series_gate_units 1 shunt_gate_units 1 \
        resistors {r_series {{1 10}} r_shunt {{1 1}}}]
    input_fault { gomatt::bench::stage_deck $stage bypass $design {} typical /nowhere/stage_4db.spice }
} -result {bench: extracted netlist /nowhere/stage_4db.spice cannot be read}

cleanupTests
