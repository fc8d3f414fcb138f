# Eight mirrored switch fingers, 40 um of sg13_lv_nmos, in a substrate-tie ring

set fingers 8

finger_heights

proc um {value} {
    format %.3f $value
}

# finger row
# Every second finger is flipped about its own abutment box, so each source or
# drain strip is drawn by both neighbours on the same spot.
getcell switch_finger child 0 0 parent 0 0
set pitch [lindex [cellname property switch_finger FIXED_BBOX] 2]
for {set i 1} {$i < $fingers} {incr i} {
    if {$i % 2} {
        getcell switch_finger h child 0 0 parent [um [expr {($i + 1) * $pitch}]]um 0
    } else {
        getcell switch_finger child 0 0 parent [um [expr {$i * $pitch}]]um 0
    }
}
set row_right [um [expr {$fingers * $pitch}]]

# source and drain straps on Metal3
foreach {bottom top} [list $source_bus_bottom $source_bus_top $drain_bus_bottom $drain_bus_top] {
    paint_um m3 0 $bottom $row_right $top
    paint_um via2 0.1 [um [expr {$bottom + 0.1}]] [um [expr {$row_right - 0.1}]] [um [expr {$top - 0.1}]]
}

# gate exit
# The gate bus leaves on Metal2 to the left, across the tie ring.
set gate_pad_left -2.4
paint_um m1 -1.0 $gate_bar_bottom 0 $gate_bar_top
paint_um m2 $gate_pad_left $gate_bar_bottom -0.4 $gate_bar_top
paint_um via1 -0.9 [um [expr {$gate_bar_bottom + 0.05}]] -0.5 [um [expr {$gate_bar_top - 0.05}]]

# substrate tie ring
set ring 0.4
set ring_gap 1.46
set ring_left [um [expr {-$ring_gap - $ring}]]
set ring_right [um [expr {$row_right + $ring_gap + $ring}]]
set ring_top 7.6
set inner_left [um [expr {-$ring_gap}]]
set inner_right [um [expr {$row_right + $ring_gap}]]
set inner_top [um [expr {$ring_top - $ring}]]
foreach {x0 y0 x1 y1} [list \
        $ring_left $tie_bottom 0 $tie_top \
        $row_right $tie_bottom $ring_right $tie_top \
        $ring_left $tie_bottom $inner_left $ring_top \
        $inner_right $tie_bottom $ring_right $ring_top \
        $ring_left $inner_top $ring_right $ring_top] {
    paint_um psd $x0 $y0 $x1 $y1
    paint_um m1 $x0 $y0 $x1 $y1
}

# Contact boxes stay apart at the corners and clear of the fingers' own tie
# contacts, because Magic cuts each box on its own and touching boxes would give
# cuts closer than Cnt.b.
set cut_low [um [expr {$tie_bottom + 0.12}]]
set cut_high [um [expr {$tie_top - 0.12}]]
set column_low [um [expr {$tie_top + 0.3}]]
set column_high [um [expr {$inner_top - 0.3}]]
foreach {x0 y0 x1 y1} [list \
        [um [expr {$ring_left + 0.1}]] $cut_low -0.2 $cut_high \
        [um [expr {$row_right + 0.2}]] $cut_low [um [expr {$ring_right - 0.1}]] $cut_high \
        [um [expr {$ring_left + 0.12}]] $column_low [um [expr {$inner_left - 0.12}]] $column_high \
        [um [expr {$inner_right + 0.12}]] $column_low [um [expr {$ring_right - 0.12}]] $column_high \
        [um [expr {$ring_left + 0.1}]] [um [expr {$inner_top + 0.12}]] [um [expr {$ring_right - 0.1}]] [um [expr {$ring_top - 0.12}]]] {
    paint_um psc $x0 $y0 $x1 $y1
}

# ports
port_um D metal3 0 $drain_bus_bottom $row_right $drain_bus_top
port_um G metal2 $gate_pad_left $gate_bar_bottom -0.4 $gate_bar_top
port_um S metal3 0 $source_bus_bottom $row_right $source_bus_top
port_um B metal1 $ring_left $tie_bottom $inner_left $ring_top inout ground
