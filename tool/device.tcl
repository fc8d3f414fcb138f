namespace eval gomatt::device {
    # name process resistors temperature supply
    variable corners {
        typical           tt typ   27 1.2
        slow_hot          ss wcs  125 1.2
        fast_cold         ff bcs  -40 1.2
        slow_cold         ss wcs  -40 1.2
        fast_hot_low      ff bcs  125 1.08
        slow_hot_low      ss wcs  125 1.08
        slow_fet_bcs      ss bcs   27 1.2
        fast_fet_wcs      ff wcs   27 1.2
        slow_fet_bcs_hot  ss bcs  125 1.2
        fast_fet_wcs_cold ff wcs  -40 1.2
        typical_low       tt typ   27 1.08
        typical_high      tt typ   27 1.32
    }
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

# frequency name in GHz with g for the point (0g5, 1g0), exact to 12 digits
proc gomatt::device::tag {hz} {
    set ghz [format %.12g [expr {$hz / 1e9}]]
    if {[string is integer -strict $ghz]} { append ghz .0 }
    string map {. g} $ghz
}

# evenly spaced, as the decks' linear AC sweeps give them
proc gomatt::device::setup_frequencies {setup} {
    if {![dict exists $setup frequencies] || [llength [dict get $setup frequencies]] < 2} {
        gomatt::fail "device: sweep set-up gives no band frequencies"
    }
    set frequencies [dict get $setup frequencies]
    set first [lindex $frequencies 0]
    set step [expr {([lindex $frequencies end] - $first) / ([llength $frequencies] - 1)}]
    set index 0
    foreach hz $frequencies {
        if {![gomatt::is_finite $hz] || $hz <= 0 || abs($hz - $first - $index * $step) > 1e-9 * $hz || $step <= 0} {
            gomatt::fail "device: sweep frequencies '$frequencies' are not positive, rising and evenly spaced"
        }
        incr index
    }
    return $frequencies
}

# gate resistor: a chain of bias units, each ideal with half its body
# capacitance at each end, as the netlist draws it; units past nu are shorts
proc gomatt::device::gate_line {gate supply length} {
    set text ""
    set node $gate
    for {set unit 1} {$unit <= $length} {incr unit} {
        set next [expr {$unit == $length ? $supply : "${gate}_$unit"}]
        set on "nu >= $unit"
        append text "C${gate}_${unit}a $node 0 {$on ? cu/2 : 1e-21}\n"
        append text "R${gate}_$unit $node $next {$on ? ru : 1e-3}\n"
        if {$next ne $supply} { append text "C${gate}_${unit}b $next 0 {$on ? cu/2 : 1e-21}\n" }
        set node $next
    }
    return $text
}

# figure names of one deck, in print order
proc gomatt::device::expected {fingers frequencies} {
    set lower [tag [lindex $frequencies 0]]
    set names {}
    foreach count $fingers {
        lappend names "$count ron_op" "$count c_gate_$lower"
        foreach hz $frequencies {
            foreach figure {ron_ac c_on g_on c_off_dg g_off_dg c_off_ds g_off_ds c_off_sg g_off_sg} {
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
# Each gate resistor is a chain of ideal units with the bias units' body
# capacitance, which sets the gate's RF condition as the netlist's chain will.
# A single pi isolates the gate far more than the chain does mid-band.
# gate_units gives each count its number; unit_ohm and unit_farad the unit.
# The AC runs are linear over the band, so the frequencies must be evenly spaced.
proc gomatt::device::deck {name setup} {
    set frequencies [setup_frequencies $setup]
    set sweep "ac lin [llength $frequencies] [lindex $frequencies 0] [lindex $frequencies end]"
    set lower [tag [lindex $frequencies 0]]
    set c [corner $name]
    set finger_um [dict get $setup finger_um]
    set length_um [dict get $setup length_um]
    set fingers [dict get $setup fingers]
    set gate_units [dict get $setup gate_units]
    set longest [expr {[string is integer -strict $gate_units] ? $gate_units : [tcl::mathfunc::max {*}[dict values $gate_units]]}]
    set device "sg13_lv_nmos w={nf*${finger_um}u} l=${length_um}u ng={nf} z1={z1} z2={z2}"

    append text "* gomatt switch and rppd sweep at corner $name\n"
    append text ".lib cornerMOSlv.lib mos_[dict get $c process]\n"
    append text ".lib cornerRES.lib res_[dict get $c res]\n"
    append text ".temp [dict get $c temp]\n"
    append text [format ".param nf=2 nu=1 ru=%.6g cu=%.6g vgate=%s\n" [dict get $setup unit_ohm] [dict get $setup unit_farad] [dict get $c vdd]]
    append text [format ".param z1=%gu z2=%gu\n" [dict get $setup end_diffusion_um] [dict get $setup shared_diffusion_um]]
    append text "\n* on-resistance at a small drain bias\n"
    append text "Xron ron_d ron_g ron_s 0 $device\n"
    append text "Vron_d ron_d 0 dc 10m ac 1\n"
    append text "Vron_s ron_s 0 dc 0\n"
    append text "Vron_g ron_g_supply 0 dc {vgate}\n"
    append text [gate_line ron_g ron_g_supply $longest]
    append text "\n* on switch, both terminals driven together\n"
    append text "Xcon con_t con_g con_t 0 $device\n"
    append text "Vcon con_t 0 dc 0 ac 1\n"
    append text "Vcon_g con_g_supply 0 dc {vgate}\n"
    append text [gate_line con_g con_g_supply $longest]
    append text "\n* off switch, drain driven and source held at 0 V through a probe\n"
    append text "Xcoff coff_d coff_g coff_s 0 $device\n"
    append text "Vcoff_d coff_d 0 dc 0 ac 1\n"
    append text "Vcoff_s coff_s 0 dc 0\n"
    append text [gate_line coff_g 0 $longest]
    append text "\n* off switch, source driven and drain held\n"
    append text "Xcoffs coffs_d coffs_g coffs_s 0 $device\n"
    append text "Vcoffs_d coffs_d 0 dc 0\n"
    append text "Vcoffs_s coffs_s 0 dc 0 ac 1\n"
    append text [gate_line coffs_g 0 $longest]
    append text "\n* on gate driven, drain and source grounded\n"
    append text "Xgate gate_t gate_g gate_t 0 $device\n"
    append text "Vgate_t gate_t 0 dc 0\n"
    append text "Vgate_g gate_g 0 dc {vgate} ac 1\n"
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
    foreach count $fingers {
        set units [expr {[string is integer -strict $gate_units] ? $gate_units : [dict get $gate_units $count]}]
        append text "\n* $count fingers\n"
        append text "alterparam nf = $count\nalterparam nu = $units\nreset\n"
        append text "op\n"
        append text "let ron = 0.01 / i(Vron_s)\n"
        append text "echo gomatt_figure $count ron_op \$&ron\n"
        append text "$sweep\n"
        append text "let omega = 2 * pi * frequency\n"
        append text "let value = imag(-i(Vgate_g)\[0\]) / omega\[0\] * 1e15\n"
        append text "echo gomatt_figure $count c_gate_$lower \$&value\n"
        for {set index 0} {$index < [llength $frequencies]} {incr index} {
            set t [tag [lindex $frequencies $index]]
            append text "let value = 1 / real(i(Vron_s)\[$index\])\n"
            append text "echo gomatt_figure $count ron_ac_$t \$&value\n"
            # capacitance in fF and conductance in uS of each admittance
            foreach {figure current} {on "-i(Vcon)" off_dg "-i(Vcoff_d) - i(Vcoff_s)" off_ds "i(Vcoff_s)"
                                      off_sg "-i(Vcoffs_s) - i(Vcoffs_d)"} {
                set current [string map [list ")" ")\[$index\]"] $current]
                append text "let value = imag($current) / omega\[$index\] * 1e15\n"
                append text "echo gomatt_figure $count c_${figure}_$t \$&value\n"
                append text "let value = real($current) * 1e6\n"
                append text "echo gomatt_figure $count g_${figure}_$t \$&value\n"
            }
        }
        append text "destroy all\n"
    }
    append text "\nop\n"
    foreach unit {rppd_unit rppd_bias_unit} {
        append text "let value = 0.01 / (-i(V${unit}_r))\n"
        append text "echo gomatt_figure $unit r_ohm \$&value\n"
    }
    append text "$sweep\n"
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
proc gomatt::device::parse {log_file fingers frequencies} {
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
    set names [expected $fingers $frequencies]
    foreach key $names {
        if {![dict exists $figures $key]} {
            gomatt::fail "device: $log_file lacks figure '$key'"
        }
    }
    if {[dict size $figures] != [llength $names]} {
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
# unit_ohm and unit_farad: one value, or by corner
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
        set corner_setup $setup
        foreach key {unit_ohm unit_farad} {
            if {![string is double -strict [dict get $setup $key]]} {
                dict set corner_setup $key [dict get $setup $key $name]
            }
        }
        set out [open [file join $run sweep.sp] w]
        puts -nonewline $out [deck $name $corner_setup]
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
            dict set results $name [parse [file join $folder $name sweep.log] $fingers [setup_frequencies $setup]]
            break
        }
    }
    return $results
}

# Bias units of each count's gate resistor: the fewest whose impedance at
# the band's lower edge hz is at least isolation times the on gate's
# reactance at every corner. The chain's time constant may not pass tau_max, and a chain that
# cannot reach the isolation within it takes its most isolating length. With
# the units' body capacitance the chain's impedance levels off as it grows,
# so a small gate is never isolated tenfold.
proc gomatt::device::gate_units {figures fingers isolation tau_max hz} {
    if {![gomatt::is_finite $hz] || $hz <= 0} { gomatt::fail "device: gate isolation frequency '$hz' is not positive" }
    set omega [expr {2 * acos(-1) * $hz}]
    set lower [tag $hz]
    set units [dict create]
    foreach count $fingers {
        # longest chain within tau_max at every corner
        set allowed 1000
        dict for {corner values} $figures {
            lassign [gate_values $values $count $corner $lower] farad unit_ohm unit_farad
            while {$allowed > 1 && [gate_tau $allowed $unit_ohm $unit_farad $farad] > $tau_max} { incr allowed -1 }
        }
        # fewest units isolating at every corner, else the best isolation
        set chosen {}
        set best {}
        for {set number 1} {$number <= $allowed} {incr number} {
            set worst Inf
            dict for {corner values} $figures {
                lassign [gate_values $values $count $corner $lower] farad unit_ohm unit_farad
                set ratio [expr {[gate_impedance $number $unit_ohm $unit_farad $omega] * $omega * $farad}]
                set worst [expr {min($worst, $ratio)}]
            }
            if {$worst >= $isolation * (1 - 1e-12)} { set chosen $number ; break }
            if {$best eq "" || $worst > [lindex $best 1] * (1 + 1e-3)} { set best [list $number $worst] }
        }
        dict set units $count [expr {$chosen ne "" ? $chosen : [lindex $best 0]}]
    }
    return $units
}

proc gomatt::device::gate_values {values count corner tag} {
    foreach key [list "$count c_gate_$tag" "rppd_bias_unit r_ohm" "rppd_bias_unit c_sub_$tag"] {
        if {![dict exists $values $key]} { gomatt::fail "device: figures at $corner lack '$key'" }
    }
    set farad [expr {[dict get $values "$count c_gate_$tag"] * 1e-15}]
    if {$farad <= 0} { gomatt::fail "device: gate capacitance $farad F at $count fingers and $corner is not positive" }
    list $farad [dict get $values "rppd_bias_unit r_ohm"] [expr {[dict get $values "rppd_bias_unit c_sub_$tag"] * 1e-15}]
}

# Elmore time constant of n units charging a gate
proc gomatt::device::gate_tau {number unit_ohm unit_farad gate_farad} {
    expr {$number * $unit_ohm * ($gate_farad + $number * $unit_farad / 2)}
}

# |Z| at omega of a chain of n units, half of each unit's body capacitance
# at each of its ends, seen from the gate with the far end grounded
proc gomatt::device::gate_impedance {number unit_ohm unit_farad omega} {
    set real 0.0
    set imag 0.0
    for {set unit 1} {$unit <= $number} {incr unit} {
        set real [expr {$real + $unit_ohm}]
        # a whole unit's body on each inner node, half on the gate
        set b [expr {$omega * $unit_farad * ($unit == $number ? 0.5 : 1.0)}]
        set a [expr {1 - $b * $imag}]
        set c [expr {$b * $real}]
        set magnitude [expr {$a * $a + $c * $c}]
        lassign [list [expr {($real * $a + $imag * $c) / $magnitude}] [expr {($imag * $a - $real * $c) / $magnitude}]] real imag
    }
    expr {hypot($real, $imag)}
}

# Both passes: the first finds each count's gate resistor, which the second
# sweeps with. The on gate's capacitance is read with the gate driven
# directly, so the first pass's resistor does not touch it.
proc gomatt::device::characterise {setup folder corners jobs isolation tau_max} {
    set first [sweep [dict replace $setup gate_units 1 unit_ohm 10000 unit_farad 0] [file join $folder gate] $corners $jobs]
    set lower [lindex [setup_frequencies $setup] 0]
    set units [gate_units $first [dict get $setup fingers] $isolation $tau_max $lower]
    set unit_ohm [dict create]
    set unit_farad [dict create]
    foreach corner $corners {
        dict set unit_ohm $corner [dict get $first $corner "rppd_bias_unit r_ohm"]
        dict set unit_farad $corner [expr {[dict get $first $corner "rppd_bias_unit c_sub_[tag $lower]"] * 1e-15}]
    }
    set figures [sweep [dict replace $setup gate_units $units unit_ohm $unit_ohm unit_farad $unit_farad] $folder $corners $jobs]
    list $figures $units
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
# Least squares line about the means. tcllib's linear-model takes the
# spread as sum(x^2) - sum(x)^2 / n, which cancels to 0 for x that differ
# by a part in 1e8, so the sums here are taken about the means.
proc gomatt::device::line {xs ys} {
    set count [llength $xs]
    if {$count < 2} { gomatt::fail "device: a line fit needs two widths" }
    set x_mean [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set y_mean [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set xx 0.0
    set xy 0.0
    foreach x $xs y $ys {
        set xx [expr {$xx + ($x - $x_mean) ** 2}]
        set xy [expr {$xy + ($x - $x_mean) * ($y - $y_mean)}]
    }
    if {$xx <= 0} { gomatt::fail "device: a line fit over points that do not differ" }
    set slope [expr {$xy / $xx}]
    list [expr {$y_mean - $slope * $x_mean}] $slope
}

# A switch's admittances as a pi between drain and source: each capacitance
# and each self-conductance is positive. The drain-source conductance of the
# off switch is negative, because the path through the gate resistor leaves
# its loss at the ends of the pi, so only its sum with g_off_dg is held.
proc gomatt::device::check_switch {row count tag} {
    set values [dict create {*}[concat {*}[lmap name {c_on c_off_dg c_off_ds c_off_sg g_on g_off_dg g_off_sg} {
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
proc gomatt::device::fit {figures setup {units {}}} {
    set frequencies [setup_frequencies $setup]
    set lower [tag [lindex $frequencies 0]]
    set finger_um [dict get $setup finger_um]
    set counts [dict get $setup fingers]
    set widths [lmap count $counts {expr {$count * $finger_um}}]

    set table [dict create]
    foreach count $counts {
        set ron [dict get $figures "$count ron_op"]
        if {$ron <= 0} { gomatt::fail "device: on-resistance $ron at $count fingers is not positive" }
        dict set table $count ron $ron
        dict set table $count c_gate [dict get $figures "$count c_gate_$lower"]
        if {[dict exists $units $count]} { dict set table $count gate_units [dict get $units $count] }
        foreach hz $frequencies {
            set t [tag $hz]
            foreach figure {c_on c_off_dg c_off_ds c_off_sg g_on g_off_dg g_off_ds g_off_sg} {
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
    dict set fit frequencies $frequencies
    return $fit
}
