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

# extracted netlist
# With parasitics "rc", Magic splits each port net into pieces joined by wiring
# resistors, so the nets are rebuilt by joining the two nodes of every resistor.
# A line that is not a comment, the subcircuit frame, a switch device, a resistor
# or a capacitor stops the run, because dropping it would change the figures unseen.
set extracted_netlist $root/build/extracted/switch_array.spice
set ports {}
set devices_found {}
set resistors {}
set capacitors {}
foreach line [split [read_text $extracted_netlist] \n] {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] == 0 || [string match {\**} [lindex $words 0]]} {
        continue
    }
    set element [string tolower [lindex $words 0]]
    switch -glob -- $element {
        .subckt {
            if {[lindex $words 1] ne "switch_array" || $ports ne {}} {
                fail "unexpected subcircuit line '$line' in $extracted_netlist"
            }
            set ports [lrange $words 2 end]
        }
        .ends {}
        x* {
            if {[llength $words] < 6 || [lindex $words 5] ne "sg13_lv_nmos"} {
                fail "unexpected device line '$line' in $extracted_netlist"
            }
            foreach parameter [lrange $words 6 end] {
                if {![regexp {^[a-z_]+=\S+$} $parameter]} {
                    fail "unexpected parameter '$parameter' in '$line' of $extracted_netlist"
                }
            }
            lappend devices_found $words
        }
        r* - c* {
            if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]]} {
                fail "unexpected element line '$line' in $extracted_netlist"
            }
            if {[string match r* $element]} {
                lappend resistors [lrange $words 1 3]
            } else {
                lappend capacitors [lrange $words 1 3]
            }
        }
        default {
            fail "line not understood in $extracted_netlist: '$line'"
        }
    }
}
if {$ports ne {D G S B}} {
    fail "ports '$ports' in $extracted_netlist, expected D G S B"
}
if {[llength $devices_found] == 0} {
    fail "no sg13_lv_nmos in $extracted_netlist"
}
if {[llength $resistors] == 0} {
    fail "no wiring resistance in $extracted_netlist, which must be extracted with parasitics \"rc\""
}
if {[llength $capacitors] == 0} {
    fail "no wiring capacitance in $extracted_netlist"
}

# nets joined through wiring resistors
set parent [dict create]
proc net_root {node} {
    global parent
    while {[dict exists $parent $node]} {
        set node [dict get $parent $node]
    }
    return $node
}
foreach resistor $resistors {
    lassign $resistor first second
    set first [net_root $first]
    set second [net_root $second]
    if {$first ne $second} {
        dict set parent $second $first
    }
}
set port_of [dict create]
foreach port $ports {
    set node [net_root $port]
    if {[dict exists $port_of $node]} {
        fail "ports [dict get $port_of $node] and $port are joined by wiring resistors in $extracted_netlist"
    }
    dict set port_of $node $port
}
proc net_name {node} {
    global port_of
    set root [net_root $node]
    if {[dict exists $port_of $root]} {
        return [dict get $port_of $root]
    }
    return $root
}

# extracted devices alone
# Every device terminal is moved onto its port and the wiring resistors and
# capacitors are left out, which separates the eight single-finger device models
# from the wiring.
set device_lines [list "* switch_array, extracted devices without wiring" ".subckt switch_array $ports"]
set areas [dict create D 0.0 S 0.0]
foreach words $devices_found {
    set terminals {}
    foreach node [lrange $words 1 4] {
        set net [net_name $node]
        if {$net ni $ports} {
            fail "device [lindex $words 0] has terminal $node on no port in $extracted_netlist"
        }
        lappend terminals $net
    }
    lappend device_lines [join [concat [lindex $words 0] $terminals [lrange $words 5 end]]]

    # diffusion areas on the drain and source nets
    foreach {key net} [list ad [lindex $terminals 0] as [lindex $terminals 2]] {
        if {![regexp "\\m$key=(\[0-9.eE+-\]+)p\\M" $words -> area]} {
            fail "no $key in '$words' of $extracted_netlist"
        }
        if {[dict exists $areas $net]} {
            dict set areas $net [expr {[dict get $areas $net] + $area}]
        }
    }
}
lappend device_lines ".ends switch_array" ""
set devices_netlist $workdir/switch_array_devices.spice
write_text $devices_netlist [join $device_lines \n]

# wiring capacitance between the drain and source nets
set drain_source_wiring 0.0
foreach capacitor $capacitors {
    lassign $capacitor first second value
    if {[lsort [list [net_name $first] [net_name $second]]] eq {D S}} {
        set drain_source_wiring [expr {$drain_source_wiring + $value * 1e15}]
    }
}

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

set table "| Figure | Unit | Schematic | Extracted devices alone | Extracted, rc | Extracted / schematic |\n| --- | --- | --- | --- | --- | --- |\n"
foreach {figure unit label} $rows {
    set left [dict get $schematic $figure]
    set right [dict get $extracted $figure]
    append table "| $label | $unit | [number $left $unit] | [number [dict get $devices $figure] $unit] |\
        [number $right $unit] | [format %.3f [expr {$right / $left}]] |\n"
}

# layout factors as the sizing tool takes them
# Off drain to ground counts without the drain-source part, which the tool
# carries apart.
proc off_drain_ground {values} {
    expr {[dict get $values c_drain_off_ff] - [dict get $values c_drain_source_off_ff]}
}
set factors [list \
    ron      "on-resistance" \
        [expr {[dict get $extracted ron_ohm] / [dict get $schematic ron_ohm]}] \
    c_on     "on, drain and source together to ground" \
        [expr {[dict get $extracted c_terminals_on_ff] / [dict get $schematic c_terminals_on_ff]}] \
    c_off_dg "off, drain to ground less drain to source" \
        [expr {[off_drain_ground $extracted] / [off_drain_ground $schematic]}] \
    c_off_ds "off, drain to source" \
        [expr {[dict get $extracted c_drain_source_off_ff] / [dict get $schematic c_drain_source_off_ff]}]]
set factor_table "| Factor | Figure | Extracted / schematic |\n| --- | --- | --- |\n"
foreach {name label ratio} $factors {
    append factor_table "| $name | $label | [format %.3f $ratio] |\n"
}

set budget {
    ron_ohm_um               "ohm um" 626  "on-resistance times width"
    c_terminals_on_ff_um     fF/um    0.53 "on, drain and source together to ground"
    c_drain_off_ff_um        fF/um    0.45 "off, drain to ground"
    c_drain_source_off_ff_um fF/um    0.18 "off, drain to source"
}
set plan_table "| Figure | Unit | Budget figure | Schematic, 210 um | Schematic, 40 um | Extracted, rc, 40 um |\n| --- | --- | --- | --- | --- | --- |\n"
foreach {figure unit planned label} $budget {
    append plan_table "| $label | $unit | $planned | [number [dict get $probe $figure] $unit] |\
        [number [dict get $schematic $figure] $unit] | [number [dict get $extracted $figure] $unit] |\n"
}

# figures quoted in the text
proc pick {values figure {digits 2}} {
    format %.${digits}f [dict get $values $figure]
}
set ron_extracted [pick $extracted ron_ohm]
set ron_schematic [pick $schematic ron_ohm]
set ron_devices [pick $devices ron_ohm]
set ron_wiring [format %.2f [expr {[dict get $extracted ron_ohm] - [dict get $devices ron_ohm]}]]
set ron_over_schematic [format %.0f [expr {100 * ([dict get $extracted ron_ohm] / [dict get $schematic ron_ohm] - 1)}]]
set extracted_ron_um [pick $extracted ron_ohm_um 0]
set resistor_count [llength $resistors]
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
