# One sg13_lv_nmos switch finger that tiles by mirroring
#
# The finger is drawn with explicit boxes and not with the kit generator, because
# the array must be built from this one cell. Both source and drain get full
# contact strips, and the abutment box (FIXED_BBOX) sits on the strip centre
# lines. A mirrored neighbour one pitch away then draws an identical strip, with
# identical contact and via cuts, exactly over ours, so the flattened array has
# one shared diffusion per strip as the kit model assumes for many fingers.

set length 0.13
set width 5.0

# horizontal rules
set contact 0.16
set gate_to_contact 0.11
set active_over_contact 0.07
set strip_half 0.13
set via_half 0.10
set pitch [expr {$length + 2 * ($gate_to_contact + $contact / 2)}]

# vertical stack, bottom to top
finger_heights
set poly_end -0.18

proc um {value} {
    format %.3f $value
}

set gate_left [um [expr {($pitch - $length) / 2}]]
set gate_right [um [expr {($pitch + $length) / 2}]]
set active_left [um [expr {-$contact / 2 - $active_over_contact}]]
set active_right [um [expr {$pitch + $contact / 2 + $active_over_contact}]]
set contact_low [um $active_over_contact]
set contact_high [um [expr {$width - $active_over_contact}]]
set metal_low 0.02
set metal_high [um [expr {$width - 0.02}]]

# channel and gate
paint_um ndiff $active_left 0 $active_right $width
paint_um poly $gate_left $poly_end $gate_right $gate_bar_bottom
paint_um nfet $gate_left 0 $gate_right $width

# gate strap
# Only the Metal1 strap spans the whole pitch, so tiled fingers join into one
# gate bus and no lone gate contact is left under the M1.d area. Poly stops at a
# head around the contact, because a full-pitch poly bar over the field adds gate
# capacitance to the substrate, and an on switch shows most of it at its terminals.
set poly_head_half [expr {$contact / 2 + $active_over_contact}]
paint_um poly [um [expr {$pitch / 2 - $poly_head_half}]] $gate_bar_bottom \
    [um [expr {$pitch / 2 + $poly_head_half}]] $gate_bar_top
paint_um m1 0 $gate_bar_bottom $pitch $gate_bar_top
set gate_mid [um [expr {($gate_bar_bottom + $gate_bar_top) / 2}]]
paint_um pc [um [expr {$pitch / 2 - $contact / 2}]] [um [expr {$gate_mid - $contact / 2}]] \
    [um [expr {$pitch / 2 + $contact / 2}]] [um [expr {$gate_mid + $contact / 2}]]

# source and drain strips
# Metal1 runs the whole finger at contact width. Each strip is doubled on Metal2
# and Metal3, through six stacked Via1 and Via2 cuts, only over the half of the
# finger nearer its own bus, so source and drain never run side by side above
# Metal1. Full-length Metal2 strips gave two and a half times the drain-source
# wiring capacitance in extraction, for about 1% less on-resistance. The Metal3
# strip runs on into the array's Metal3 bus, so the current need not pass the
# bus Via2 cuts, which took 0.8 ohm of a 40 um switch's on-resistance.
set via_span 2.25
set source_via [um $contact_low]
set drain_via [um [expr {$contact_high - $via_span}]]
foreach {centre via_low bottom top} [list \
        0 $source_via $source_bus_bottom [expr {$source_via + $via_span + 0.05}] \
        $pitch $drain_via [expr {$drain_via - 0.05}] $drain_bus_top] {
    set via_high [um [expr {$via_low + $via_span}]]
    set left [um [expr {$centre - $strip_half}]]
    set right [um [expr {$centre + $strip_half}]]
    set contact_left [um [expr {$centre - $contact / 2}]]
    set contact_right [um [expr {$centre + $contact / 2}]]
    paint_um m1 $contact_left $metal_low $contact_right $metal_high
    paint_um m1 $left [um [expr {max($metal_low, $via_low - 0.05)}]] $right [um [expr {min($metal_high, $via_high + 0.05)}]]
    paint_um m2 $left [um $bottom] $right [um $top]
    paint_um m3 $left [um $bottom] $right [um $top]
    paint_um ndc $contact_left $contact_low $contact_right $contact_high
    foreach via {via1 via2} {
        paint_um $via [um [expr {$centre - $via_half}]] $via_low [um [expr {$centre + $via_half}]] $via_high
    }
}

# source and drain buses
# Drain leaves upwards over the gate strap and source downwards, so the two
# Metal2 buses are a finger length apart.
paint_um m2 0 $source_bus_bottom $pitch $source_bus_top
paint_um m2 0 $drain_bus_bottom $pitch $drain_bus_top

# substrate tie
set tie_mid [um [expr {($tie_bottom + $tie_top) / 2}]]
paint_um psd 0 $tie_bottom $pitch $tie_top
paint_um m1 0 $tie_bottom $pitch $tie_top
paint_um psc [um [expr {$pitch / 2 - $contact / 2}]] [um [expr {$tie_mid - $contact / 2}]] \
    [um [expr {$pitch / 2 + $contact / 2}]] [um [expr {$tie_mid + $contact / 2}]]

# ports
port_um D metal2 0 $drain_bus_bottom $pitch $drain_bus_top
port_um G metal1 0 $gate_bar_bottom $pitch $gate_bar_top
port_um S metal2 0 $source_bus_bottom $pitch $source_bus_top
port_um B metal1 0 $tie_bottom $pitch $tie_top inout ground

# abutment box on the strip centre lines
box values 0um ${tie_bottom}um ${pitch}um ${drain_bus_top}um
property FIXED_BBOX [box values]
