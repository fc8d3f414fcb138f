# Blocks and wiring shared by the stage shells

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tool]
package require gomatt

namespace eval stage {
    # rppd_unit pitch across the columns of an array, 0.18 um of GatPoly between units (Gat.b)
    variable rppd_pitch 2.18
    # rppd_unit pitch along a chain, facing heads 0.18 um apart (Gat.b)
    variable chain_pitch 3.04
    # rppd_bias_unit pitch, Gat.b again
    variable bias_pitch 0.68

    # substrate tie ring, and its clearance from rppd poly (Sal.d, EXTB.c and pSD.b with margin)
    variable ring_width 0.4
    variable ring_poly_clear 0.6
    variable ring_metal_clear 0.35

    # gap between neighbouring rings, and between rings in line and TopMetal1 of other nets
    variable block_gap 0.6
    variable row_gap 1.0

    # TopMetal1 width and space (TM1.a, TM1.b), and the spines that gather the RF nets
    variable top_metal 1.64
    variable spine_width 2.6

    # RF trunk and vss strap heights, control wires
    variable trunk_height 6.0
    variable strap_height 4.0
    variable wire 0.3
    variable side_margin 1.0

    # (x, y) -> (a x + b y, c x + d y) for Magic's orientation names
    variable matrices {
        0 {1 0 0 1} 90 {0 1 -1 0} 180 {-1 0 0 -1} 270 {0 -1 1 0}
        h {-1 0 0 1} v {1 0 0 -1} 90h {0 -1 -1 0} 90v {0 1 1 0}
    }
}

# stage dict of one cell from the sizing's params file, named as the netlist writer names it
proc stage::find {params_file cell} {
    foreach stage [dict get [gomatt::bench::read_params $params_file] stages] {
        if {[gomatt::write::subckt_name [dict get $stage bit]] eq $cell} {
            return $stage
        }
    }
    error "$params_file has no stage for $cell"
}

# every chain length of one resistor, group by group
proc stage::chains {groups} {
    set lengths {}
    foreach group $groups {
        lassign $group series parallel
        lappend lengths {*}[lrepeat $parallel $series]
    }
    return $lengths
}

