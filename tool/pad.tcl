namespace eval gomatt::pad {
    variable types {pi tee bridged_t}
}

proc gomatt::pad::check_loss {bit loss} {
    if {![gomatt::is_finite $loss] || $loss <= 0} {
        gomatt::fail "bit $bit: loss '$loss' is not a finite number of dB above 0"
    }
}

proc gomatt::pad::check_z0 {z0} {
    if {![gomatt::is_finite $z0] || $z0 <= 0} {
        gomatt::fail "impedance '$z0' is not a positive number of ohms"
    }
}

# Ideal resistor values in ohms for a matched pad of loss dB
proc gomatt::pad::values {type loss z0 {bit ?}} {
    variable types
    check_loss $bit $loss
    check_z0 $z0
    set k [expr {pow(10.0, $loss / 20.0)}]
    switch -- $type {
        pi {
            return [dict create \
                r_shunt  [expr {$z0 * ($k + 1) / ($k - 1)}] \
                r_series [expr {$z0 * ($k * $k - 1) / (2 * $k)}]]
        }
        tee {
            return [dict create \
                r_series [expr {$z0 * ($k - 1) / ($k + 1)}] \
                r_shunt  [expr {2 * $z0 * $k / ($k * $k - 1)}]]
        }
        bridged_t {
            return [dict create \
                r_bridge [expr {$z0 * ($k - 1)}] \
                r_shunt  [expr {$z0 / ($k - 1)}] \
                r_arm    [expr {double($z0)}]]
        }
        default {
            gomatt::fail "bit $bit: pad '$type' is not one of [join $types {, }]"
        }
    }
}

# A value is buildable when whole groups of at most max_units rppd units reach it
proc gomatt::pad::check_buildable {bit name value unit_ohm max_units} {
    set least [expr {double($unit_ohm) / $max_units}]
    set most [expr {double($unit_ohm) * $max_units}]
    if {$value < $least || $value > $most} {
        gomatt::fail [format "bit %s: %s of %.4g ohm is outside what %d rppd units of %.4g ohm can build (%.4g to %.4g ohm)" \
            $bit $name $value $max_units $unit_ohm $least $most]
    }
}

proc gomatt::pad::check_pad {bit type loss z0 unit_ohm max_units} {
    set values [values $type $loss $z0 $bit]
    dict for {name value} $values {
        check_buildable $bit $name $value $unit_ohm $max_units
    }
    return $values
}
