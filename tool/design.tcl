namespace eval gomatt::design {
    variable required {
        kit z0 bits band_hz finger_um length_um end_diffusion_um shared_diffusion_um
        gate_isolation gate_time_constants settling_ns threshold_v max_fingers rppd_w_um rppd_l_um bias_w_um bias_l_um max_units
        layout_factor stage_wiring pad_wiring pads ksw_grid series_fingers_grid search_candidates order_corners budget_corners
        insertion_loss_db return_loss_db state_error_db mismatch_allowance_db
        extraction_pf vss_return_ohm capacitance_pf stage_error_db stage_return_loss_db stage_capacitance_pf override
    }
    variable positive {
        z0 finger_um length_um end_diffusion_um shared_diffusion_um gate_isolation gate_time_constants settling_ns threshold_v
        rppd_w_um rppd_l_um bias_w_um bias_l_um max_units max_fingers search_candidates
        insertion_loss_db return_loss_db state_error_db extraction_pf capacitance_pf
        stage_return_loss_db
    }
    # settings only some commands read, each checked where it is read
    variable optional {decoder_liberty port_inductor substrate_ohm_cm substrate_um inductor_grid inductor_level_db cutoff_ratio floor_plan area_um2 area_margin}
}

# design file: set commands, read in a safe interpreter
proc gomatt::design::read {path} {
    variable required
    variable positive
    variable optional
    if {![file readable $path]} { gomatt::fail "design file $path cannot be read" }
    set file [open $path]
    set text [::read $file]
    close $file

    set sandbox [interp create -safe]
    try {
        set built_in [$sandbox eval {info vars}]
        if {[catch {$sandbox eval $text} message]} {
            gomatt::fail "design file $path: $message"
        }
        set design [dict create]
        foreach name [$sandbox eval {info vars}] {
            if {$name in $built_in} continue
            if {$name ni $required && $name ni $optional} {
                gomatt::fail "design file $path: '$name' is not a design setting"
            }
            dict set design $name [$sandbox eval [list set $name]]
        }
    } finally {
        interp delete $sandbox
    }

    foreach name $required {
        if {![dict exists $design $name]} { gomatt::fail "design file $path lacks '$name'" }
    }
    gomatt::check_kit [dict get $design kit]
    gomatt::pad::check_z0 [dict get $design z0]
    foreach name $positive {
        set value [dict get $design $name]
        if {![gomatt::is_finite $value] || $value <= 0} {
            gomatt::fail "design file $path: $name '$value' is not a positive number"
        }
    }
    set index 0
    foreach bit [dict get $design bits] {
        gomatt::pad::check_loss $index $bit
        incr index
    }
    set factors [dict get $design layout_factor]
    if {[catch {dict size $factors}] || [lsort [dict keys $factors]] ne {c_off_dg c_off_ds c_on ron}} {
        gomatt::fail "design file $path: layout_factor '$factors' does not give exactly c_on, c_off_dg, c_off_ds and ron"
    }
    dict for {name value} $factors {
        if {![gomatt::is_finite $value] || $value <= 0} {
            gomatt::fail "design file $path: layout_factor $name '$value' is not a positive number"
        }
    }
    check_numbers $path stage_wiring [dict get $design stage_wiring] {port_ohm port_ff} 0
    check_numbers $path pad_wiring [dict get $design pad_wiring] {series_chain_ohm shunt_arm_ohm} 0
    set return [dict get $design vss_return_ohm]
    if {![gomatt::is_finite $return] || $return < 0} {
        gomatt::fail "design file $path: vss_return_ohm '$return' is not a number of 0 or more"
    }
    check_band [dict get $design band_hz] $path
    if {[dict exists $design inductor_grid]} {
        set grid [dict get $design inductor_grid]
        if {[catch {llength $grid}] || ![llength $grid]} {
            gomatt::fail "design file $path: inductor_grid '$grid' is not a list of spirals"
        }
        foreach spiral $grid {
            if {[catch {dict size $spiral}] || [lsort [dict keys $spiral]] ne {d nr_r s w}} {
                gomatt::fail "design file $path: inductor_grid entry '$spiral' does not give exactly w, s, d and nr_r"
            }
        }
        foreach {name least} {inductor_level_db 0 cutoff_ratio 1e-300 area_um2 1e-300 area_margin 0} {
            if {![dict exists $design $name]} { gomatt::fail "design file $path lacks '$name', which inductor_grid needs" }
            set value [dict get $design $name]
            if {![gomatt::is_finite $value] || $value < $least} {
                gomatt::fail "design file $path: $name '$value' is not a [expr {$least > 0 ? "positive number" : "number of 0 or more"}]"
            }
        }
    }
    if {[dict exists $design port_inductor]} {
        if {[catch {gomatt::inductor::check [dict get $design port_inductor]} message]} {
            gomatt::fail "design file $path: $message"
        }
    }
    foreach name {max_units max_fingers search_candidates} {
        set value [dict get $design $name]
        if {![string is integer -strict $value]} {
            gomatt::fail "design file $path: $name '$value' is not a whole number"
        }
    }
    return $design
}