proc stage::snap {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

# rectangles are {x0 y0 x1 y1} in um
proc stage::draw {layer rect} {
    lassign $rect x0 y0 x1 y1
    paint_um $layer [snap $x0] [snap $y0] [snap $x1] [snap $y1]
}

proc stage::grow {rect dx {dy ""}} {
    if {$dy eq ""} { set dy $dx }
    lassign $rect x0 y0 x1 y1
    list [expr {$x0 - $dx}] [expr {$y0 - $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
}

proc stage::union {args} {
    set rects [lassign $args first]
    lassign $first x0 y0 x1 y1
    foreach rect $rects {
        lassign $rect a0 b0 a1 b1
        set x0 [expr {min($x0, $a0)}]
        set y0 [expr {min($y0, $b0)}]
        set x1 [expr {max($x1, $a1)}]
        set y1 [expr {max($y1, $b1)}]
    }
    list $x0 $y0 $x1 $y1
}

proc stage::transform {rect orientation dx dy} {
    variable matrices
    lassign [dict get $matrices $orientation] a b c d
    lassign $rect x0 y0 x1 y1
    set xs {}
    set ys {}
    foreach {x y} [list $x0 $y0 $x1 $y1] {
        lappend xs [expr {$a * $x + $b * $y + $dx}]
        lappend ys [expr {$c * $x + $d * $y + $dy}]
    }
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
}

# Instance of a block with its rectangles carried into the parent
proc stage::place {block orientation dx dy {instance ""}} {
    set dx [snap $dx]
    set dy [snap $dy]
    box values 0 0 0 0
    getcell [dict get $block cell] $orientation child 0 0 parent ${dx}um ${dy}um
    if {$instance ne ""} { identify $instance }
    set placed [dict create cell [dict get $block cell]]
    dict for {key value} $block {
        if {$key in {cell info}} {
            dict set placed $key $value
        } elseif {$key in {rings buses}} {
            dict set placed $key [lmap rect $value {transform $rect $orientation $dx $dy}]
        } else {
            dict set placed $key [transform $value $orientation $dx $dy]
        }
    }
    return $placed
}

# Via arrays from one metal up to another over a rectangle. Magic cuts each
# via box on its own, so a stack never touches another stack's vias.
proc stage::stack {rect bottom top} {
    for {set level $bottom} {$level <= $top} {incr level} {
        draw m$level $rect
    }
    for {set level $bottom} {$level < $top} {incr level} {
        # TopMetal1 encloses TopVia1 by 0.42 um (TV1.d)
        set inset [expr {$level == 5 ? 0.35 : 0.06}]
        draw via$level [grow $rect -$inset]
    }
}

# Metal2 bus of a resistor block up to TopMetal1, cuts along its whole length
proc stage::bus_stack {rect} {
    lassign $rect x0 y0 x1 y1
    set centre [expr {($y0 + $y1) / 2.0}]
    foreach level {3 4 5} {
        draw m$level $rect
    }
    foreach level {2 3 4} {
        draw via$level [grow $rect -0.06]
    }
    draw via5 [list [expr {$x0 + 0.35}] [expr {$centre - 0.31}] [expr {$x1 - 0.35}] [expr {$centre + 0.31}]]
    draw m6 [finger $rect]
}

# TopMetal1 over a bus, widened about its centre to the minimum width
proc stage::finger {rect} {
    variable top_metal
    lassign $rect x0 y0 x1 y1
    set centre [expr {($y0 + $y1) / 2.0}]
    set half [expr {max($top_metal, $y1 - $y0) / 2.0}]
    list $x0 [expr {$centre - $half}] $x1 [expr {$centre + $half}]
}

# Manhattan wire through points, each segment a box of the given width
proc stage::path {layer width points} {
    set half [expr {$width / 2.0}]
    set count [expr {[llength $points] / 2}]
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x0 y0 x1 y1
        draw $layer [list [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]]
    }
}

# Closed ring of p+ substrate ties, Activ and Metal1 of one width, outer edges
# given. Contact rows of the sides stop short of the top and bottom rows.
proc stage::tie_ring {rect} {
    variable ring_width
    lassign $rect x0 y0 x1 y1
    set w $ring_width
    foreach side [list \
            [list $x0 $y0 $x1 [expr {$y0 + $w}]] \
            [list $x0 [expr {$y1 - $w}] $x1 $y1] \
            [list $x0 $y0 [expr {$x0 + $w}] $y1] \
            [list [expr {$x1 - $w}] $y0 $x1 $y1]] {
        draw psd $side
        draw m1 $side
    }
    draw psc [list [expr {$x0 + 0.1}] [expr {$y0 + 0.12}] [expr {$x1 - 0.1}] [expr {$y0 + $w - 0.12}]]
    draw psc [list [expr {$x0 + 0.1}] [expr {$y1 - $w + 0.12}] [expr {$x1 - 0.1}] [expr {$y1 - 0.12}]]
    foreach left [list $x0 [expr {$x1 - $w}]] {
        draw psc [list [expr {$left + 0.12}] [expr {$y0 + $w + 0.3}] [expr {$left + $w - 0.12}] [expr {$y1 - $w - 0.3}]]
    }
}

# Chains into tiers: sorted longest first, each tier a run of the sorted
# list at most k columns wide. For every k the run boundaries come from a
# small dynamic programme on height, with each empty slot charged as half a
# row. A chain shorter than its tier needs a Metal1 strip down to the next
# bus, and the strip's capacitance sits on the RF path. The squarest block of
# the best k wins.
proc stage::tiers {chains} {
    variable rppd_pitch
    variable chain_pitch
    set chains [lsort -integer -decreasing $chains]
    set count [llength $chains]
    set slot_charge [expr {$chain_pitch / 2.0}]
    set best {}
    set best_score Inf
    for {set k 1} {$k <= $count} {incr k} {
        set cost(0) 0.0
        for {set j 1} {$j <= $count} {incr j} {
            set cost($j) Inf
            for {set i [expr {max(0, $j - $k)}]} {$i < $j} {incr i} {
                set top [lindex $chains $i]
                set empty 0
                foreach length [lrange $chains $i [expr {$j - 1}]] {
                    incr empty [expr {$top - $length}]
                }
                set value [expr {$cost($i) + ($top - 1) * $chain_pitch + 3.7 + $slot_charge * $empty}]
                if {$value < $cost($j)} {
                    set cost($j) $value
                    set cut($j) $i
                }
            }
        }
        set split {}
        set width 0
        for {set j $count} {$j > 0} {set j $cut($j)} {
            set split [linsert $split 0 [lrange $chains $cut($j) [expr {$j - 1}]]]
            set width [expr {max($width, $j - $cut($j))}]
        }
        set score [expr {max(($width - 1) * $rppd_pitch + 4.0, $cost($count) + 2.6)}]
        if {$score < $best_score - 1e-9} {
            set best $split
            set best_score $score
        }
    }
    return $best
}

# Resistor block: chains of rppd_unit cells hanging in columns between
# horizontal buses, tier under tier, in a tie ring. Buses alternate between
# the two nets, the even ones (top first) on "from" and the odd ones on "to".
# Each bus is Metal1 on the unit heads with Metal2 over it through a Via1
# array along its whole length; the stage takes the Metal2 on from there.
proc stage::resistor_block {name chains} {
    variable rppd_pitch
    variable chain_pitch
    variable ring_width
    variable ring_poly_clear
    variable ring_metal_clear

    set split [tiers $chains]

    load $name -silent
    clear_cell

    # head Metal1 and poly of rppd_unit
    set head_x 0.98
    set head_in 1.20
    set poly_x 1.0

    # an inner bus is 1.3 um of Metal1 between the facing heads of two tiers
    set inner_gap 3.70

    set tops {}
    set bottoms {}
    set top 0.0
    set tier_right {}
    foreach tier $split {
        set height [tcl::mathfunc::max {*}$tier]
        set bottom [expr {$top - ($height - 1) * $chain_pitch}]
        set column 0
        foreach length $tier {
            set x [expr {$column * $rppd_pitch}]
            for {set row 0} {$row < $length} {incr row} {
                box values 0 0 0 0
                getcell rppd_unit child 0 0 parent [snap $x]um [snap [expr {$top - $row * $chain_pitch}]]um
            }
            # chain straps between facing heads
            for {set row 0} {$row < $length - 1} {incr row} {
                draw m1 [list [expr {$x - $head_x}] [expr {$top - ($row + 1) * $chain_pitch + $head_in}] \
                    [expr {$x + $head_x}] [expr {$top - $row * $chain_pitch - $head_in}]]
            }
            # a short chain reaches down to the next bus
            if {$length < $height} {
                draw m1 [list [expr {$x - $head_x}] [expr {$bottom - $head_in}] \
                    [expr {$x + $head_x}] [expr {$top - ($length - 1) * $chain_pitch - $head_in}]]
            }
            incr column
        }
        lappend tops $top
        lappend bottoms $bottom
        lappend tier_right [expr {($column - 1) * $rppd_pitch}]
        set top [expr {$bottom - $inner_gap}]
    }
    set right [tcl::mathfunc::max {*}$tier_right]

    # buses, top to bottom
    set buses {}
    set count [llength $split]
    for {set bus 0} {$bus <= $count} {incr bus} {
        if {$bus == 0} {
            set base [lindex $tops 0]
            set band [list [expr {$base + 1.20}] [expr {$base + 2.50}] [expr {$base + 1.49}] \
                [expr {$base + 2.44}] [expr {$base + 1.44}] [expr {$base + 2.50}]]
            set span [lindex $tier_right 0]
        } elseif {$bus == $count} {
            set base [lindex $bottoms end]
            set band [list [expr {$base - 2.50}] [expr {$base - 1.20}] [expr {$base - 2.44}] \
                [expr {$base - 1.49}] [expr {$base - 2.50}] [expr {$base - 1.44}]]
            set span [lindex $tier_right end]
        } else {
            set base [lindex $tops $bus]
            set upper [lindex $bottoms [expr {$bus - 1}]]
            set band [list [expr {$base + 1.20}] [expr {$upper - 1.20}] [expr {$base + 1.49}] \
                [expr {$upper - 1.49}] [expr {$base + 1.44}] [expr {$upper - 1.44}]]
            set span [expr {max([lindex $tier_right [expr {$bus - 1}]], [lindex $tier_right $bus])}]
        }
        lassign $band m1_low m1_high via_low via_high m2_low m2_high
        set x0 [expr {-$head_x}]
        set x1 [expr {$span + $head_x}]
        draw m1 [list $x0 $m1_low $x1 $m1_high]
        draw m2 [list $x0 $m2_low $x1 $m2_high]
        draw via1 [list [expr {$x0 + 0.06}] $via_low [expr {$x1 - 0.06}] $via_high]
        lappend buses [list $x0 $m2_low $x1 $m2_high]
    }

    # tie ring
    set ring_inside [expr {$ring_poly_clear + $poly_x}]
    set ring [list [expr {-$ring_inside - $ring_width}] \
        [expr {[lindex $buses end 1] - $ring_metal_clear - $ring_width}] \
        [expr {$right + $ring_inside + $ring_width}] \
        [expr {[lindex $buses 0 3] + $ring_metal_clear + $ring_width}]]
    tie_ring $ring

    save $name
    dict create cell $name ring $ring bbox $ring buses $buses
}

# Gate resistor: a serpentine of rppd_bias_unit cells in a tie ring. The chain
# ends on the side given for "to"; "from" ends on the other side when the
# count is odd, on the same side when it is even. Both leave on Metal2 tabs.
proc stage::gate_block {name count to_side} {
    variable bias_pitch
    variable ring_width
    variable ring_poly_clear
    variable ring_metal_clear

    load $name -silent
    clear_cell

    set head_in 7.70
    set head_out 7.92
    set head_x 0.23
    set pad_out 8.42
    set tab_out 9.97
    set to_sign [expr {$to_side eq "top" ? 1 : -1}]

    for {set unit 0} {$unit < $count} {incr unit} {
        box values 0 0 0 0
        getcell rppd_bias_unit child 0 0 parent [snap [expr {$unit * $bias_pitch}]]um 0
    }

    # straps; the pair next to the end joins on the side away from "to"
    for {set unit 0} {$unit < $count - 1} {incr unit} {
        set sign [expr {($count - 2 - $unit) % 2 ? $to_sign : -$to_sign}]
        set x0 [expr {$unit * $bias_pitch - $head_x}]
        set x1 [expr {($unit + 1) * $bias_pitch + $head_x}]
        draw m1 [list $x0 [expr {min($sign * $head_in, $sign * $head_out)}] $x1 [expr {max($sign * $head_in, $sign * $head_out)}]]
        if {$unit == 0} { set from_sign [expr {-$sign}] }
    }
    if {$count == 1} { set from_sign [expr {-$to_sign}] }

    set ring_x [expr {0.25 + $ring_poly_clear + $ring_width}]
    set ring_y [expr {$pad_out + $ring_metal_clear + $ring_width}]
    set last [expr {($count - 1) * $bias_pitch}]
    set ring [list [expr {-$ring_x}] [expr {-$ring_y}] [expr {$last + $ring_x}] $ring_y]

    # end pads, one Via1 cut each, and Metal2 tabs out across the ring
    set tabs {}
    foreach {end x sign} [list from 0 $from_sign to $last $to_sign] {
        set pad [list [expr {$x - $head_x}] $head_in [expr {$x + $head_x}] $pad_out]
        set via [list [expr {$x - 0.18}] 7.97 [expr {$x + 0.18}] 8.37]
        set tab [list [expr {$x - 0.15}] $head_out [expr {$x + 0.15}] $tab_out]
        if {$sign < 0} {
            set pad [transform $pad v 0 0]
            set via [transform $via v 0 0]
            set tab [transform $tab v 0 0]
        }
        draw m1 $pad
        draw m2 $tab
        draw via1 $via
        if {$sign > 0} {
            dict set tabs $end [list [lindex $tab 0] $ring_y [lindex $tab 2] $tab_out]
        } else {
            dict set tabs $end [list [lindex $tab 0] -$tab_out [lindex $tab 2] [expr {-$ring_y}]]
        }
    }
    tie_ring $ring

    save $name
    dict create cell $name ring $ring bbox [union $ring [dict get $tabs from] [dict get $tabs to]] \
        from [dict get $tabs from] to [dict get $tabs to] \
        info [list from_side [expr {$from_sign > 0 ? "top" : "bottom"}] to_side $to_side]
}

# Switch: switch_finger fingers mirrored in a row so that neighbours share
# their source and drain strips, as in switch_array, in a tie ring. Drain
# and source buses are Metal3, and each runs out across the ring as a
# terminal. With tie_source the source bus also ties the ring.
proc stage::switch_block {name fingers tie_source} {
    load $name -silent
    clear_cell

    finger_heights

    box values 0 0 0 0
    getcell switch_finger child 0 0 parent 0 0
    set pitch [lindex [cellname property switch_finger FIXED_BBOX] 2]
    for {set i 1} {$i < $fingers} {incr i} {
        box values 0 0 0 0
        if {$i % 2} {
            getcell switch_finger h child 0 0 parent [snap [expr {($i + 1) * $pitch}]]um 0
        } else {
            getcell switch_finger child 0 0 parent [snap [expr {$i * $pitch}]]um 0
        }
    }
    set row [expr {$fingers * $pitch}]

    # source and drain buses on Metal3, out across the ring
    set terminal_out 0.8
    set ring 0.4
    set ring_gap 1.46
    set ring_top 7.6
    foreach {bottom top} [list $source_bus_bottom $source_bus_top $drain_bus_bottom $drain_bus_top] {
        draw via2 [list 0.1 [expr {$bottom + 0.1}] [expr {$row - 0.1}] [expr {$top - 0.1}]]
    }
    # at least 2 um along the row, enough for TopVia1 above a short switch
    set span_x0 [expr {min(0.0, $row / 2.0 - 1.0)}]
    set span_x1 [expr {max($row, $row / 2.0 + 1.0)}]
    set drain [list $span_x0 $drain_bus_bottom $span_x1 [expr {$ring_top + $terminal_out}]]
    set source [list $span_x0 [expr {$tie_bottom - 0.6}] $span_x1 $source_bus_top]
    draw m3 $drain
    draw m3 $source

    # gate exit on Metal2 to the left, across the ring
    set gate_pad_left -2.4
    draw m1 [list -1.0 $gate_bar_bottom 0 $gate_bar_top]
    draw m2 [list $gate_pad_left $gate_bar_bottom -0.4 $gate_bar_top]
    draw via1 [list -0.9 [expr {$gate_bar_bottom + 0.05}] -0.5 [expr {$gate_bar_top - 0.05}]]

    # tie ring; its bottom side is the fingers' own ties
    set ring_left [expr {-$ring_gap - $ring}]
    set ring_right [expr {$row + $ring_gap + $ring}]
    set inner_left [expr {-$ring_gap}]
    set inner_right [expr {$row + $ring_gap}]
    set inner_top [expr {$ring_top - $ring}]
    foreach rect [list \
            [list $ring_left $tie_bottom 0 $tie_top] \
            [list $row $tie_bottom $ring_right $tie_top] \
            [list $ring_left $tie_bottom $inner_left $ring_top] \
            [list $inner_right $tie_bottom $ring_right $ring_top] \
            [list $ring_left $inner_top $ring_right $ring_top]] {
        draw psd $rect
        draw m1 $rect
    }
    # contact boxes apart at the corners and clear of the fingers' tie contacts (Cnt.b)
    set cut_low [expr {$tie_bottom + 0.12}]
    set cut_high [expr {$tie_top - 0.12}]
    foreach rect [list \
            [list [expr {$ring_left + 0.1}] $cut_low -0.2 $cut_high] \
            [list [expr {$row + 0.2}] $cut_low [expr {$ring_right - 0.1}] $cut_high] \
            [list [expr {$ring_left + 0.12}] [expr {$tie_top + 0.3}] [expr {$inner_left - 0.12}] [expr {$inner_top - 0.3}]] \
            [list [expr {$inner_right + 0.12}] [expr {$tie_top + 0.3}] [expr {$ring_right - 0.12}] [expr {$inner_top - 0.3}]] \
            [list [expr {$ring_left + 0.1}] [expr {$inner_top + 0.12}] [expr {$ring_right - 0.1}] [expr {$ring_top - 0.12}]]] {
        draw psc $rect
    }

    # source tied to the ring through the fingers' tie row
    if {$tie_source} {
        set tie [list 0 $tie_bottom $row $tie_top]
        draw m2 $tie
        draw via1 [grow $tie -0.06]
        draw via2 [grow $tie -0.06]
    }

    save $name
    set ring_rect [list $ring_left $tie_bottom $ring_right $ring_top]
    dict create cell $name ring $ring_rect bbox [union $ring_rect $drain $source] \
        drain $drain source $source gate [list $gate_pad_left $gate_bar_bottom [expr {$gate_pad_left + 0.3}] $gate_bar_top]
}

# Shunt arm, drawn for the left end of a stage: R_P over the shunt switch,
# the gate resistor beside both. R_P's "from" buses carry the RF net and are
# left for the stage to join (connect_arm); its "to" buses reach the switch's
# drain on Metal2, the bottom one straight down and the others by a spine on
# the inner side. The right arm is the same cell flipped.
proc stage::arm_block {name stage} {
    variable block_gap
    variable spine_width
    variable wire

    set resistor [resistor_block ${name}_r_shunt [chains [dict get $stage resistors r_shunt]]]
    set switch [switch_block ${name}_switch [dict get $stage shunt_fingers] 1]
    set gate [gate_block ${name}_gate [dict get $stage shunt_gate_units] bottom]

    load $name -silent
    clear_cell

    set switch [place $switch 0 0 0 switch]
    lassign [dict get $switch ring] switch_x0 switch_y0 switch_x1 switch_y1
    lassign [dict get $switch drain] drain_x0 drain_y0 drain_x1 drain_y1

    # R_P centred over the switch
    lassign [dict get $resistor ring] ring_x0 ring_y0 ring_x1 ring_y1
    set dx [expr {($switch_x0 + $switch_x1 - $ring_x0 - $ring_x1) / 2.0}]
    set dy [expr {$switch_y1 + $block_gap - $ring_y0}]
    set resistor [place $resistor 0 $dx $dy resistor]
    lassign [dict get $resistor ring] ring_x0 ring_y0 ring_x1 ring_y1
    set buses [dict get $resistor buses]
    set last [expr {[llength $buses] - 1}]

    # Junction with the drain on Metal3. It stops 0.25 um above the switch's
    # Metal2 drain bus, and its Via2 stays clear of the bus's own Via2.
    set junction_bottom 7.05
    set spine [list [expr {$ring_x1 + 0.3}] $junction_bottom [expr {$ring_x1 + 1.3}] $junction_bottom]
    set junction_x0 $drain_x0
    set junction_x1 $drain_x1
    if {$last % 2} {
        lassign [lindex $buses end] bus_x0 bus_y0 bus_x1 bus_y1
        draw m2 [list $bus_x0 $junction_bottom $bus_x1 $bus_y0]
        draw via2 [list [expr {$bus_x0 + 0.06}] [expr {$junction_bottom + 0.06}] [expr {$bus_x1 - 0.06}] [expr {$drain_y1 - 0.06}]]
        set junction_x0 [expr {min($junction_x0, $bus_x0)}]
        set junction_x1 [expr {max($junction_x1, $bus_x1)}]
    }
    if {$last > 1} {
        for {set index 1} {$index <= $last} {incr index 2} {
            lassign [lindex $buses $index] bus_x0 bus_y0 bus_x1 bus_y1
            draw m2 [list $bus_x1 $bus_y0 [lindex $spine 2] $bus_y1]
            lset spine 3 [expr {max([lindex $spine 3], $bus_y1)}]
        }
        draw m2 $spine
        draw via2 [list [expr {[lindex $spine 0] + 0.06}] [expr {$junction_bottom + 0.06}] \
            [expr {[lindex $spine 2] - 0.06}] [expr {$drain_y1 - 0.06}]]
        set junction_x1 [expr {max($junction_x1, [lindex $spine 2])}]
    }
    draw m3 [list $junction_x0 $junction_bottom $junction_x1 $drain_y1]

    # gate resistor left of both, its "to" end level with the switch's gate exit
    lassign [dict get $gate ring] gate_x0 gate_y0 gate_x1 gate_y1
    lassign [dict get $switch gate] tip_x0 tip_y0 tip_x1 tip_y1
    set dx [expr {min($switch_x0, $ring_x0) - $block_gap - $gate_x1}]
    set dy [expr {$tip_y1 + $block_gap - $gate_y0}]
    set gate_info [dict get $gate info]
    set gate [place $gate 0 $dx $dy gate]
    lassign [dict get $gate to] to_x0 to_y0 to_x1 to_y1
    draw m2 [list $to_x0 $tip_y0 $tip_x1 $tip_y1]
    draw m2 [list $to_x0 $tip_y0 $to_x1 $to_y1]

    # "from" end out to the left edge of the arm
    lassign [dict get $gate ring] gate_x0 gate_y0 gate_x1 gate_y1
    lassign [dict get $gate from] from_x0 from_y0 from_x1 from_y1
    set edge [expr {$gate_x0 - $block_gap}]
    if {[dict get $gate_info from_side] eq "bottom"} {
        set attenuate [list $edge $tip_y0 [expr {$edge + $wire}] $tip_y1]
        draw m2 [list $edge $tip_y0 $from_x1 $tip_y1]
        draw m2 [list $from_x0 $tip_y0 $from_x1 $from_y1]
    } else {
        set attenuate [list $edge [expr {$from_y1 - $wire}] [expr {$edge + $wire}] $from_y1]
        draw m2 [list $edge [expr {$from_y1 - $wire}] $from_x1 $from_y1]
    }

    # rings joined on Metal1: R_P to the switch, the gate resistor to its neighbour
    draw m1 [list [expr {max($ring_x0, $switch_x0)}] $switch_y1 [expr {min($ring_x1, $switch_x1)}] $ring_y0]
    if {$ring_x0 <= $switch_x0} {
        draw m1 [list $gate_x1 [expr {max($gate_y0, $ring_y0)}] $ring_x0 [expr {min($gate_y1, $ring_y1)}]]
    } else {
        draw m1 [list $gate_x1 $gate_y0 $switch_x0 $switch_y1]
    }

    save $name
    set from_buses {}
    for {set index 0} {$index <= $last} {incr index 2} {
        lappend from_buses [lindex $buses $index]
    }
    set outer [list [expr {$ring_x0 - 1.0}] $ring_y0 [expr {$ring_x0 - 1.0 + $spine_width}] $ring_y1]
    set rings [list [dict get $resistor ring] [dict get $switch ring] [dict get $gate ring]]
    dict create cell $name buses $from_buses outer $outer source [dict get $switch source] \
        attenuate $attenuate rings $rings \
        bbox [union {*}$rings [dict get $switch source] $attenuate [dict get $gate bbox] $spine $outer]
}

# R_P of a placed arm joined to its RF net: every "from" bus up to
# TopMetal1 along its whole length, fingers across to the outer spine, and
# the spine on up to the net's plate at height reach
proc stage::connect_arm {arm reach} {
    lassign [dict get $arm outer] x0 y0 x1 y1
    set terminals {}
    foreach bus [dict get $arm buses] {
        bus_stack $bus
        lappend terminals [finger $bus]
    }
    spine $x0 $x1 $terminals $reach
}

# Series switch turned so that its drain (a) faces left and its source (b)
# right, and the resistor across it, if the pad has one, in a block under it.
# In the plan's frame the drain terminal's left edge is at x = 0 and the top
# of the switch ring at y = 0.
proc stage::section_plan {switch resistor} {
    variable block_gap
    variable spine_width
    variable top_metal

    set drain [transform [dict get $switch drain] 90h 0 0]
    set ring [transform [dict get $switch ring] 90h 0 0]
    set dx [expr {-[lindex $drain 0]}]
    set dy [expr {-[lindex $ring 3]}]
    set plan [dict create switch [list $dx $dy] resistor {}]
    set bottom [expr {[lindex $ring 1] + $dy}]
    set right [expr {[lindex $ring 2] + $dx}]
    set b_left [expr {max([lindex [transform [dict get $switch source] 90h $dx $dy] 0], $spine_width + $top_metal)}]

    if {$resistor ne ""} {
        set rx [expr {$spine_width + $top_metal - [lindex [dict get $resistor buses] 0 0]}]
        set ry [expr {$bottom - $block_gap - [lindex [dict get $resistor ring] 3]}]
        dict set plan resistor [list $rx $ry]
        set index 0
        foreach bus [dict get $resistor buses] {
            if {$index % 2 == 0} {
                set b_left [expr {max($b_left, [lindex $bus 2] + $rx + $top_metal)}]
            }
            incr index
        }
        set bottom [expr {[lindex [dict get $resistor ring] 1] + $ry}]
        set right [expr {max($right, [lindex [dict get $resistor ring] 2] + $rx)}]
    }
    dict set plan b_left $b_left
    dict set plan width [expr {max($right, $b_left + $spine_width)}]
    dict set plan height [expr {-$bottom}]
    return $plan
}

proc stage::section_draw {plan switch resistor x y} {
    lassign [dict get $plan switch] dx dy
    set switch [place $switch 90h [expr {$x + $dx}] [expr {$y + $dy}] series_switch]
    stack [dict get $switch drain] 3 6
    stack [dict get $switch source] 3 6
    set lefts [list [dict get $switch drain]]
    set rights [list [dict get $switch source]]
    set rings [list [dict get $switch ring]]

    if {$resistor ne ""} {
        lassign [dict get $plan resistor] dx dy
        set resistor [place $resistor 0 [expr {$x + $dx}] [expr {$y + $dy}] series_resistor]
        set index 0
        foreach bus [dict get $resistor buses] {
            bus_stack $bus
            if {$index % 2 == 0} {
                lappend lefts [finger $bus]
            } else {
                lappend rights [finger $bus]
            }
            incr index
        }
        lassign [dict get $switch ring] switch_x0 switch_y0 switch_x1 switch_y1
        lassign [dict get $resistor ring] ring_x0 ring_y0 ring_x1 ring_y1
        draw m1 [list [expr {max($ring_x0, $switch_x0)}] $ring_y1 [expr {min($ring_x1, $switch_x1)}] $switch_y0]
        lappend rings [dict get $resistor ring]
    }
    dict create lefts $lefts rights $rights rings $rings tip [dict get $switch gate] \
        b_left [expr {$x + [dict get $plan b_left]}] bbox [union {*}$rings {*}$lefts {*}$rights]
}

# Line resistors of a tee or bridged-T, a to middle and middle to b, side by
# side with the middle spine between them. Same frame as the section plan,
# the top of the rings at y = 0.
proc stage::row_plan {resistor} {
    variable spine_width
    variable top_metal

    set buses [dict get $resistor buses]
    set bus_left [lindex $buses 0 0]
    set ry [expr {-[lindex [dict get $resistor ring] 3]}]
    set from_right -Inf
    set index 0
    foreach bus $buses {
        if {$index % 2 == 0} { set from_right [expr {max($from_right, [lindex $bus 2])}] }
        incr index
    }
    set left_x [expr {$spine_width + $top_metal - $bus_left}]
    set middle [expr {$left_x + $from_right + $top_metal}]
    set right_x [expr {$middle + $spine_width + $top_metal - $bus_left}]
    set b_left [expr {$right_x + $from_right + $top_metal}]
    dict create left [list $left_x $ry] right [list $right_x $ry] middle $middle b_left $b_left \
        width [expr {max($b_left + $spine_width, [lindex [dict get $resistor ring] 2] + $right_x)}] \
        height [expr {[lindex [dict get $resistor ring] 3] - [lindex [dict get $resistor ring] 1]}]
}

proc stage::row_draw {plan resistor x y} {
    variable spine_width
    set terminals [dict create lefts {} middles {} rights {}]
    set rings {}
    foreach side {left right} {
        lassign [dict get $plan $side] dx dy
        set placed [place $resistor 0 [expr {$x + $dx}] [expr {$y + $dy}] line_$side]
        set index 0
        foreach bus [dict get $placed buses] {
            bus_stack $bus
            if {$side eq "left"} {
                set key [expr {$index % 2 ? "middles" : "lefts"}]
            } else {
                set key [expr {$index % 2 ? "rights" : "middles"}]
            }
            dict lappend terminals $key [finger $bus]
            incr index
        }
        lappend rings [dict get $placed ring]
    }
    set middle [expr {$x + [dict get $plan middle]}]
    dict merge $terminals [dict create rings $rings middle [list $middle [expr {$middle + $spine_width}]] \
        b_left [expr {$x + [dict get $plan b_left]}] bbox [union {*}$rings]]
}

# TopMetal1 spine over x0..x1 from the lowest of its terminals up to top,
# each terminal bridged across to it
proc stage::spine {x0 x1 terminals top} {
    set bottom $top
    foreach rect $terminals {
        lassign $rect t0 t1 t2 t3
        draw m6 [list [expr {min($t0, $x0)}] $t1 [expr {max($t2, $x1)}] $t3]
        set bottom [expr {min($bottom, $t1)}]
    }
    draw m6 [list $x0 $bottom $x1 $top]
}

# Metal1 strap from the bottom of a ring down onto the top of the first ring
# under it, or to the vss strap at floor. All Metal1 outside the rings is vss,
# so the strap only has to keep 0.3 um from rings it does not land on. The
# place nearest the middle of the ring that does so is taken.
proc stage::tie_down {ring rings floor} {
    variable ring_width
    lassign $ring x0 y0 x1 y1
    set centre [expr {($x0 + $x1) / 2.0}]
    set places {}
    for {set x [expr {$x0 + 0.5}]} {$x <= $x1 - 0.5} {set x [expr {$x + 0.25}]} {
        lappend places [list [expr {abs($x - $centre)}] $x]
    }
    foreach place [lsort -real -index 0 $places] {
        set x [lindex $place 1]
        set left [expr {$x - 0.5}]
        set right [expr {$x + 0.5}]
        set target $floor
        set landing {}
        set clear 1
        foreach other $rings {
            if {$other eq $ring} continue
            lassign $other o0 o1 o2 o3
            if {$o2 <= $left - 0.3 || $o0 >= $right + 0.3 || $o1 >= $y0} continue
            if {$o3 > $y0} {
                set clear 0
                break
            }
            if {$o3 > $target} {
                set target $o3
                set landing $other
            }
        }
        if {!$clear} continue
        if {$landing ne "" && ([lindex $landing 0] > $left || [lindex $landing 2] < $right)} continue
        if {$landing ne ""} { set target [expr {$target - $ring_width}] }
        draw m1 [list $left $target $right [expr {$y0 + $ring_width}]]
        return
    }
    error "no clear path down to vss from the ring at {$ring}"
}

# vss strap along the bottom edge, Metal1 to Metal3
proc stage::strap {width} {
    variable strap_height
    set rect [list 0 0 $width $strap_height]
    foreach layer {m1 m2 m3} {
        draw $layer $rect
    }
    # cuts held 0.3 um inside, clear of the Via1 and Via2 of switch rings standing on the strap
    foreach layer {via1 via2} {
        draw $layer [grow $rect -0.3]
    }
}

# Series gate resistor hanging beside the section, its ring's right edge at
# right, its "to" end level with the switch's gate exit. Bypass leaves the
# "from" end on Metal3 for the top edge; the points returned run up to the
# last one, straight under that edge.
proc stage::series_gate {gate tip right} {
    variable block_gap

    set info [dict get $gate info]
    lassign [dict get $gate ring] gate_x0 gate_y0 gate_x1 gate_y1
    lassign $tip tip_x0 tip_y0 tip_x1 tip_y1
    set gate [place $gate 0 [expr {$right - $gate_x1}] [expr {$tip_y0 - 1.0 - $gate_y1}] series_gate]
    lassign [dict get $gate ring] gate_x0 gate_y0 gate_x1 gate_y1
    lassign [dict get $gate to] to_x0 to_y0 to_x1 to_y1
    draw m2 [list $to_x0 $to_y0 $to_x1 $tip_y1]
    draw m2 [list $to_x0 $tip_y0 $tip_x1 $tip_y1]

    # bypass pad on the "from" tab, then Metal3
    lassign [dict get $gate from] from_x0 from_y0 from_x1 from_y1
    set centre [expr {($from_x0 + $from_x1) / 2.0}]
    if {[dict get $info from_side] eq "top"} {
        set pad_y $from_y1
        set points [list $centre $pad_y]
    } else {
        set pad_y $from_y0
        set side [expr {$gate_x0 - $block_gap - 0.5}]
        set points [list $centre $pad_y $side $pad_y]
    }
    set pad [list [expr {$centre - 0.3}] [expr {$pad_y - 0.3}] [expr {$centre + 0.3}] [expr {$pad_y + 0.3}]]
    draw m2 $pad
    draw m3 $pad
    draw via2 [grow $pad -0.06]
    dict create points $points ring [dict get $gate ring] \
        bbox [union [dict get $gate bbox] [list [expr {$gate_x0 - $block_gap - 0.7}] $gate_y0 $gate_x1 $gate_y1]]
}

# bounding box of the series gate resistor before it is placed, for the floor plan
proc stage::series_gate_size {gate} {
    variable block_gap
    lassign [dict get $gate bbox] x0 y0 x1 y1
    list [expr {$x1 - $x0 + $block_gap + 0.7}] [expr {$y1 - $y0}]
}

# Ports on the edges: a and b on the trunk, bypass and attenuate at the top,
# vss on the strap
proc stage::ports {width trunk bypass attenuate} {
    variable strap_height
    lassign $trunk x0 y0 x1 y1
    port_um a metal6 0 [snap $y0] 1 [snap $y1]
    port_um b metal6 [snap [expr {$width - 1}]] [snap $y0] [snap $width] [snap $y1]
    lassign $bypass x0 y0 x1 y1
    port_um bypass metal3 [snap $x0] [snap $y0] [snap $x1] [snap $y1] input
    lassign $attenuate x0 y0 x1 y1
    port_um attenuate metal2 [snap $x0] [snap $y0] [snap $x1] [snap $y1] input
    port_um vss metal3 0 0 [snap $width] [snap $strap_height] inout ground
}

# Tee and bridged-T: the series section under the trunk (with R_BR across the
# switch when bridge is given), the line resistors a to middle and middle to
# b under it, and one arm from the middle to vss at the bottom, flipped so
# that its gate resistor faces right.
proc stage::middle_arm_stage {cell stage line bridge} {
    variable block_gap
    variable row_gap
    variable spine_width
    variable top_metal
    variable strap_height
    variable trunk_height
    variable side_margin
    variable wire

    # refuses an open arm, which only a pi can have
    gomatt::stage::open_arms $stage
    set resistors [dict get $stage resistors]
    set arm [arm_block ${cell}_arm $stage]
    set switch [switch_block ${cell}_series_switch [dict get $stage series_fingers] 0]
    set line_block [resistor_block ${cell}_$line [chains [dict get $resistors $line]]]
    set bridge_block ""
    if {$bridge ne ""} {
        set bridge_block [resistor_block ${cell}_$bridge [chains [dict get $resistors $bridge]]]
    }
    set gate [gate_block ${cell}_series_gate [dict get $stage series_gate_units] top]
    set plan [section_plan $switch $bridge_block]
    set row [row_plan $line_block]

    load $cell -silent
    clear_cell

    # across, with the a spine at x = 0 first: series gate resistor, section
    # and line row, the arm under the middle spine
    set arm_flipped [transform [dict get $arm outer] h 0 0]
    set arm_x [expr {[dict get $row middle] - [lindex $arm_flipped 0]}]
    lassign [transform [dict get $arm bbox] h $arm_x 0] arm_x0 arm_y0 arm_x1 arm_y1
    lassign [series_gate_size $gate] gate_width gate_height
    set gate_right [expr {min(0, $arm_x0) - $block_gap - 1.0}]
    set shift [expr {2.5 - ($gate_right - $gate_width)}]
    set a_x $shift
    set gate_right [expr {$gate_right + $shift}]
    set arm_x [expr {$arm_x + $shift}]
    set b_left [expr {$a_x + max([dict get $plan b_left], [dict get $row b_left])}]
    set right [expr {max($a_x + [dict get $plan width], $a_x + [dict get $row width], \
        $b_left + $spine_width, $arm_x1 + $shift)}]
    set width [snap [expr {$right + 2.5}]]

    # up: strap, arm, line row, section, trunk
    set arm_y [expr {$strap_height - [lindex [dict get $arm rings] 1 1]}]
    set row_top [expr {$arm_y + [lindex [dict get $arm bbox] 3] + $row_gap + [dict get $row height]}]
    set section_top [expr {$row_top + $row_gap + [dict get $plan height]}]
    set trunk_y [snap [expr {max($section_top + 1.2, $strap_height + $row_gap + $gate_height + 2.0)}]]
    set section_top [expr {$trunk_y - 1.2}]
    set row_top [expr {$section_top - [dict get $plan height] - $row_gap}]
    set trunk_top [expr {$trunk_y + $trunk_height}]

    set arm [place $arm h $arm_x $arm_y arm]
    set section [section_draw $plan $switch $bridge_block $a_x $section_top]
    set line_row [row_draw $row $line_block $a_x $row_top]
    set control [series_gate $gate [dict get $section tip] $gate_right]

    # RF on TopMetal1: trunk halves, a and b spines, the middle spine down to the arm
    set a_right [expr {$a_x + $spine_width}]
    set split [expr {($a_right + $b_left) / 2.0}]
    set reach [expr {$trunk_y + 1.0}]
    draw m6 [list 0 $trunk_y [expr {$split - $top_metal / 2.0}] $trunk_top]
    draw m6 [list [expr {$split + $top_metal / 2.0}] $trunk_y $width $trunk_top]
    spine $a_x $a_right [concat [dict get $section lefts] [dict get $line_row lefts]] $reach
    spine $b_left [expr {$b_left + $spine_width}] [concat [dict get $section rights] [dict get $line_row rights]] $reach
    set middles [dict get $line_row middles]
    set middle_top [tcl::mathfunc::max {*}[lmap rect $middles {lindex $rect 3}]]
    set middle_bottom [tcl::mathfunc::min {*}[lmap rect $middles {lindex $rect 1}]]
    lassign [dict get $line_row middle] middle_x0 middle_x1
    spine $middle_x0 $middle_x1 $middles $middle_top
    connect_arm $arm [expr {$middle_bottom + $top_metal}]

    # vss
    strap $width
    set rings [concat [dict get $arm rings] [dict get $section rings] [dict get $line_row rings] \
        [list [dict get $control ring]]]
    tie_down [lindex [dict get $section rings] end] $rings $strap_height
    foreach ring [dict get $line_row rings] {
        tie_down $ring $rings $strap_height
    }
    tie_down [dict get $control ring] $rings $strap_height

    # controls along the top edge
    set top [snap [expr {$trunk_top + 1.0}]]
    set line_y [expr {$top - $wire / 2.0}]
    set margin [expr {$width - $side_margin - $wire / 2.0}]
    set bypass_points [dict get $control points]
    lappend bypass_points [lindex $bypass_points end-1] $top
    path m3 $wire $bypass_points
    set bypass_x [lindex $bypass_points end-1]
    lassign [dict get $arm attenuate] x0 y0 x1 y1
    set y [expr {($y0 + $y1) / 2.0}]
    path m2 $wire [list [expr {($x0 + $x1) / 2.0}] $y $margin $y $margin $line_y \
        [expr {$margin - 1.0}] $line_y]

    ports $width [list 0 $trunk_y $width $trunk_top] \
        [list [expr {$bypass_x - 0.15}] [expr {$top - 0.3}] [expr {$bypass_x + 0.15}] $top] \
        [list [expr {$width - $side_margin - 1.0}] [expr {$top - 0.3}] [expr {$width - $side_margin}] $top]
}
