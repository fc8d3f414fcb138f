# Port inductor: drawn geometry of a symmetric octagonal spiral on TopMetal2
# with TopMetal1 underpasses, both leads leaving the outer turn at the bottom

namespace eval gomatt::inductor {
    variable grid 0.005
    # kit rules the spiral is drawn to (um): TopMetal2 width and space, TopVia2
    # size, space and the enclosure we keep inside both metals
    variable least_w 2.0
    variable least_s 2.1
    variable via_size 0.9
    variable via_space 1.06
    variable via_margin 1.0
    # IND marker and keep-out beyond the outer turn, lead stub past the marker
    variable clearance 30.0
    variable lead_past 1.0
}

# on the grid as the nearest double to a whole number of nanometres
proc gomatt::inductor::snap {value} {
    variable grid
    expr {round(round($value / $grid) * $grid * 1000) / 1000.0}
}

proc gomatt::inductor::snap_up {value} {
    variable grid
    expr {round(ceil($value / $grid - 1e-9) * $grid * 1000) / 1000.0}
}

proc gomatt::inductor::check {spiral} {
    variable least_w
    variable least_s
    variable grid
    if {[catch {dict size $spiral}] || [lsort [dict keys $spiral]] ne {d nr_r s w}} {
        gomatt::fail "port inductor '$spiral' does not give exactly w, s, d and nr_r"
    }
    dict with spiral {}
    foreach name {w s d} {
        set value [set $name]
        if {![gomatt::is_finite $value] || $value <= 0} {
            gomatt::fail "port inductor $name '$value' is not a positive number"
        }
        if {abs($value / $grid - round($value / $grid)) > 1e-6} {
            gomatt::fail "port inductor $name '$value' is not on the ${grid} um grid"
        }
    }
    if {![string is integer -strict $nr_r] || $nr_r < 2} {
        gomatt::fail "port inductor nr_r '$nr_r' is not a whole number of turns of 2 or more"
    }
    if {$w < $least_w} { gomatt::fail "port inductor w $w um is under TopMetal2's least width of $least_w um" }
    if {$s < $least_s} { gomatt::fail "port inductor s $s um is under the least space of $least_s um" }
    set least_d [least_d $w $s]
    if {$d < $least_d} {
        gomatt::fail "port inductor d $d um leaves no room for the crossing in the inner turn (least d [format %.2f $least_d] um at w $w and s $s)"
    }
}

# the crossing's sizes: band length along a flat, its height, the stub gap and the via pad
proc gomatt::inductor::crossing {w s} {
    variable grid
    variable via_size
    variable via_space
    variable via_margin
    set height [expr {2 * $w + $s}]
    set length [snap_up [expr {$w * sqrt(2)}]]
    # half of height + length must sit on the grid
    if {abs(fmod(($height + $length) / $grid, 2)) > 0.5} { set length [expr {$length + $grid}] }
    set reach [expr {($height + $length) / 2}]
    set gap [expr {[snap_up [expr {$s * sqrt(2) + $length / 2 - $s / 2}]] + $grid}]
    set pad [snap_up [expr {2 * $via_margin + 3 * $via_size + 2 * $via_space}]]
    dict create height $height length $length reach $reach gap $gap pad $pad
}

# the inner turn's flat must hold the band and the via pad
proc gomatt::inductor::least_d {w s} {
    set sizes [crossing $w $s]
    dict with sizes {}
    expr {2 * max($reach, $gap + $pad) / (sqrt(2) - 1)}
}

# inner and outer edge apothems of turn k
proc gomatt::inductor::edges {spiral k} {
    dict with spiral {}
    set inner [snap [expr {$d / 2.0 + $k * ($w + $s)}]]
    list $inner [snap [expr {$inner + $w}]]
}

# half-length of an octagon's flat at apothem a, with its diagonals on the grid
proc gomatt::inductor::flat {apothem} {
    expr {[snap [expr {$apothem * sqrt(2)}]] - $apothem}
}

proc gomatt::inductor::octagon {apothem} {
    set f [flat $apothem]
    set a $apothem
    list [expr {-$f}] $a $f $a $a $f $a [expr {-$f}] $f [expr {-$a}] [expr {-$f}] [expr {-$a}] \
        [expr {-$a}] [expr {-$f}] [expr {-$a}] $f
}

