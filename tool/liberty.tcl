# Liberty leakage of named cells, read strictly
namespace eval gomatt::liberty {
    variable power_units {fW 1e-15 pW 1e-12 nW 1e-9 uW 1e-6 mW 1e-3 W 1.0}
}

# one library attribute, exactly once
proc gomatt::liberty::attribute {text path name} {
    set pattern "(?:^|\[;\{\n\])\\s*${name}\\s*:\\s*(\[^;\n\]*);"
    set found [regexp -all -inline $pattern $text]
    if {![llength $found]} { gomatt::fail "liberty file $path has no $name line" }
    if {[llength $found] > 2} { gomatt::fail "liberty file $path has more than one $name line" }
    string trim [lindex $found 1] "\" \t"
}

# body of a group from its opening brace, by brace count
proc gomatt::liberty::group_body {text open path what} {
    set depth 0
    set position $open
    while {[regexp -indices -start $position {[{}]} $text match]} {
        set position [lindex $match 0]
        if {[string index $text $position] eq "\{"} { incr depth } else { incr depth -1 }
        if {$depth == 0} { return [string range $text [expr {$open + 1}] [expr {$position - 1}]] }
        incr position
    }
    gomatt::fail "liberty file $path: $what is not closed"
}

# Leakage of each cell as a dict: nom_voltage (V), unit (W) and cells, each
# a list of {when value} in the file's unit
proc gomatt::liberty::read {path cells} {
    variable power_units
    set text [gomatt::read_text $path "liberty file"]
    regsub -all {/\*.*?\*/} $text " " text

    set unit [attribute $text $path leakage_power_unit]
    if {![regexp {^([0-9.eE+-]+)(fW|pW|nW|uW|mW|W)$} $unit -> scale prefix] || ![gomatt::is_finite $scale] || $scale <= 0} {
        gomatt::fail "liberty file $path: leakage_power_unit '$unit' is not a power unit"
    }
    set voltage [attribute $text $path nom_voltage]
    if {![gomatt::is_finite $voltage] || $voltage <= 0} {
        gomatt::fail "liberty file $path: nom_voltage '$voltage' is not a positive number"
    }
    set result [dict create nom_voltage $voltage unit [expr {$scale * [dict get $power_units $prefix]}] cells {}]

    foreach cell $cells {
        regsub -all {\W} $cell {\\&} quoted
        set starts [regexp -all -indices -inline "\\mcell\\s*\\(\\s*\"?$quoted\"?\\s*\\)\\s*\\\{" $text]
        if {![llength $starts]} { gomatt::fail "liberty file $path has no cell $cell" }
        if {[llength $starts] > 1} { gomatt::fail "liberty file $path has cell $cell more than once" }
        set body [group_body $text [lindex $starts 0 1] $path "cell $cell"]

        set groups {}
        foreach {match inside} [regexp -all -inline {\mleakage_power\s*\(\s*\)\s*\{([^{}]*)\}} $body] {
            set attributes [dict create]
            foreach statement [split $inside ";"] {
                if {[string trim $statement] eq ""} continue
                if {![regexp {^\s*(\w+)\s*:\s*(.*?)\s*$} $statement -> name value]} {
                    gomatt::fail "liberty file $path: cell $cell has a garbled leakage line '[string trim $statement]'"
                }
                dict set attributes $name [string trim $value \"]
            }
            foreach name {value when} {
                if {![dict exists $attributes $name]} {
                    gomatt::fail "liberty file $path: cell $cell has a leakage group without '$name'"
                }
            }
            set value [dict get $attributes value]
            if {![gomatt::is_finite $value] || $value < 0} {
                gomatt::fail "liberty file $path: cell $cell leakage value '$value' is not a number of 0 or more"
            }
            lappend groups [list [dict get $attributes when] $value]
        }
        if {![llength $groups]} { gomatt::fail "liberty file $path: cell $cell has no leakage_power group" }
        dict set result cells $cell $groups
    }
    return $result
}

# truth of a when condition, pins given as a dict of 0 and 1
# Only !, * or &, + or |, ^ and parentheses are read, and every pin must be given.
proc gomatt::liberty::holds {condition pins} {
    set expression ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\S} $condition] {
        switch -regexp -- $token {
            {^[A-Za-z_]} {
                if {![dict exists $pins $token]} { gomatt::fail "liberty: when '$condition' names pin $token, which is not driven" }
                append expression [dict get $pins $token]
            }
            {^[*&]$} { append expression " && " }
            {^[+|]$} { append expression " || " }
            {^\^$} { append expression " ^ " }
            {^[!()]$} { append expression $token }
            default { gomatt::fail "liberty: when '$condition' has '$token', which is not read" }
        }
    }
    if {[catch {expr $expression} truth]} { gomatt::fail "liberty: when '$condition' is garbled" }
    expr {$truth ? 1 : 0}
}

# leakage of one cell in one input state, in the file's unit
proc gomatt::liberty::leakage {library cell pins} {
    set matched {}
    foreach group [dict get $library cells $cell] {
        lassign $group condition value
        if {[holds $condition $pins]} { lappend matched $value }
    }
    set state [join [lmap {pin level} $pins {format %s=%s $pin $level}] " "]
    if {![llength $matched]} { gomatt::fail "liberty: no leakage group of $cell matches $state" }
    if {[llength $matched] > 1} { gomatt::fail "liberty: more than one leakage group of $cell matches $state" }
    lindex $matched 0
}
