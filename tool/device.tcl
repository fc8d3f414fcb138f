package require math::statistics

namespace eval gomatt::device {
    # name process resistors temperature supply
    variable corners {
        typical         tt typ   27 1.2
        slow_hot        ss wcs  125 1.2
        fast_cold       ff bcs  -40 1.2
        slow_cold       ss wcs  -40 1.2
        fast_hot_low    ff bcs  125 1.08
        slow_fet_bcs    ss bcs  125 1.2
        fast_fet_wcs    ff wcs  -40 1.2
    }
    variable frequencies {0.5e9 1.5e9 2.5e9}
}

proc gomatt::device::corner_names {} {
    variable corners
    set names {}
    foreach {name process res temp vdd} $corners { lappend names $name }
    return $names
}

proc gomatt::device::corner {name} {
    variable corners
    foreach {corner process res temp vdd} $corners {
        if {$corner eq $name} {
            return [dict create process $process res $res temp $temp vdd $vdd]
        }
    }
    gomatt::fail "corner '$name' is not one of [join [corner_names] {, }]"
}

proc gomatt::device::tag {hz} {
    string map {. g} [format %.1f [expr {$hz / 1e9}]]
}

# figure names of one deck, in print order
proc gomatt::device::expected {fingers} {
    variable frequencies
    set names {}
    foreach count $fingers {
        lappend names "$count ron_op"
        foreach hz $frequencies {
            foreach figure {ron_ac c_on g_on c_off_dg g_off_dg c_off_ds g_off_ds} {
                lappend names "$count ${figure}_[tag $hz]"
            }
        }
    }
    foreach unit {rppd_unit rppd_bias_unit} {
        lappend names "$unit r_ohm"
        foreach hz $frequencies { lappend names "$unit c_sub_[tag $hz]" }
    }
    return $names
}

# sweep deck of one corner
# Gate and bias resistors are ideal here, since they only set the gate's RF
# condition for the measurement.
proc gomatt::device::deck {name setup} {
    variable frequencies
    set c [corner $name]
    set finger_um [dict get $setup finger_um]
    set length_um [dict get $setup length_um]
    set rg [dict get $setup gate_ohm]
    set fingers [dict get $setup fingers]

    append text "* gomatt switch and rppd sweep at corner $name\n"
    append text ".lib cornerMOSlv.lib mos_[dict get $c process]\n"
    append text ".lib cornerRES.lib res_[dict get $c res]\n"
    append text ".temp [dict get $c temp]\n"
    append text ".param nf=2 vgate=[dict get $c vdd]\n"
    append text [format ".param z1=%gu z2=%gu\n" [dict get $setup end_diffusion_um] [dict get $setup shared_diffusion_um]]
    append text "\n* on-resistance at a small drain bias\n"
    append text "Xron ron_d ron_g ron_s 0 sg13_lv_nmos w={nf*${finger_um}u} l=${length_um}u ng={nf} z1={z1} z2={z2}\n"
    append text "Vron_d ron_d 0 dc 10m ac 1\n"
    append text "Vron_s ron_s 0 dc 0\n"
    append text "Vron_g ron_g_supply 0 dc {vgate}\n"
    append text "Rron_g ron_g ron_g_supply $rg\n"
    append text "\n* on switch, both terminals driven together\n"
    append text "Xcon con_t con_g con_t 0 sg13_lv_nmos w={nf*${finger_um}u} l=${length_um}u ng={nf} z1={z1} z2={z2}\n"
    append text "Vcon con_t 0 dc 0 ac 1\n"
    append text "Vcon_g con_g_supply 0 dc {vgate}\n"
    append text "Rcon_g con_g con_g_supply $rg\n"
    append text "\n* off switch, drain driven and source held at 0 V through a probe\n"
    append text "Xcoff coff_d coff_g coff_s 0 sg13_lv_nmos w={nf*${finger_um}u} l=${length_um}u ng={nf} z1={z1} z2={z2}\n"
    append text "Vcoff_d coff_d 0 dc 0 ac 1\n"
    append text "Vcoff_s coff_s 0 dc 0\n"
    append text "Rcoff_g coff_g 0 $rg\n"
    append text "\n* rppd units, both ends driven, body current read in the substrate\n"
    foreach {unit w l} [list rppd_unit [dict get $setup rppd_w_um] [dict get $setup rppd_l_um] \
                             rppd_bias_unit [dict get $setup bias_w_um] [dict get $setup bias_l_um]] {
        append text "X${unit}_r ${unit}_r 0 ${unit}_rb rppd w=${w}u l=${l}u b=0\n"
        append text "V${unit}_r ${unit}_r 0 dc 10m\n"
        append text "V${unit}_rb ${unit}_rb 0 dc 0\n"
        append text "X${unit}_c ${unit}_c ${unit}_c ${unit}_cb rppd w=${w}u l=${l}u b=0\n"
        append text "V${unit}_c ${unit}_c 0 dc 0 ac 1\n"
        append text "V${unit}_cb ${unit}_cb 0 dc 0\n"
    }

    append text "\n.control\nset num_threads=1\n"
    append text "foreach count [join $fingers { }]\n"
    append text "  alterparam nf = \$count\n  reset\n"
    append text "  op\n"
    append text "  let ron = 0.01 / i(Vron_s)\n"
    append text "  echo gomatt_figure \$count ron_op \$&ron\n"
    append text "  ac lin 3 [lindex $frequencies 0] [lindex $frequencies end]\n"
    append text "  let omega = 2 * pi * frequency\n"
    for {set index 0} {$index < [llength $frequencies]} {incr index} {
        set t [tag [lindex $frequencies $index]]
        append text "  let value = 1 / real(i(Vron_s)\[$index\])\n"
        append text "  echo gomatt_figure \$count ron_ac_$t \$&value\n"
        # capacitance in fF and conductance in uS of each admittance
        foreach {figure current} {on "-i(Vcon)" off_dg "-i(Vcoff_d) - i(Vcoff_s)" off_ds "i(Vcoff_s)"} {
            set current [string map [list ")" ")\[$index\]"] $current]
            append text "  let value = imag($current) / omega\[$index\] * 1e15\n"
            append text "  echo gomatt_figure \$count c_${figure}_$t \$&value\n"
            append text "  let value = real($current) * 1e6\n"
            append text "  echo gomatt_figure \$count g_${figure}_$t \$&value\n"
        }
    }
    append text "end\n"
    append text "op\n"
    foreach unit {rppd_unit rppd_bias_unit} {
        append text "let value = 0.01 / (-i(V${unit}_r))\n"
        append text "echo gomatt_figure $unit r_ohm \$&value\n"
    }
    append text "ac lin 3 [lindex $frequencies 0] [lindex $frequencies end]\n"
    append text "let omega = 2 * pi * frequency\n"
    for {set index 0} {$index < [llength $frequencies]} {incr index} {
        set t [tag [lindex $frequencies $index]]
        foreach unit {rppd_unit rppd_bias_unit} {
            append text "let value = imag(i(V${unit}_cb)\[$index\]) / omega\[$index\] * 1e15\n"
            append text "echo gomatt_figure $unit c_sub_$t \$&value\n"
        }
    }
    append text "echo gomatt_done\n.endc\n.end\n"
    return $text
}