# corners of an octagon clockwise from the right end of its top flat
proc gomatt::inductor::corners {apothem} {
    set f [flat $apothem]
    set a $apothem
    list [list $f $a] [list $a $f] [list $a [expr {-$f}]] [list $f [expr {-$a}]] \
        [list [expr {-$f}] [expr {-$a}]] [list [expr {-$a}] [expr {-$f}]] [list [expr {-$a}] $f] [list [expr {-$f}] $a]
}

# clockwise position of a point on the top (0) or bottom (4) flat, in corner steps
proc gomatt::inductor::station {side x apothem} {
    set f [flat $apothem]
    if {$side eq "top"} {
        expr {7 + ($x + $f) / (2 * $f)}
    } else {
        expr {3 + ($f - $x) / (2 * $f)}
    }
}

# one edge of a ring arc, clockwise from one flat point to another
proc gomatt::inductor::edge_points {apothem from to} {
    lassign $from from_side from_x
    lassign $to to_side to_x
    set y_from [expr {$from_side eq "top" ? $apothem : -$apothem}]
    set y_to [expr {$to_side eq "top" ? $apothem : -$apothem}]
    set start [station $from_side $from_x $apothem]
    set stop [station $to_side $to_x $apothem]
    if {$stop <= $start} { set stop [expr {$stop + 8}] }
    set points [list $from_x $y_from]
    set all [corners $apothem]
    for {set step [expr {int(floor($start)) + 1}]} {$step < $stop} {incr step} {
        lappend points {*}[lindex $all [expr {$step % 8}]]
    }
    lappend points $to_x $y_to
}

# metal of turn k from one cut to the next, clockwise
proc gomatt::inductor::arc {spiral k from to} {
    lassign [edges $spiral $k] inner outer
    set outside [edge_points $outer $from $to]
    set inside [edge_points $inner $from $to]
    set points $outside
    foreach {x y} [lreverse $inside] { lappend points $y $x }
    return $points
}

proc gomatt::inductor::rotate {points} {
    lmap value $points {expr {-$value}}
}

proc gomatt::inductor::box {x0 y0 x1 y1} {
    list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1
}

# TopVia2 squares filling a pad with the margin kept on every side
proc gomatt::inductor::vias {x0 y0 x1 y1} {
    variable via_size
    variable via_space
    variable via_margin
    set pitch [expr {$via_size + $via_space}]
    set columns [expr {int(floor(($x1 - $x0 - 2 * $via_margin + $via_space) / $pitch + 1e-9))}]
    set rows [expr {int(floor(($y1 - $y0 - 2 * $via_margin + $via_space) / $pitch + 1e-9))}]
    set left [snap [expr {($x0 + $x1 - $columns * $pitch + $via_space) / 2}]]
    set bottom [snap [expr {($y0 + $y1 - $rows * $pitch + $via_space) / 2}]]
    set squares {}
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            set x [expr {$left + $column * $pitch}]
            set y [expr {$bottom + $row * $pitch}]
            lappend squares [box $x $y [expr {$x + $via_size}] [expr {$y + $via_size}]]
        }
    }
    return $squares
}

