source [file join [file dirname [info script]] helpers.tcl]

# the two-bit design with a grid of port spirals
set port_design [dict merge [gomatt::design::read $cases/two_bit_search.tcl] {
    inductor_grid {{w 6.0 s 2.1 d 90.0 nr_r 2} {w 6.0 s 2.1 d 75.0 nr_r 2} {w 6.0 s 2.1 d 75.0 nr_r 3}}
    inductor_level_db 0.1 cutoff_ratio 3.0 substrate_ohm_cm 50.0
    floor_plan {row_width_um 370.0 row_height_um 100.0 column_um 16.0 lead_floor_um 0.0}
    area_um2 200000.0 area_margin 0.2
}]

proc kept_spirals {rows} {
    lmap row $rows {expr {[dict get $row verdict] eq "kept" ? [dict get $row spiral] : [continue]}}
}

test port-grid-order {kept spirals come by inductance, whatever the grid's order} -body {
    set forward [kept_spirals [gomatt::inductor::grid $port_design]]
    set backward [kept_spirals [gomatt::inductor::grid [dict replace $port_design inductor_grid [lreverse [dict get $port_design inductor_grid]]]]]
    list [expr {$forward eq $backward}] [lmap spiral $forward {format %s/%s [dict get $spiral d] [dict get $spiral nr_r]}]
} -result {1 {75.0/2 90.0/2 75.0/3}}

# The box of a spiral is (2 m + 2 column + row) by m, m its marker's square,
# where the row is lower than m. A row width that puts it 0.01 um past the
# 160000 um2 of a 20% margin drops it; 0.01 um short keeps it.
foreach {name step verdict} {past 0.01 dropped under -0.01 kept} {
    test port-area-$name "a spiral whose box is just $name the area margin is $verdict" -body {
        set spiral {w 6.0 s 2.1 d 90.0 nr_r 2}
        set marker [expr {2 * [gomatt::inductor::ind_apothem $spiral]}]
        set row [expr {160000.0 / $marker - 2 * $marker - 32.0 + $step}]
        set trial [dict replace $port_design inductor_grid [list $spiral] \
            floor_plan [list row_width_um $row row_height_um 100.0 column_um 16.0 lead_floor_um 0.0]]
        lindex [dict get [lindex [gomatt::inductor::grid $trial] 0] verdict] 0
    } -result "$verdict*" -match glob
}

test port-box-hand {box by hand: a 2-turn, w 6, d 90 spiral has a 178.2 um marker} -body {
    set box [gomatt::inductor::top_box {w 6.0 s 2.1 d 90.0 nr_r 2} {row_width_um 370.0 row_height_um 100.0 column_um 16.0 lead_floor_um 0.0}]
    format "%.1f %.1f %.1f" [dict get $box width_um] [dict get $box height_um] [dict get $box marker_um]
} -result {758.4 178.2 178.2}

# lifted: the lower lead's bottom at 89.1 - 1.05 - 6 = 82.05 um must clear
# 85 um, so the centre rises to 85 + 7.05 = 92.05 um and the top to 181.15 um
test port-box-lifted {a spiral whose lower lead falls under the floor is lifted by the difference} -body {
    set box [gomatt::inductor::top_box {w 6.0 s 2.1 d 90.0 nr_r 2} {row_width_um 370.0 row_height_um 100.0 column_um 16.0 lead_floor_um 85.0}]
    format "%.2f %.2f" [dict get $box width_um] [dict get $box height_um]
} -result {758.40 181.15}

test port-no-spiral {a grid of which nothing can be drawn fails, naming why} -body {
    set trial [dict replace $port_design inductor_grid {{w 6.0 s 2.1 d 50.0 nr_r 2} {w 1.0 s 2.1 d 90.0 nr_r 2}}]
    input_fault { gomatt::choose::run $trial [search_fits 5.0] }
} -match glob -result {port inductors: no spiral of inductor_grid can be drawn within the area margin (refused: port inductor d 50.0 um leaves no room*; refused: port inductor w 1.0 um is under*)}

