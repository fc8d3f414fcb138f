# Runs benches/switch_array.sp on the schematic and extracted switch_array and writes the switch finger report

set root [file normalize [file dirname [info script]]/..]
set bench $root/benches/switch_array.sp
set workdir $root/build/switch_compare
set document $workdir/switch_finger.md

set width 40.0
set fingers 8
set end_diffusion 0.34
set shared_diffusion 0.38
set probe_width 210.0
set probe_fingers 42

set figures {
    ron_ohm
    c_drain_on_ff c_drain_source_on_ff c_source_on_ff c_terminals_on_ff
    c_drain_off_ff c_drain_source_off_ff c_source_off_ff c_terminals_off_ff
}

proc fail {message} {
    puts stderr "switch-compare: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# kit files
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set spiceinit $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib
foreach path [list $spiceinit $models] {
    if {![file readable $path]} {
        fail "missing kit file $path"
    }
}

# bench body without its title line
set body [join [lrange [split [read_text $bench] \n] 1 end] \n]

# one ngspice run on one netlist
proc simulate {name netlist title} {
    global workdir spiceinit body figures
    if {![file readable $netlist]} {
        fail "missing netlist $netlist"
    }
    set rundir $workdir/$name
    file delete -force $rundir
    file mkdir $rundir
    write_text $rundir/.spiceinit "[read_text $spiceinit]\nset num_threads=1\n"
    write_text $rundir/deck.sp [join [list \
        "* $title" \
        ".lib cornerMOSlv.lib mos_tt" \
        ".temp 27" \
        ".include [file normalize $netlist]" \
        $body] \n]

    set log $rundir/run.log
    set status [catch {
        exec env PDK=ihp-sg13g2 sh -c "cd '$rundir' && exec ngspice -b deck.sp" > $log 2>@1
    } message]
    set text [read_text $log]
    if {$status} {
        fail "ngspice failed on $name ($message), see $log"
    }

    # ngspice often exits 0 after an error in the control block
    foreach line [split $text \n] {
        if {[regexp -nocase {error|could not find|no such vector|aborted|singular|not found|timestep too small} $line]} {
            fail "ngspice reported '[string trim $line]' on $name, see $log"
        }
    }

    set values [dict create]
    foreach figure $figures {
        set matches [regexp -all -inline -line "^$figure = (\\S+)\\s*$" $text]
        if {[llength $matches] != 2} {
            fail "$figure printed [expr {[llength $matches] / 2}] times on $name, see $log"
        }
        set value [lindex $matches 1]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            fail "$figure = '$value' is not a number on $name, see $log"
        }
        dict set values $figure $value
    }
    return $values
}

# probe-width schematic
file mkdir $workdir
set probe_netlist $workdir/switch_array_probe.spice
write_text $probe_netlist [join [list \
    "* switch_array at the probe width" \
    ".subckt switch_array D G S B" \
    "XM1 D G S B sg13_lv_nmos w=[format %g $probe_width]u l=0.13u ng=$probe_fingers" \
    ".ends switch_array" ""] \n]

# extracted devices without wiring capacitance
# Magic's wiring capacitors are the lines that start with C, and dropping them
# leaves the eight finger devices with their extracted areas.
set extracted_netlist $root/build/extracted/switch_array.spice
set device_lines {}
set wiring_lines 0
set drain_source_wiring 0.0
foreach line [split [read_text $extracted_netlist] \n] {
    if {[regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> first second value]} {
        if {![string is double -strict $value]} {
            fail "unexpected capacitor value '$value' in $extracted_netlist"
        }
        incr wiring_lines
        if {[lsort [list $first $second]] eq {D S}} {
            set drain_source_wiring [expr {$drain_source_wiring + $value * 1e15}]
        }
        continue
    }
    lappend device_lines $line
}
if {$wiring_lines == 0} {
    fail "no wiring capacitance in $extracted_netlist"
}
set devices_netlist $workdir/switch_array_devices.spice
write_text $devices_netlist [join $device_lines \n]

# diffusion areas on the drain and source nets
proc diffusion_areas {netlist} {
    set areas [dict create D 0.0 S 0.0]
    set count 0
    foreach line [split [read_text $netlist] \n] {
        if {![regexp -nocase {^X\S*\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+sg13_lv_nmos\s} $line -> drain source]} {
            continue
        }
        incr count
        foreach {key net} [list ad $drain as $source] {
            if {![regexp "\\m$key=(\[0-9.eE+-\]+)p\\M" $line -> area]} {
                fail "no $key in '$line' of $netlist"
            }
            if {[dict exists $areas $net]} {
                dict set areas $net [expr {[dict get $areas $net] + $area}]
            }
        }
    }
    if {$count == 0} {
        fail "no sg13_lv_nmos in $netlist"
    }
    return $areas
}
set areas [diffusion_areas $extracted_netlist]