# The spiral's polygons, pins and centreline. Turn 0 is the innermost. The
# path goes in from LA on the outer turn's left half, changes turn at each
# crossing on TopMetal2 and comes back out over the TopMetal1 underpasses.
proc gomatt::inductor::geometry {spiral} {
    variable clearance
    variable lead_past
    check $spiral
    dict with spiral {}
    set turns $nr_r
    set sizes [crossing $w $s]
    dict with sizes {}

    # crossing between turn j and j-1: at the top where (turns-1-j) is even
    set cuts [dict create]
    for {set k 0} {$k < $turns} {incr k} { dict set cuts $k {} }
    dict lappend cuts [expr {$turns - 1}] [list bottom [expr {-$s / 2.0}] [expr {$s / 2.0}]]
    set sites {}
    for {set j [expr {$turns - 1}]} {$j >= 1} {incr j -1} {
        set side [expr {($turns - 1 - $j) % 2 == 0 ? "top" : "bottom"}]
        lappend sites [list $j $side]
        if {$side eq "top"} {
            dict lappend cuts $j [list top 0.0 $gap]
            dict lappend cuts [expr {$j - 1}] [list top [expr {-$gap}] 0.0]
        } else {
            dict lappend cuts $j [list bottom [expr {-$gap}] 0.0]
            dict lappend cuts [expr {$j - 1}] [list bottom 0.0 $gap]
        }
    }

    set metal2 {}
    set metal1 {}
    set via2 {}

    # each turn between its cuts, clockwise; a cut on the top flat runs left to
    # right, so an arc starts at a cut's right end and stops at the next's left
    for {set k 0} {$k < $turns} {incr k} {
        lassign [edges $spiral $k] inner outer
        set ordered [lsort -real -index 0 [lmap cut [dict get $cuts $k] {
            lassign $cut side x0 x1
            list [station $side [expr {$side eq "top" ? $x0 : $x1}] $inner] $cut
        }]]
        set count [llength $ordered]
        for {set index 0} {$index < $count} {incr index} {
            lassign [lindex $ordered $index 1] side x0 x1
            lassign [lindex $ordered [expr {($index + 1) % $count}] 1] next_side next_x0 next_x1
            set from [list $side [expr {$side eq "top" ? $x1 : $x0}]]
            set to [list $next_side [expr {$next_side eq "top" ? $next_x0 : $next_x1}]]
            lappend metal2 [arc $spiral $k $from $to]
        }
    }

    # crossings, drawn at the top and turned half round for the bottom
    foreach site $sites {
        lassign $site j side
        lassign [edges $spiral $j] outer_inner outer_outer
        lassign [edges $spiral [expr {$j - 1}]] inner_inner inner_outer
        set top $outer_outer
        set low $inner_inner
        set band2 [list [expr {-$reach}] $top [expr {-$reach + $length}] $top \
            [expr {$reach}] $low [expr {$reach - $length}] $low]
        # the underpass with its two via pads as one polygon, so that no acute
        # corner is left where the band meets a pad
        set right [expr {$gap + $pad}]
        set band1 [list [expr {-$right}] $low [expr {-$reach + $length}] $low \
            [expr {-$reach + $length + $height - $w}] [expr {$top - $w}] $right [expr {$top - $w}] \
            $right $top [expr {$reach - $length}] $top \
            [expr {$reach - $length - $height + $w}] [expr {$low + $w}] [expr {-$right}] [expr {$low + $w}]]
        set pad_outer [box $gap $outer_inner [expr {$gap + $pad}] $outer_outer]
        set pad_inner [box [expr {-$gap - $pad}] $inner_inner [expr {-$gap}] $inner_outer]
        set squares [concat [vias {*}[lmap i {0 1 4 5} {lindex $pad_outer $i}]] \
            [vias {*}[lmap i {0 1 4 5} {lindex $pad_inner $i}]]]
        if {$side eq "bottom"} {
            set band2 [rotate $band2]
            set band1 [rotate $band1]
            set pad_outer [rotate $pad_outer]
            set pad_inner [rotate $pad_inner]
            set squares [lmap square $squares {rotate $square}]
        }
        lappend metal2 $band2
        lappend metal1 $band1
        lappend via2 {*}$squares
    }

    # leads from the outer turn's bottom out past the marker
    lassign [edges $spiral [expr {$turns - 1}]] last_inner last_outer
    set marker [snap [expr {$last_outer + $clearance}]]
    set lead_end [expr {-$marker - $lead_past}]
    set half_gap [expr {$s / 2.0}]
    set lead_la [box [expr {-$half_gap - $w}] $lead_end [expr {-$half_gap}] [expr {-$last_inner}]]
    set lead_lb [box $half_gap $lead_end [expr {$half_gap + $w}] [expr {-$last_inner}]]
    lappend metal2 $lead_la $lead_lb
    set pins {}
    foreach {name x0} [list LA [expr {-$half_gap - $w}] LB $half_gap] {
        lappend pins [dict create name $name layer TopMetal2 \
            box [list $x0 $lead_end [expr {$x0 + $w}] [expr {$lead_end + 2 * $lead_past}]]]
    }

    set outline [octagon $marker]
    set polygons [dict create TopMetal2 $metal2 TopMetal1 $metal1 TopVia2 $via2 IND [list $outline]]
    foreach layer {PWell.block Activ.nofill GatPoly.nofill Metal1.nofill Metal2.nofill Metal3.nofill
                   Metal4.nofill Metal5.nofill TopMetal1.nofill TopMetal2.nofill} {
        dict set polygons $layer [list $outline]
    }

    dict create polygons $polygons pins $pins path [centreline $spiral $sites $lead_end] \
        outer_apothem $last_outer ind_apothem $marker vias_per_crossing [expr {[llength $via2] / (2 * [llength $sites])}]
}

# centreline of turn k clockwise between two flat points, as corner points
proc gomatt::inductor::centre_points {spiral k from to} {
    lassign [edges $spiral $k] inner outer
    set apothem [expr {($inner + $outer) / 2.0}]
    edge_points $apothem $from $to
}

