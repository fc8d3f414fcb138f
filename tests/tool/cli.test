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
