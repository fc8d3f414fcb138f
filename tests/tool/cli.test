source [file join [file dirname [info script]] helpers.tcl]

set root [file normalize [file dirname [info script]]/../..]
set devices $root/build/sizing/step_attenuator.devices.tcl

proc gomatt_cli {args} {
    set status [catch {exec tclsh $::root/tool/gomatt {*}$args 2>@1} output]
    list $status [string trimright [string map {"child process exited abnormally" ""} $output]]
}

test cli-override-honoured {an override that breaks a budget still writes every output and prints it} -body {
    if {![file readable $devices]} { error "no $devices: run make sizing" }
    set folder [makeDirectory cli_override]
    lassign [gomatt_cli size $cases/two_bit_override.tcl $devices $folder] status output
    set file [open $folder/two_bit_override.params.tcl]
    set params [read $file]
    close $file
    set stage [lindex [dict get $params stages] [lsearch -exact [dict get $params order] 2]]
    list $status [file exists $folder/choice.md] [dict get $stage series_fingers] \
        [regexp {gomatt: budget broken: } $output]
} -result {0 1 64 1}

test cli-phase-log {size prints each phase with its time and cascade evaluations, then the whole time} -body {
    if {![file readable $devices]} { error "no $devices: run make sizing" }
    set folder [makeDirectory cli_phases]
    set status [catch {exec tclsh $root/tool/gomatt size $cases/two_bit_override.tcl $devices $folder 2>/dev/null} output]
    set lines [split [string trim $output] \n]
    list $status [llength $lines] [lmap line [lrange $lines 0 3] {
        regexp -inline {^gomatt: \S+ } $line
    }] [regexp {^gomatt: size [0-9]+\.[0-9]{2} s in all$} [lindex $lines 4]] \
        [llength [lsearch -all -regexp $lines {^gomatt: \S+ [0-9]+\.[0-9]{2} s, [0-9]+ cascade evaluations$}]]
} -result {0 5 {{{gomatt: candidates }} {{gomatt: search }} {{gomatt: order }} {{gomatt: trim }}} 1 4}

# The override case with its own override line, where bit 2 is a pi and bit 1
# a bridged-T. With sixteen, bits 1 and 16, both pi, and no budget broken
# without the override.
proc override_case {name override {sixteen 0}} {
    set file [open $::cases/two_bit_override.tcl]
    set text [read $file]
    close $file
    set lines [list "set override {1 {series_fingers 64 shunt_fingers 64} 2 {series_fingers 64 shunt_fingers 64}}" \
        "set override {$override}"]
    if {$sixteen} {
        lappend lines "set bits {1 2}" "set bits {1 16}" \
            "set stage_error_db {1 0.2 2 0.2}" "set stage_error_db {1 0.2 16 0.35}" \
            "set stage_capacitance_pf {1 0.1 2 0.1}" "set stage_capacitance_pf {1 0.1 16 0.22}"
    }
    foreach {old new} $lines {
        if {[string first $old $text] < 0} { error "override case has no line '$old'" }
    }
    makeFile [string map $lines $text] $name.tcl
}

proc read_all {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

test cli-open-arm-honoured {an open arm of the 16 dB pi breaks only its own side's return loss, and params and report carry it} -body {
    if {![file readable $devices]} { error "no $devices: run make sizing" }
    lmap {open side other} {a input output b output input} {
        set folder [makeDirectory cli_open_arm_$open]
        lassign [gomatt_cli size [override_case open_arm_$open [list 16 [list open_arm $open]] 1] $devices $folder] status output
        set params [read_all $folder/open_arm_$open.params.tcl]
        set arms [lmap stage [dict get $params stages] {
            expr {[dict exists $stage open_arms] ? [list [dict get $stage bit] [dict get $stage open_arms]] : [continue]}
        }]
        list $status $arms [regexp "gomatt: budget broken: ${side}_return_loss at " $output] \
            [regexp "gomatt: budget broken: ${other}_return_loss at " $output] \
            [regexp "\n\\| 16 \\| pi, arm $open left out \\|" [read_all $folder/choice.md]]
    }
} -result {{0 {{16 a}} 1 0 1} {0 {{16 b}} 1 0 1}}

test cli-open-arm-none {the same case without the override breaks no budget} -body {
    if {![file readable $devices]} { error "no $devices: run make sizing" }
    set folder [makeDirectory cli_open_arm_none]
    lassign [gomatt_cli size [override_case open_arm_none {} 1] $devices $folder] status output
    list $status [regexp {budget broken} $output]
} -result {0 0}

# bridged-T is the case's only pad for the first, so the refusal does not
# hang on which pad the sizing would choose
test cli-open-arm-refused {an open arm on the bridged-T, or of another side, fails and writes nothing} -body {
    if {![file readable $devices]} { error "no $devices: run make sizing" }
    lmap {name override pads} {open_arm_bridged {1 {open_arm b}} {bridged_t} open_arm_side {2 {open_arm c}} {pi tee bridged_t}} {
        set folder [makeDirectory cli_$name]
        set case [override_case $name $override]
        set file [open $case]
        set text [read $file]
        close $file
        if {[string first "set pads {pi tee bridged_t}" $text] < 0} { error "override case has no pads line" }
        makeFile [string map [list "set pads {pi tee bridged_t}" "set pads {$pads}"] $text] $name.tcl
        lassign [gomatt_cli size $case $devices $folder] status output
        list $status $output [glob -nocomplain -directory $folder *]
    }
} -result {{1 {gomatt: bit 1: override open_arm on a bridged_t pad, which has one middle arm and no a or b} {}} {1 {gomatt: bit 2: override open_arm 'c' is not a or b} {}}}

test cli-stages-open-arm-bad {stages with a bad open arm on the second stage fail and write no stage} -body {
    set folder [makeDirectory cli_stages_bad]
    set stage {type pi bit 1 series_fingers 4 shunt_fingers 2 resistors {r_series {{3 1}} r_shunt {{2 2}}} series_gate_units 1 shunt_gate_units 1}
    set params [makeFile [dict create order {1 2} stages [list $stage [dict replace $stage bit 2 open_arms {a b}]]] bad_open_params.tcl]
    lassign [gomatt_cli stages $cases/two_bit_search.tcl $params $folder] status output
    list $status $output [glob -nocomplain -directory $folder *]
} -result {1 {gomatt: bit 2: open_arms 'a b' is not one arm, a or b} {}}

test cli-missing-devices {missing device fits fail and nothing is written} -body {
    set folder [makeDirectory cli_missing]
    lassign [gomatt_cli size $root/design/step_attenuator.tcl $folder/none.tcl $folder] status output
    list $status $output [glob -nocomplain -directory $folder *]
} -match glob -result {1 {gomatt: device fits */none.tcl cannot be read} {}}

test cli-garbled-devices {garbled device fits fail and nothing is written} -body {
    set folder [makeDirectory cli_garbled]
    set bad [makeFile "typical \{ron_ohm_um" garbled_devices.tcl]
    lassign [gomatt_cli size $root/design/step_attenuator.tcl $bad $folder] status output
    list $status $output [glob -nocomplain -directory $folder *]
} -match glob -result {1 {gomatt: device fits * are not a dict of corners with typical} {}}

test cli-usage {a wrong call prints the usage and fails} -body {
    lassign [gomatt_cli size] status output
    list $status [string match "usage: gomatt*" $output]
} -result {1 1}

cleanupTests