# strict log reader: every figure once, finite, no ngspice error
proc gomatt::device::parse {log_file fingers} {
    set lines [split [gomatt::read_text $log_file "device: ngspice log"] \n]

    set figures [dict create]
    set done 0
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\s*(Error|ERROR)\M|\merror:} $line]} {
            gomatt::fail "device: ngspice error in $log_file line $number: $line"
        }
        if {[string match gomatt_done* $line]} {
            if {[string trim $line] ne "gomatt_done"} {
                gomatt::fail "device: garbled line $number of $log_file: $line"
            }
            set done 1
            continue
        }
        if {![string match gomatt_figure* $line]} continue
        if {![regexp {^gomatt_figure (\S+) (\S+) (\S+)$} [string trimright $line] -> owner name value]
            || ![gomatt::is_finite $value]} {
            gomatt::fail "device: garbled line $number of $log_file: $line"
        }
        set key "$owner $name"
        if {[dict exists $figures $key]} {
            gomatt::fail "device: $key printed twice in $log_file (line $number)"
        }
        dict set figures $key $value
    }
    foreach key [expected $fingers] {
        if {![dict exists $figures $key]} {
            gomatt::fail "device: $log_file lacks figure '$key'"
        }
    }
    if {[dict size $figures] != [llength [expected $fingers]]} {
        gomatt::fail "device: $log_file has figures that no deck line asks for"
    }
    if {!$done} {
        gomatt::fail "device: $log_file ends before gomatt_done"
    }
    return $figures
}

proc gomatt::device::write_spiceinit {folder} {
    global env
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set out [open [file join $folder .spiceinit] w]
    puts $out "set num_threads=1"
    puts $out "setcs sourcepath = ( \$sourcepath $kit/models )"
    foreach model {psp103 psp103_nqs r3_cmc} {
        puts $out "osdi '$kit/osdi/$model.osdi'"
    }
    close $out
}

