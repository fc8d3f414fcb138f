# unit pitch in um: 0.18 um of GatPoly between neighbouring units (Gat.b)
# Magic merges the SalBlock of resistors closer than 0.42 um (Sal.b), so Gat.b is what limits the pitch.
set pitch_x 2.18
set pitch_y 3.04

clear_cell

set rows 4
set columns 4
set last_x [expr {($columns - 1) * $pitch_x}]
set last_y [expr {($rows - 1) * $pitch_y}]

# units, odd rows upside down so that facing heads share a net
for {set row 0} {$row < $rows} {incr row} {
    set orientation [expr {$row % 2 ? "v" : "0"}]
    for {set column 0} {$column < $columns} {incr column} {
        box values 0 0 0 0
        getcell rppd_unit $orientation child 0 0 parent [expr {$column * $pitch_x}]um [expr {$row * $pitch_y}]um
        identify unit_${row}_${column}
    }
}

# head Metal1 and poly of rppd_unit
set head_x 0.98
set head_in 1.20
set head_out 1.36
set poly_end 1.43

# head straps, PLUS out to the left bus and MINUS to the right
set bus_gap 0.32
set bus_width 0.5
set plus_bus [expr {-$head_x - $bus_gap}]
set minus_bus [expr {$last_x + $head_x + $bus_gap}]
set plus_left [expr {$plus_bus - $bus_width}]
set minus_right [expr {$minus_bus + $bus_width}]
paint_um metal1 -$head_x -$head_out $minus_right -$head_in
for {set row 0} {$row < $rows - 1} {incr row} {
    set y0 [expr {$row * $pitch_y + $head_in}]
    set y1 [expr {($row + 1) * $pitch_y - $head_in}]
    if {$row % 2} {
        paint_um metal1 -$head_x $y0 $minus_right $y1
    } else {
        paint_um metal1 $plus_left $y0 [expr {$last_x + $head_x}] $y1
    }
}
paint_um metal1 -$head_x [expr {$last_y + $head_in}] $minus_right [expr {$last_y + $head_out}]
paint_um metal1 $plus_left $head_in $plus_bus [expr {$last_y - $head_in}]
paint_um metal1 $minus_bus -$head_out $minus_right [expr {$last_y + $head_out}]

# substrate tie ring, on a centre line; Activ 0.30 wide, contacts and Metal1 0.16
set tie_clear 0.41
set ring_x0 [expr {$plus_left - $tie_clear - 0.15}]
set ring_x1 [expr {$minus_right + $tie_clear + 0.15}]
set ring_y0 [expr {-$poly_end - $tie_clear - 0.15}]
set ring_y1 [expr {$last_y + $poly_end + $tie_clear + 0.15}]
foreach {half layer} {0.15 psubdiff 0.08 metal1} {
    paint_um $layer [expr {$ring_x0 - $half}] [expr {$ring_y0 - $half}] [expr {$ring_x1 + $half}] [expr {$ring_y0 + $half}]
    paint_um $layer [expr {$ring_x0 - $half}] [expr {$ring_y1 - $half}] [expr {$ring_x1 + $half}] [expr {$ring_y1 + $half}]
    paint_um $layer [expr {$ring_x0 - $half}] [expr {$ring_y0 - $half}] [expr {$ring_x0 + $half}] [expr {$ring_y1 + $half}]
    paint_um $layer [expr {$ring_x1 - $half}] [expr {$ring_y0 - $half}] [expr {$ring_x1 + $half}] [expr {$ring_y1 + $half}]
}

# contact rows stop short of the corners, where the Metal1 ring joins them, as the kit's guard ring does
set stop 0.31
paint_um psubdiffcont [expr {$ring_x0 + $stop}] [expr {$ring_y0 - 0.08}] [expr {$ring_x1 - $stop}] [expr {$ring_y0 + 0.08}]
paint_um psubdiffcont [expr {$ring_x0 + $stop}] [expr {$ring_y1 - 0.08}] [expr {$ring_x1 - $stop}] [expr {$ring_y1 + 0.08}]
paint_um psubdiffcont [expr {$ring_x0 - 0.08}] [expr {$ring_y0 + $stop}] [expr {$ring_x0 + 0.08}] [expr {$ring_y1 - $stop}]
paint_um psubdiffcont [expr {$ring_x1 - 0.08}] [expr {$ring_y0 + $stop}] [expr {$ring_x1 + 0.08}] [expr {$ring_y1 - $stop}]

# Metal2 tabs out over the ring
set middle [expr {$last_y / 2.0}]
set tab_y0 [expr {$middle - 0.25}]
set tab_y1 [expr {$middle + 0.25}]
set plus_end [expr {$ring_x0 - 0.5}]
set minus_end [expr {$ring_x1 + 0.5}]
set inset 0.05
paint_um metal2 $plus_end $tab_y0 $plus_bus $tab_y1
paint_um via1 [expr {$plus_left + $inset}] [expr {$tab_y0 + $inset}] [expr {$plus_bus - $inset}] [expr {$tab_y1 - $inset}]
paint_um metal2 $minus_bus $tab_y0 $minus_end $tab_y1
paint_um via1 [expr {$minus_bus + $inset}] [expr {$tab_y0 + $inset}] [expr {$minus_right - $inset}] [expr {$tab_y1 - $inset}]

# ports
port_um PLUS metal2 $plus_end $tab_y0 [expr {$plus_end + 0.2}] $tab_y1
port_um MINUS metal2 [expr {$minus_end - 0.2}] $tab_y0 $minus_end $tab_y1
port_um B metal1 [expr {$ring_x0 + 1.0}] [expr {$ring_y0 - 0.08}] [expr {$ring_x0 + 1.5}] [expr {$ring_y0 + 0.08}]