# a dict of exactly the given keys, each a finite number of at least least
proc gomatt::design::check_numbers {path name value keys least} {
    if {[catch {dict size $value}] || [lsort [dict keys $value]] ne [lsort $keys]} {
        gomatt::fail "design file $path: $name '$value' does not give exactly [join [lrange $keys 0 end-1] {, }] and [lindex $keys end]"
    }
    dict for {key number} $value {
        if {![gomatt::is_finite $number] || $number < $least} {
            gomatt::fail "design file $path: $name $key '$number' is not a number of $least or more"
        }
    }
}

proc gomatt::design::check_band {band path} {
    if {[catch {llength $band} count] || $count != 2} {
        gomatt::fail "design file $path: band_hz '$band' is not two frequencies"
    }
    lassign $band start stop
    foreach edge [list $start $stop] {
        if {![gomatt::is_finite $edge] || $edge <= 0} {
            gomatt::fail "design file $path: band_hz '$band' has '$edge', which is not a positive frequency"
        }
    }
    if {$start >= $stop} {
        gomatt::fail "design file $path: band_hz '$band' does not start below its stop"
    }
}

# lower edge, centre and upper edge of the band, Hz
proc gomatt::design::frequencies {design} {
    lassign [dict get $design band_hz] start stop
    set start [expr {double($start)}]
    set stop [expr {double($stop)}]
    list $start [expr {($start + $stop) / 2}] $stop
}

proc gomatt::design::tags {design} {
    lmap hz [frequencies $design] {gomatt::device::tag $hz}
}

proc gomatt::design::ghz {hz} { format %g [expr {$hz / 1e9}] }

# the band's frequencies in words, as "0.5, 1.5 and 2.5 GHz"
proc gomatt::design::band_words {design} {
    set values [lmap hz [frequencies $design] {ghz $hz}]
    return "[join [lrange $values 0 end-1] {, }] and [lindex $values end] GHz"
}

proc gomatt::design::lower_tag {design} { lindex [tags $design] 0 }
proc gomatt::design::centre_tag {design} { lindex [tags $design] 1 }
proc gomatt::design::upper_tag {design} { lindex [tags $design] end }

# sweep set-up, every finger count from 1 up
proc gomatt::design::sweep_setup {design} {
    set fingers {}
    for {set count 1} {$count <= [dict get $design max_fingers]} {incr count} { lappend fingers $count }
    dict create \
        finger_um [dict get $design finger_um] length_um [dict get $design length_um] \
        gate_units 1 unit_ohm 10000 unit_farad 0 fingers $fingers \
        end_diffusion_um [dict get $design end_diffusion_um] \
        shared_diffusion_um [dict get $design shared_diffusion_um] \
        rppd_w_um [dict get $design rppd_w_um] rppd_l_um [dict get $design rppd_l_um] \
        bias_w_um [dict get $design bias_w_um] bias_l_um [dict get $design bias_l_um] \
        frequencies [frequencies $design]
}