# kit model areas for an even ng with the source outermost
set finger_width [expr {$width / $fingers}]
set model_source [expr {$finger_width * (2 * $end_diffusion + ($fingers - 2) / 2 * $shared_diffusion)}]
set model_drain [expr {$finger_width * $shared_diffusion / 2 * $fingers}]

set schematic [simulate schematic $root/layout/switch_array.spice "switch_array, schematic"]
set extracted [simulate extracted $extracted_netlist "switch_array, extracted"]
set devices [simulate devices $devices_netlist "switch_array, extracted devices only"]
set probe [simulate probe $probe_netlist "switch_array, schematic at [format %g $probe_width] um"]

# per-width figures
proc derive {values width} {
    dict set values ron_ohm_um [expr {[dict get $values ron_ohm] * $width}]
    foreach figure {c_terminals_on c_drain_off c_drain_source_off c_terminals_off c_drain_on} {
        dict set values ${figure}_ff_um [expr {[dict get $values ${figure}_ff] / $width}]
    }
    return $values
}
set schematic [derive $schematic $width]
set extracted [derive $extracted $width]
set devices [derive $devices $width]
set probe [derive $probe $probe_width]

set rows {
    ron_ohm              ohm      "on-resistance, gate at 1.2 V"
    ron_ohm_um           "ohm um" "on-resistance times width"
    c_drain_on_ff        fF       "on, drain to ground, source grounded"
    c_source_on_ff       fF       "on, source to ground, drain grounded"
    c_terminals_on_ff    fF       "on, drain and source together to ground"
    c_terminals_on_ff_um fF/um    "on, drain and source together to ground"
    c_drain_off_ff       fF       "off, drain to ground, source grounded"
    c_drain_off_ff_um    fF/um    "off, drain to ground, source grounded"
    c_source_off_ff      fF       "off, source to ground, drain grounded"
    c_terminals_off_ff   fF       "off, drain and source together to ground"
    c_drain_source_off_ff    fF    "off, drain to source"
    c_drain_source_off_ff_um fF/um "off, drain to source"
}

proc number {value unit} {
    switch -- $unit {
        fF/um   {return [format %.3f $value]}
        default {return [format %.2f $value]}
    }
}

set table "| Figure | Unit | Schematic | Extracted | Extracted / schematic |\n| --- | --- | --- | --- | --- |\n"
foreach {figure unit label} $rows {
    set left [dict get $schematic $figure]
    set right [dict get $extracted $figure]
    append table "| $label | $unit | [number $left $unit] | [number $right $unit] | [format %.2f [expr {$right / $left}]] |\n"
}

set budget {
    ron_ohm_um               "ohm um" 626  "on-resistance times width"
    c_terminals_on_ff_um     fF/um    0.53 "on, drain and source together to ground"
    c_drain_off_ff_um        fF/um    0.45 "off, drain to ground"
    c_drain_source_off_ff_um fF/um    0.18 "off, drain to source"
}
set plan_table "| Figure | Unit | Budget figure | Schematic, 210 um | Schematic, 40 um | Extracted, 40 um |\n| --- | --- | --- | --- | --- | --- |\n"
foreach {figure unit planned label} $budget {
    append plan_table "| $label | $unit | $planned | [number [dict get $probe $figure] $unit] |\
        [number [dict get $schematic $figure] $unit] | [number [dict get $extracted $figure] $unit] |\n"
}

# figures quoted in the text
proc pick {values figure {digits 2}} {
    format %.${digits}f [dict get $values $figure]
}
set ron_extracted [pick $extracted ron_ohm]
set ds_schematic [pick $schematic c_drain_source_off_ff]
set ds_extracted [pick $extracted c_drain_source_off_ff]
set ds_devices [pick $devices c_drain_source_off_ff]
set ds_wiring [format %.2f $drain_source_wiring]
set drain_off_devices [pick $devices c_drain_off_ff]
set drain_off_schematic [pick $schematic c_drain_off_ff]
set terminals_on_devices [pick $devices c_terminals_on_ff]
set source_area [format %.2f [dict get $areas S]]
set drain_area [format %.2f [dict get $areas D]]
set model_source [format %.2f $model_source]
set model_drain [format %.2f $model_drain]
set extracted_on_um [pick $extracted c_terminals_on_ff_um 3]
set extracted_off_um [pick $extracted c_drain_off_ff_um 3]
set extracted_ds_um [pick $extracted c_drain_source_off_ff_um 3]
set schematic_on_um [pick $schematic c_terminals_on_ff_um 3]
set on_over_budget [format %.0f [expr {100 * ([dict get $extracted c_terminals_on_ff_um] / 0.53 - 1)}]]
set on_over_schematic [format %.0f [expr {100 * ([dict get $extracted c_terminals_on_ff] / [dict get $schematic c_terminals_on_ff] - 1)}]]

set text [subst -nocommands -nobackslashes [read_text $root/benches/switch_finger.md.in]]
write_text $document $text

# figures for the sizing tool's test of its own fit
write_text $workdir/figures.tcl [list schematic $schematic extracted $extracted width_um $width]\n
puts "switch-compare: wrote $document"