# one deck a corner, each in its own folder, at most jobs at once
proc gomatt::device::sweep {setup folder corners {jobs 1}} {
    global env
    if {![info exists env(PDK_ROOT)]} { gomatt::fail "device: PDK_ROOT is not set" }
    if {[auto_execok ngspice] eq ""} { gomatt::fail "device: ngspice is not on PATH" }
    set fingers [dict get $setup fingers]
    set pending {}
    foreach name $corners {
        corner $name
        set run [file join $folder $name]
        file delete -force $run
        file mkdir $run
        write_spiceinit $run
        set out [open [file join $run sweep.sp] w]
        puts -nonewline $out [deck $name $setup]
        close $out
        lappend pending $name
    }

    set running {}
    set results [dict create]
    while {[llength $pending] || [dict size $running]} {
        while {[llength $pending] && [dict size $running] < $jobs} {
            set pending [lassign $pending name]
            set run [file join $folder $name]
            set pipe [open "|sh -c {cd '$run' && exec ngspice -b sweep.sp > sweep.log 2>&1}" r]
            dict set running $name $pipe
        }
        dict for {name pipe} $running {
            if {[catch {close $pipe} message]} {
                gomatt::fail "device: ngspice failed at corner $name ([file join $folder $name sweep.log]): $message"
            }
            dict unset running $name
            dict set results $name [parse [file join $folder $name sweep.log] $fingers]
            break
        }
    }
    return $results
}

# least squares through the origin
proc gomatt::device::slope_through_origin {xs ys} {
    set xx 0.0
    set xy 0.0
    foreach x $xs y $ys {
        set xx [expr {$xx + $x * $x}]
        set xy [expr {$xy + $x * $y}]
    }
    if {$xx <= 0} { gomatt::fail "device: fit over no width" }
    expr {$xy / $xx}
}

# least squares line
proc gomatt::device::line {xs ys} {
    if {[llength $xs] < 2} { gomatt::fail "device: a line fit needs two widths" }
    lassign [::math::statistics::linear-model $xs $ys] intercept slope
    list $intercept $slope
}

# A switch's admittances as a pi between drain and source: each capacitance
# and each self-conductance is positive. The drain-source conductance of the
# off switch is negative, because the path through the gate resistor leaves
# its loss at the ends of the pi, so only its sum with g_off_dg is held.
proc gomatt::device::check_switch {row count tag} {
    set values [dict create {*}[concat {*}[lmap name {c_on c_off_dg c_off_ds g_on g_off_dg} {
        list $name [dict get $row $name $tag]
    }]]]
    dict set values "g_off_dg + g_off_ds" [expr {[dict get $row g_off_dg $tag] + [dict get $row g_off_ds $tag]}]
    dict for {name value} $values {
        if {$value < 0} {
            set unit [expr {[string match c_* $name] ? "fF" : "uS"}]
            gomatt::fail "device: $name of $value $unit at $count fingers and $tag is negative"
        }
    }
}

# switch table by finger count, and per-um lines for the report
# The stage model reads the table. The gate resistor isolates a small gate far
# better than a large one, so the capacitances bend at small counts and a line
# through them goes negative.
proc gomatt::device::fit {figures setup} {
    variable frequencies
    set finger_um [dict get $setup finger_um]
    set counts [dict get $setup fingers]
    set widths [lmap count $counts {expr {$count * $finger_um}}]

    set table [dict create]
    foreach count $counts {
        set ron [dict get $figures "$count ron_op"]
        if {$ron <= 0} { gomatt::fail "device: on-resistance $ron at $count fingers is not positive" }
        dict set table $count ron $ron
        foreach hz $frequencies {
            set t [tag $hz]
            foreach figure {c_on c_off_dg c_off_ds g_on g_off_dg g_off_ds} {
                dict set table $count $figure $t [dict get $figures "$count ${figure}_$t"]
            }
            check_switch [dict get $table $count] $count $t
        }
    }

    set conductances [lmap count $counts {expr {1.0 / [dict get $table $count ron]}}]
    set fit [dict create ron_ohm_um [expr {1.0 / [slope_through_origin $widths $conductances]}]]
    foreach hz $frequencies {
        set t [tag $hz]
        set conductances [lmap count $counts {expr {1.0 / [dict get $figures "$count ron_ac_$t"]}}]
        dict set fit ron_ac_ohm_um $t [expr {1.0 / [slope_through_origin $widths $conductances]}]
        foreach figure {c_on c_off_dg c_off_ds} {
            set values [lmap count $counts {dict get $table $count $figure $t}]
            lassign [line $widths $values] intercept slope
            dict set fit ${figure}_ff_um $t $slope
            dict set fit ${figure}_ff $t $intercept
        }
    }
    dict set fit switch $table
    foreach unit {rppd_unit rppd_bias_unit} {
        dict set fit ${unit}_ohm [dict get $figures "$unit r_ohm"]
        foreach hz $frequencies {
            set t [tag $hz]
            dict set fit ${unit}_c_sub_ff $t [dict get $figures "$unit c_sub_$t"]
        }
    }
    return $fit
}