# The current's path from LA to LB as straight segments. Each turn is walked
# from crossing to crossing at its centre apothem; a crossing is a diagonal
# from one turn's centreline to the next's.
proc gomatt::inductor::centreline {spiral sites lead_end} {
    dict with spiral {}
    set turns $nr_r
    set sizes [crossing $w $s]
    dict with sizes {}
    set half_gap [expr {$s / 2.0}]
    set half_pitch [expr {($w + $s) / 2.0}]
    set lead_x [expr {-$half_gap - $w / 2.0}]
    lassign [edges $spiral [expr {$turns - 1}]] last_inner last_outer
    set last_centre [expr {($last_inner + $last_outer) / 2.0}]

    # crossing site by outer turn
    set site_of [dict create]
    foreach site $sites { dict set site_of {*}$site }

    set points [list [list TopMetal2 $lead_x $lead_end] [list TopMetal2 $lead_x [expr {-$last_centre}]]]
    set segments {}
    set k [expr {$turns - 1}]
    set from [list bottom $lead_x]

    # inward on TopMetal2: each turn clockwise to its crossing with the next
    while {$k >= 1} {
        set side [dict get $site_of $k]
        set to [list $side [expr {$side eq "top" ? -$half_pitch : $half_pitch}]]
        foreach {x y} [lrange [centre_points $spiral $k $from $to] 2 end] {
            lappend points [list TopMetal2 $x $y]
        }
        # the band lands on turn k-1 mirrored about the centre
        set from [list $side [expr {$side eq "top" ? $half_pitch : -$half_pitch}]]
        lassign [edges $spiral [expr {$k - 1}]] inner outer
        set y [expr {($inner + $outer) / 2.0 * ($side eq "top" ? 1 : -1)}]
        lappend points [list TopMetal2 [lindex $from 1] $y]
        incr k -1
    }

    # round the inner turn back to the side it came in
    set side [dict get $site_of 1]
    set to [list $side [expr {$side eq "top" ? -$gap - $pad / 2.0 : $gap + $pad / 2.0}]]
    foreach {x y} [lrange [centre_points $spiral 0 $from $to] 2 end] {
        lappend points [list TopMetal2 $x $y]
    }

    # outward: under each crossing on TopMetal1, then clockwise on the next turn out
    for {set k 1} {$k < $turns} {incr k} {
        set side [dict get $site_of $k]
        set sign [expr {$side eq "top" ? 1 : -1}]
        lassign [edges $spiral $k] inner outer
        set centre [expr {($inner + $outer) / 2.0}]
        set landing [expr {$sign * ($gap + $pad / 2.0)}]
        lassign [lindex $points end] layer x y
        lappend points [list TopVia2 $x $y] [list TopMetal1 $x $y] \
            [list TopMetal1 [expr {-$sign * $half_pitch}] $y] [list TopMetal1 [expr {$sign * $half_pitch}] [expr {$sign * $centre}]] \
            [list TopMetal1 $landing [expr {$sign * $centre}]] \
            [list TopVia2 $landing [expr {$sign * $centre}]] [list TopMetal2 $landing [expr {$sign * $centre}]]
        set from [list $side $landing]
        if {$k == $turns - 1} {
            set to [list bottom [expr {-$lead_x}]]
        } else {
            set next [dict get $site_of [expr {$k + 1}]]
            set to [list $next [expr {$next eq "top" ? -$gap - $pad / 2.0 : $gap + $pad / 2.0}]]
        }
        foreach {x y} [lrange [centre_points $spiral $k $from $to] 2 end] {
            lappend points [list TopMetal2 $x $y]
        }
    }
    lappend points [list TopMetal2 [expr {-$lead_x}] $lead_end]

    # points to segments; a via is a point where the layer changes
    set via_count [llength [vias 0 0 $pad $w]]
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points [expr {$index - 1}]] layer0 x0 y0
        lassign [lindex $points $index] layer1 x1 y1
        if {$layer1 eq "TopVia2"} {
            lappend segments [dict create layer TopVia2 x $x1 y $y1 count $via_count]
            continue
        }
        if {$layer0 eq "TopVia2"} continue
        if {hypot($x1 - $x0, $y1 - $y0) < 1e-9} continue
        lappend segments [dict create layer $layer1 x1 $x0 y1 $y0 x2 $x1 y2 $y1 width $w]
    }
    return $segments
}

