namespace eval gomatt::design {
    variable required {
        kit z0 bits band_hz finger_um length_um end_diffusion_um shared_diffusion_um
        gate_isolation gate_time_constants settling_ns threshold_v max_fingers rppd_w_um rppd_l_um bias_w_um bias_l_um max_units
        layout_factor stage_wiring pad_wiring pads ksw_grid series_fingers_grid search_candidates order_corners budget_corners
        insertion_loss_db return_loss_db state_error_db mismatch_allowance_db
        extraction_pf capacitance_pf stage_error_db stage_return_loss_db stage_capacitance_pf override
    }
    variable positive {
        z0 finger_um length_um end_diffusion_um shared_diffusion_um gate_isolation gate_time_constants settling_ns threshold_v
        rppd_w_um rppd_l_um bias_w_um bias_l_um max_units max_fingers search_candidates
        insertion_loss_db return_loss_db state_error_db extraction_pf capacitance_pf
        stage_return_loss_db
    }
    # settings only some commands read, each checked where it is read
    variable optional {decoder_liberty}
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
    set wiring [dict get $design stage_wiring]
    if {[catch {dict size $wiring}] || [lsort [dict keys $wiring]] ne {port_ff port_ohm}} {
        gomatt::fail "design file $path: stage_wiring '$wiring' does not give exactly port_ohm and port_ff"
    }
    dict for {name value} $wiring {
        if {![gomatt::is_finite $value] || $value < 0} {
            gomatt::fail "design file $path: stage_wiring $name '$value' is not a number of 0 or more"
        }
    }
    set wiring [dict get $design pad_wiring]
    if {[catch {dict size $wiring}] || [lsort [dict keys $wiring]] ne {series_chain_ohm shunt_arm_ohm}} {
        gomatt::fail "design file $path: pad_wiring '$wiring' does not give exactly series_chain_ohm and shunt_arm_ohm"
    }
    dict for {name value} $wiring {
        if {![gomatt::is_finite $value] || $value < 0} {
            gomatt::fail "design file $path: pad_wiring $name '$value' is not a number of 0 or more"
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
        bias_w_um [dict get $design bias_w_um] bias_l_um [dict get $design bias_l_um]
}