test port-all-dropped {a grid whose every box breaks the area margin fails} -body {
    set trial [dict replace $port_design area_um2 50000.0]
    input_fault { gomatt::choose::run $trial [search_fits 5.0] }
} -match glob -result {port inductors: no spiral of inductor_grid can be drawn within the area margin (dropped: box*}

# The pick on made-up return losses by the grid's inductances (nH): 0.598
# misses the level of 11 dB by 0.2 dB, 0.737 by 0.05 dB, 1.276 by none.
proc fake_port_figures {stages fits design} {
    set nh [format %.3f [expr {[dict get $design port_values series_l] * 1e9}]]
    set worst [dict get {0.598 10.8 0.737 10.95 1.276 11.2 0.600 10.8 0.650 10.9} $nh]
    dict create worst $worst level 11.0 corner slow_hot tag 2g5
}

proc with_fake_figures {script} {
    rename gomatt::choose::port_figures gomatt::choose::real_port_figures
    rename fake_port_figures gomatt::choose::port_figures
    try {
        uplevel 1 $script
    } finally {
        rename gomatt::choose::port_figures fake_port_figures
        rename gomatt::choose::real_port_figures gomatt::choose::port_figures
    }
}

foreach {name order} {forward {0 1 2} backward {2 1 0}} {
    test port-pick-$name "the smallest spiral within the tolerance of the level is picked (grid $name)" -body {
        set grid [lmap index $order {lindex [dict get $port_design inductor_grid] $index}]
        set rows [gomatt::inductor::grid [dict replace $port_design inductor_grid $grid]]
        set spirals [lmap row $rows {expr {[dict get $row verdict] eq "kept" ? $row : [continue]}}]
        with_fake_figures {
            lassign [gomatt::choose::pick_spiral {} {} $port_design $spirals] chosen picked
        }
        list [dict get [lindex $spirals $chosen] spiral] [lmap row $picked {dict get $row reached}]
    } -result {{w 6.0 s 2.1 d 90.0 nr_r 2} {0 1 1}}
}

test port-pick-none {where none reaches the level, the greatest worst return loss is taken} -body {
    set spirals [lmap nh {0.600 0.650} {dict create spiral [list l $nh] values [dict create series_l [expr {$nh * 1e-9}]]}]
    with_fake_figures {
        lassign [gomatt::choose::pick_spiral {} {} [dict replace $port_design inductor_level_db 0.0] $spirals] chosen rows
    }
    list $chosen [lmap row $rows {dict get $row reached}]
} -result {1 {0 0}}

test port-capacitance-limit {with port inductors the ladder's ceiling replaces the budget} -body {
    set with [dict replace $port_design port_values {series_l 0.7e-9}]
    list [gomatt::choose::capacitance_limit $port_design] \
        [format %.4f [gomatt::choose::capacitance_limit $with]] \
        [format %.4f [expr {2.0 / (0.7e-9 * pow(2 * acos(-1) * 7.5e9, 2)) * 1e12}]]
} -result {0.8 1.2866 1.2866}

# ABCD from S at 50 ohm, for the line without its ports
proc abcd_of_s {s} {
    namespace eval ::gomatt::twoport {}
    lassign $s s11 s12 s21 s22
    set tp ::gomatt::twoport
    set one {1.0 0.0}
    set twice [${tp}::mul {2.0 0.0} $s21]
    set cross [${tp}::mul $s12 $s21]
    set a [${tp}::div [${tp}::add [${tp}::mul [${tp}::add $one $s11] [${tp}::sub $one $s22]] $cross] $twice]
    set b [${tp}::mul {50.0 0.0} [${tp}::div [${tp}::sub [${tp}::mul [${tp}::add $one $s11] [${tp}::add $one $s22]] $cross] $twice]]
    set c [${tp}::div [${tp}::sub [${tp}::mul [${tp}::sub $one $s11] [${tp}::sub $one $s22]] $cross] [${tp}::mul {50.0 0.0} $twice]]
    set d [${tp}::div [${tp}::add [${tp}::mul [${tp}::sub $one $s11] [${tp}::add $one $s22]] $cross] $twice]
    list $a $b $c $d
}

test port-cascade {code 0 with its inductors is the port spiral, the line and the port spiral} -body {
    set stages [list [ideal_stage pi 1] [ideal_stage pi 2]]
    set values [lindex [gomatt::inductor::build {{w 6.0 s 2.1 d 90.0 nr_r 2}} [gomatt::inductor::stack] 50.0 {0.5e9 1.5e9 2.5e9}] 0 1]
    set with [dict replace $port_design port_values $values]
    set plain [lindex [gomatt::choose::code_s $stages [ideal_fit] 2g5 $port_design] 0]
    set line [lindex [gomatt::choose::code_s $stages [ideal_fit] 2g5 $with] 0]
    set port [gomatt::inductor::abcd $values 2.5e9]
    set hand [gomatt::twoport::to_s [gomatt::twoport::cascade $port [abcd_of_s $plain] $port] 50]
    set misses 0
    foreach got $line want $hand {
        if {hypot([lindex $got 0] - [lindex $want 0], [lindex $got 1] - [lindex $want 1]) > 1e-9} { incr misses }
    }
    list $misses [expr {hypot([lindex $plain 2 0] - [lindex $line 2 0], [lindex $plain 2 1] - [lindex $line 2 1]) > 0.05}]
} -result {0 1}


proc port_design_file {name lines} {
    set text [gomatt::read_text $::cases/two_bit_search.tcl design]
    makeFile "$text\n[join $lines \n]\n" $name
}

foreach {name lines message} {
    garbled {{set inductor_grid {{w 6.0 s 2.1 d 90.0}}} {set inductor_level_db 0.1} {set cutoff_ratio 3} {set area_um2 2e5} {set area_margin 0.2}}
        {*inductor_grid entry 'w 6.0 s 2.1 d 90.0' does not give exactly w, s, d and nr_r}
    empty {{set inductor_grid {}} {set inductor_level_db 0.1} {set cutoff_ratio 3} {set area_um2 2e5} {set area_margin 0.2}}
        {*inductor_grid '' is not a list of spirals}
    negative-level {{set inductor_grid {{w 6.0 s 2.1 d 90.0 nr_r 2}}} {set inductor_level_db -0.1} {set cutoff_ratio 3} {set area_um2 2e5} {set area_margin 0.2}}
        {*inductor_level_db '-0.1' is not a number of 0 or more}
    no-ratio {{set inductor_grid {{w 6.0 s 2.1 d 90.0 nr_r 2}}} {set inductor_level_db 0.1} {set area_um2 2e5} {set area_margin 0.2}}
        {*lacks 'cutoff_ratio', which inductor_grid needs}
} {
    test port-design-$name "a design with a $name port grid fails" -body {
        set path [port_design_file port_$name.tcl $lines]
        set fault [input_fault { gomatt::design::read $path }]
        file delete $path
        set fault
    } -match glob -result $message
}


# 0.9 pF on the line: the ceiling at 7.5 GHz is 1.22 pF at 0.737 nH and
# 0.71 pF at 1.276 nH, so the largest spiral, the only one that reaches its
# level here, is over it, and the greatest worst return loss under the
# ceiling is taken
proc fake_ceiling_figures {stages fits design} {
    set nh [format %.3f [expr {[dict get $design port_values series_l] * 1e9}]]
    dict create worst [dict get {0.598 10.5 0.737 10.7 1.276 11.2} $nh] level 11.2 corner slow_hot tag 2g5
}

test port-pick-ceiling {a spiral whose ceiling is under the line's capacitance is not taken} -body {
    rename gomatt::choose::port_figures gomatt::choose::real_port_figures
    rename fake_ceiling_figures gomatt::choose::port_figures
    rename gomatt::choose::inventory gomatt::choose::real_inventory
    proc gomatt::choose::inventory {stages fit design} { dict create total_pf 0.9 }
    try {
        set rows [gomatt::inductor::grid $port_design]
        set spirals [lmap row $rows {expr {[dict get $row verdict] eq "kept" ? $row : [continue]}}]
        lassign [gomatt::choose::pick_spiral {stage} [dict create slow_hot {}] $port_design $spirals] chosen picked
    } finally {
        rename gomatt::choose::inventory {}
        rename gomatt::choose::real_inventory gomatt::choose::inventory
        rename gomatt::choose::port_figures fake_ceiling_figures
        rename gomatt::choose::real_port_figures gomatt::choose::port_figures
    }
    list [dict get [lindex $spirals $chosen] spiral] [lmap row $picked {dict get $row held}] [lmap row $picked {dict get $row reached}]
} -result {{w 6.0 s 2.1 d 90.0 nr_r 2} {1 1 0} {0 0 0}}

cleanupTests