# The port_inductor cell: the spiral, its texts, and a ring of substrate ties
# on vss around the marker so that the spiral's substrate has a port. Without
# the ring the substrate under the marker is the p-substrate of the cell that
# places the spiral, which ties it to vss.
proc gomatt::inductor::cell {spiral {ring 1}} {
    variable grid
    set geometry [geometry $spiral]
    set marker [dict get $geometry ind_apothem]
    set texts [list [list TEXT.drawing inductor2 0.0 0.0]]
    foreach pin [dict get $geometry pins] {
        lassign [dict get $pin box] x0 y0 x1 y1
        set x [snap [expr {($x0 + $x1) / 2}]]
        set y [snap [expr {($y0 + $y1) / 2}]]
        lappend texts [list IND.text [dict get $pin name] $x $y] [list TopMetal2.text [dict get $pin name] $x $y]
    }
    if {!$ring} {
        dict set geometry texts $texts
        return $geometry
    }

    # tie ring 2 um outside the marker's square: Activ in pSD, one row of
    # contacts, Metal1 over it
    set inner [snap [expr {$marker + 2.0}]]
    set width 0.6
    set outer [expr {$inner + $width}]
    set polygons [dict get $geometry polygons]
    foreach {layer grow} {Activ.drawing 0.0 Metal1.drawing 0.0 pSD.drawing 0.3} {
        set a [expr {$outer + $grow}]
        set b [expr {$inner - $grow}]
        dict set polygons $layer [list \
            [list [expr {-$a}] [expr {-$a}] $a [expr {-$a}] $a $a [expr {-$a}] $a [expr {-$a}] [expr {-$b}] \
                 [expr {-$b}] [expr {-$b}] [expr {-$b}] $b $b $b $b [expr {-$b}] [expr {-$a}] [expr {-$b}]]]
    }
    # contacts 0.16 um at a 0.36 um pitch along the ring's middle, kept off its corners
    set middle [expr {($inner + $outer) / 2}]
    set contacts {}
    set pitch 0.36
    set count [expr {int(floor(2 * $inner / $pitch))}]
    set start [snap [expr {-($count - 1) * $pitch / 2}]]
    for {set index 0} {$index < $count} {incr index} {
        set along [snap [expr {$start + $index * $pitch}]]
        foreach {x y} [list $along $middle $along [expr {-$middle}] $middle $along [expr {-$middle}] $along] {
            lappend contacts [box [snap [expr {$x - 0.08}]] [snap [expr {$y - 0.08}]] [snap [expr {$x + 0.08}]] [snap [expr {$y + 0.08}]]]
        }
    }
    dict set polygons Cont.drawing $contacts
    lappend texts [list Metal1.text vss 0.0 [snap $middle]]
    set pins [dict get $geometry pins]
    lappend pins [dict create name vss layer Metal1 box [list -1.0 $inner 1.0 $outer]]

    dict set geometry polygons $polygons
    dict set geometry texts $texts
    dict set geometry pins $pins
    dict set geometry ring [list $inner $outer]
    return $geometry
}

# drawing file for layout/port_inductor.py: one polygon, pin or text a line
proc gomatt::inductor::drawing {geometry source {name port_inductor}} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} { gomatt::fail "cell name '$name' is not a plain identifier" }
    set lines [list "# $name drawing, generated by tool/gomatt port-inductor from $source; do not edit"]
    dict for {layer polygons} [dict get $geometry polygons] {
        foreach polygon $polygons {
            lappend lines "polygon $layer [join [lmap value $polygon {format %.3f $value}]]"
        }
    }
    foreach pin [dict get $geometry pins] {
        lappend lines "pin [dict get $pin layer] [dict get $pin name] [join [lmap value [dict get $pin box] {format %.3f $value}]]"
    }
    foreach text [dict get $geometry texts] {
        lassign $text layer string x y
        lappend lines [format "text %s %s %.3f %.3f" $layer $string $x $y]
    }
    return "[join $lines \n]\n"
}

# instance line of the kit's device name, sizes in metres as its LVS reads them
proc gomatt::inductor::instance {name la lb sub spiral {extra {}}} {
    dict with spiral {}
    string trim "X$name $la $lb $sub inductor2 w=${w}u s=${s}u d=${d}u nr_r=$nr_r $extra"
}

proc gomatt::inductor::schematic {spiral} {
    check $spiral
    return ".subckt port_inductor LA LB vss\n[instance 1 LA LB vss $spiral]\n.ends\n"
}
