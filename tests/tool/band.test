source [file join [file dirname [info script]] helpers.tcl]

set root [file normalize [file dirname [info script]]/../..]
set default_design $root/design/step_attenuator.tcl
set devices $root/build/sizing/step_attenuator.devices.tcl
set band_case $root/build/band_case/band_1_to_3_ghz.tcl

proc gomatt_cli {args} {
    set status [catch {exec tclsh $::root/tool/gomatt {*}$args 2>@1} output]
    list $status [string trimright [string map {"child process exited abnormally" ""} $output]]
}

# the default design with another band_hz line
proc band_design {name band} {
    set file [open $::default_design]
    set text [read $file]
    close $file
    set changed [regsub -line {^set band_hz .*$} $text "set band_hz $band" text]
    if {$changed != 1} { error "the default design has no band_hz line" }
    makeFile $text $name.tcl
}

proc report_text {path} {
    if {![file readable $path]} { error "no $path: run make sizing band-case" }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# lines of one section of a report, from its heading to the next
proc section {text heading} {
    set lines [split $text \n]
    set first [lsearch -exact $lines "## $heading"]
    if {$first < 0} { error "no section '$heading'" }
    set rest [lrange $lines [expr {$first + 1}] end]
    set last [lsearch -glob $rest "## *"]
    if {$last >= 0} { set rest [lrange $rest 0 [expr {$last - 1}]] }
    join $rest \n
}

set bad_bands {
    one       {{2.5e9}}
    three     {{0.5e9 1.5e9 2.5e9}}
    reversed  {{2.5e9 0.5e9}}
    equal     {{1e9 1e9}}
    zero      {{0 2.5e9}}
    negative  {{-0.5e9 2.5e9}}
    text      {{low high}}
    infinite  {{0.5e9 Inf}}
}

# design file

test band-frequencies-default {the default band gives its edges and centre} -body {
    set design [gomatt::design::read $default_design]
    list [gomatt::design::frequencies $design] [gomatt::design::tags $design] [gomatt::design::band_words $design]
} -result {{500000000.0 1500000000.0 2500000000.0} {0g5 1g5 2g5} {0.5, 1.5 and 2.5 GHz}}

test band-frequencies-case {the 1 to 3 GHz case gives 1, 2 and 3 GHz} -body {
    set design [gomatt::design::read [band_design case_read {{1.0e9 3.0e9}}]]
    list [gomatt::design::tags $design] [gomatt::design::band_words $design] \
        [gomatt::design::lower_tag $design] [gomatt::design::centre_tag $design] [gomatt::design::upper_tag $design]
} -result {{1g0 2g0 3g0} {1, 2 and 3 GHz} 1g0 2g0 3g0}

test band-narrow {a band whose start is just below its stop is taken} -body {
    set design [gomatt::design::read [band_design narrow {{1.0e9 1.000001e9}}]]
    llength [gomatt::design::tags $design]
} -result 3

foreach {name band} $bad_bands {
    test band-bad-$name "a band_hz of $band fails naming band_hz" -body {
        input_fault { gomatt::design::read [band_design bad_$name $band] }
    } -match glob -result {design file *: band_hz '*' *}
}

test band-bad-messages {each fault says what is wrong} -body {
    lmap {name band} {one {{2.5e9}} reversed {{2.5e9 0.5e9}} equal {{1e9 1e9}} zero {{0 2.5e9}} text {{low high}}} {
        regsub {^design file \S+: } [input_fault { gomatt::design::read [band_design message_$name $band] }] {}
    }
} -result {{band_hz '2.5e9' is not two frequencies} {band_hz '2.5e9 0.5e9' does not start below its stop} {band_hz '1e9 1e9' does not start below its stop} {band_hz '0 2.5e9' has '0', which is not a positive frequency} {band_hz 'low high' has 'low', which is not a positive frequency}}

# command line: nothing written on a bad band

foreach {name band} $bad_bands {
    test band-cli-$name "characterise and size on a band_hz of $band fail and write nothing" -body {
        set design [band_design cli_$name $band]
        set folder [makeDirectory band_cli_$name]
        lassign [gomatt_cli characterise $design $folder/sweep 1] sweep_status sweep_output
        lassign [gomatt_cli size $design $::devices $folder/size] size_status size_output
        list $sweep_status [string match "*band_hz*" $sweep_output] $size_status [string match "*band_hz*" $size_output] \
            [glob -nocomplain -directory $folder *]
    } -result {1 1 1 1 {}}
}

test band-cli-fits-elsewhere {fits swept at the default band fail on a 1 to 3 GHz design and nothing is written} -body {
    if {![file readable $devices]} { error "no $devices: run make sizing" }
    set folder [makeDirectory band_cli_elsewhere]
    lassign [gomatt_cli size [band_design case_cli {{1.0e9 3.0e9}}] $devices $folder] status output
    list $status $output [glob -nocomplain -directory $folder *]
} -match glob -result {1 {gomatt: device fits at * were not swept at the design's band_hz frequencies (1, 2 and 3 GHz); run gomatt characterise on this design} {}}

# frequency names

test band-tag-names {tags name GHz with g for the point} -body {
    lmap hz {0.5e9 1e9 1.5e9 2e9 0.75e9 3e9} {gomatt::device::tag $hz}
} -result {0g5 1g0 1g5 2g0 0g75 3g0}

test band-tag-omega {a tag's angular frequency is the frequency it names} -body {
    lmap hz {0.5e9 1e9 0.75e9 2.4e9} {expr {[gomatt::stage::omega [gomatt::device::tag $hz]] == 2 * acos(-1) * $hz}}
} -result {1 1 1 1}

test band-sweep-deck {the sweep deck runs over the design's band and reads the gate at its lower edge} -body {
    set setup [gomatt::design::sweep_setup [gomatt::design::read [band_design case_read {{1.0e9 3.0e9}}]]]
    set text [gomatt::device::deck typical [dict replace $setup fingers {2} gate_units 1 unit_ohm 7000 unit_farad 1e-15]]
    list [regexp -all {\nac lin 3 1000000000.0 3000000000.0\n} $text] [regexp {c_gate_1g0 } $text] [regexp {_0g5 } $text] \
        [llength [gomatt::device::expected {2} [dict get $setup frequencies]]] [lindex [gomatt::device::expected {2} [dict get $setup frequencies]] 1]
} -result {2 1 0 37 {2 c_gate_1g0}}

test band-sweep-uneven {sweep frequencies that are not evenly spaced fail} -body {
    input_fault { gomatt::device::setup_frequencies {frequencies {0.5e9 1.0e9 2.5e9}} }
} -result {device: sweep frequencies '0.5e9 1.0e9 2.5e9' are not positive, rising and evenly spaced}

test band-gate-units-frequency {the gate chain is sized at the frequency given: twice the frequency, half the units} -body {
    # 100 fF gate and 1000 ohm units with no body: ten reactances are 31.8 units at 0.5 GHz, 15.9 at 1 GHz
    set figures {"1 c_gate_0g5" 100.0 "1 c_gate_1g0" 100.0 "rppd_bias_unit r_ohm" 1000.0 "rppd_bias_unit c_sub_0g5" 0.0 "rppd_bias_unit c_sub_1g0" 0.0}
    list [gomatt::device::gate_units [dict create a $figures] 1 10 1.0 0.5e9] [gomatt::device::gate_units [dict create a $figures] 1 10 1.0 1e9]
} -result {{1 32} {1 16}}

test band-gate-units-missing {figures without the gate at the band's lower edge fail} -body {
    input_fault { gomatt::device::gate_units [dict create a {"1 c_gate_0g5" 100.0 "rppd_bias_unit r_ohm" 1000.0 "rppd_bias_unit c_sub_0g5" 0.0}] 1 10 1.0 1e9 }
} -result {device: figures at a lack '1 c_gate_1g0'}

# the sizing of the 1 to 3 GHz case beside the default's

test band-case-design {the sized case is the default design with only its band moved} -body {
    set case [report_text $band_case]
    set default [report_text $default_design]
    set changed [lmap old [split $default \n] new [split $case \n] {expr {$old eq $new ? [continue] : [list $old $new]}}]
    list [llength [split $case \n]] [llength [split $default \n]] $changed
} -result [list [llength [split [report_text $default_design] \n]] [llength [split [report_text $default_design] \n]] {{{set band_hz {0.5e9 2.5e9}} {set band_hz {1.0e9 3.0e9}}}}]

test band-case-report-names {the 1 to 3 GHz sizing report names its own frequencies} -body {
    set text [report_text $root/build/band_case/choice.md]
    list [regexp {Figures are taken at 1, 2 and 3 GHz, the band's edges and centre} $text] \
        [regexp {bypass loss at the typical corner and 2 GHz, the centre of the band} $text] \
        [regexp {the fewest whose impedance at 1 GHz, body capacitance included} $text] \
        [regexp {## Capacitance to ground at slow_hot, code 0, 3 GHz} $text] \
        [regexp {0\.5 GHz|1\.5 GHz|2\.5 GHz} $text]
} -result {1 1 1 1 0}

test band-default-report-names {the default sizing report names 0.5, 1.5 and 2.5 GHz} -body {
    set text [report_text $root/build/sizing/choice.md]
    list [regexp {Figures are taken at 0\.5, 1\.5 and 2\.5 GHz} $text] [regexp {impedance at 0\.5 GHz, body} $text]
} -result {1 1}

test band-case-figures-differ {the 1 to 3 GHz case's predicted figures and candidates are not the default's} -body {
    set case [report_text $root/build/band_case/choice.md]
    set default [report_text $root/build/sizing/choice.md]
    list [expr {[section $case "Predicted figures"] ne [section $default "Predicted figures"]}] \
        [expr {[section $case "Gate resistors"] ne [section $default "Gate resistors"]}] \
        [expr {[section $case "Candidates"] ne [section $default "Candidates"]}]
} -result {1 1 1}

test band-case-fits {the 1 to 3 GHz case's fits were swept at 1, 2 and 3 GHz} -body {
    set fits [report_text $root/build/band_case/band_1_to_3_ghz.devices.tcl]
    list [dict get $fits typical frequencies] [dict keys [dict get $fits typical rppd_unit_c_sub_ff]]
} -result {{1000000000.0 2000000000.0 3000000000.0} {1g0 2g0 3g0}}

cleanupTests
