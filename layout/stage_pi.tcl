# Pi stage: the series switch with R_S across it between a and b, and an R_P
# arm to vss at each end. An arm that the sizing leaves open (open_arms) is not
# placed, and its slot stays empty so that the trunk and ports keep their places.

set resistors [dict get $stage resistors]
set open [gomatt::stage::open_arms $stage]
set nets [lmap net {a b} {expr {$net in $open ? [continue] : $net}}]
set arm [stage::arm_block ${cell}_arm $stage]
set switch [stage::switch_block ${cell}_series_switch [dict get $stage series_fingers] 0]
set series [stage::resistor_block ${cell}_r_series [stage::chains [dict get $resistors r_series]]]
set gate [stage::gate_block ${cell}_series_gate [dict get $stage series_gate_units] top]
set plan [stage::section_plan $switch $series]

load $cell -silent
clear_cell

# across: margin wire, arm at a, series gate resistor, section, arm at b (flipped), margin wire
lassign [dict get $arm bbox] arm_x0 arm_y0 arm_x1 arm_y1
lassign [stage::series_gate_size $gate] gate_width gate_height
set edge 2.5
set gap 1.5
set arm_a_x [expr {$edge - $arm_x0}]
set gate_right [expr {$arm_a_x + $arm_x1 + $gap + $gate_width}]
set section_x [expr {$gate_right + $stage::block_gap + 1.0}]
set arm_b_x [expr {$section_x + [dict get $plan width] + $gap + $arm_x1}]
set width [stage::snap [expr {$arm_b_x - $arm_x0 + $edge}]]

# up: vss strap, arms standing on it, section and gate resistor hanging from
# the trunk. R_P's top finger stays 1.64 um under the trunk, a TopMetal1 notch (TM1.b).
set floor [expr {$stage::strap_height + $stage::row_gap}]
set arm_y [expr {$stage::strap_height - [lindex [dict get $arm rings] 1 1]}]
set trunk_y [stage::snap [expr {max($arm_y + [lindex [dict get $arm rings] 0 3] + 1.2, \
    $arm_y + $arm_y1 - $stage::trunk_height + 0.5, \
    $floor + [dict get $plan height] + 1.2, $floor + $gate_height + 2.0)}]]
set trunk_top [expr {$trunk_y + $stage::trunk_height}]

set arms [dict create]
foreach {net orientation x} [list a 0 $arm_a_x b h $arm_b_x] {
    if {$net in $nets} { dict set arms $net [stage::place $arm $orientation $x $arm_y arm_$net] }
}
set section [stage::section_draw $plan $switch $series $section_x [expr {$trunk_y - 1.2}]]
set control [stage::series_gate $gate [dict get $section tip] $gate_right]

# RF on TopMetal1: trunk in two halves, a and b spines down the section
set a_right [expr {$section_x + $stage::spine_width}]
set b_left [dict get $section b_left]
set split [expr {($a_right + $b_left) / 2.0}]
set half_gap [expr {$stage::top_metal / 2.0}]
set reach [expr {$trunk_y + 1.0}]
stage::draw m6 [list 0 $trunk_y [expr {$split - $half_gap}] $trunk_top]
stage::draw m6 [list [expr {$split + $half_gap}] $trunk_y $width $trunk_top]
stage::spine $section_x $a_right [dict get $section lefts] $reach
stage::spine $b_left [expr {$b_left + $stage::spine_width}] [dict get $section rights] $reach

# R_P arms onto the trunk, each by its net
foreach net $nets {
    stage::connect_arm [dict get $arms $net] $reach
}

# vss: strap along the bottom, the other rings down to it
stage::strap $width
set rings [concat {*}[lmap net $nets {dict get $arms $net rings}] [dict get $section rings] \
    [list [dict get $control ring]]]
stage::tie_down [lindex [dict get $section rings] end] $rings $stage::strap_height
stage::tie_down [dict get $control ring] $rings $stage::strap_height

# controls along the top edge: bypass on Metal3, attenuate on Metal2
set top [stage::snap [expr {$trunk_top + 1.0}]]
set line [expr {$top - $stage::wire / 2.0}]
set margin [expr {$stage::side_margin + $stage::wire / 2.0}]
set bypass_points [dict get $control points]
lappend bypass_points [lindex $bypass_points end-1] $top
stage::path m3 $stage::wire $bypass_points
set bypass_x [lindex $bypass_points end-1]

# attenuate: arm a, round the top edge, arm b. The run along the top holds
# the port, so it is drawn with either arm left out.
set points [list $margin $line [expr {$width - $margin}] $line]
foreach net $nets {
    lassign [dict get $arms $net attenuate] x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2.0}]
    set y [expr {($y0 + $y1) / 2.0}]
    if {$net eq "a"} {
        set points [linsert $points 0 $x $y $margin $y]
    } else {
        lappend points [expr {$width - $margin}] $y $x $y
    }
}
stage::path m2 $stage::wire $points

stage::ports $width [list 0 $trunk_y $width $trunk_top] \
    [list [expr {$bypass_x - 0.15}] [expr {$top - 0.3}] [expr {$bypass_x + 0.15}] $top] \
    [list [expr {$width - $stage::side_margin - 1.0}] [expr {$top - 0.3}] [expr {$width - $stage::side_margin}] $top]
