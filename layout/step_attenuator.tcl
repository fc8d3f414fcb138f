# step_attenuator: a port spiral at each end, the stages along one TopMetal1
# trunk between them in the sizing's line order, a vss plane under the stages,
# the decoder row over them and the ports

set params_file [file join $root $env(GOMATT_PARAMS)]
set params [gomatt::bench::read_params $params_file]
set design [gomatt::design::read [file join $root $env(GOMATT_DESIGN)]]
set fits [gomatt::read_text [file join $root $env(GOMATT_DEVICES)] "device fits"]

namespace eval top {
    # column between a spiral's feeds and the stage row for the ground pin and the bleed resistor
    variable column 16.0
    # space from the plane to the right spiral: to its marker beyond the
    # plane's end, and to its lower lead above the plane's top, a TopMetal2
    # run only as long as the column, under TM2.bR's 50 um
    variable feed_gap 3.0
    # TopMetal2 space between two wide lines side by side: rf_in's feed and
    # the plane, the trunk's drop and rf_out's feed (TM2.bR: 5 um beside a
    # line wider than 5 um over a run of more than 50 um)
    variable wide_gap 5.0
    # plane in bands under the 30 um slit width (Slt.c), joined by bars across the slits
    variable bands 3
    variable band_height 24.0
    variable slit 3.0
    variable bar 10.0
    variable bar_pitch 50.0
    variable plane_layers {m1 m2 m3 m4 m5 m6 m7}
    # via patches that join the plane's layers
    variable patch 3.0
    variable patch_pitch 10.0
    # vss riser from the plane to the decoder row, Metal3
    variable riser 4.0
    # control lanes on Metal5 between the stages' top edge and the decoder
    variable lane_pitch 1.0
    variable lane_width 0.4
    variable lane_clear 2.0
    # decoder inputs run up to the block's top edge
    variable input_run 3.0
}

# cuts from Metal1 to TopMetal2 over a patch. TopMetal1 and TopMetal2
# enclose TopVia1 and TopVia2 more than the thin metals enclose theirs, and
# Magic cuts no TopVia2 in a box under 1.9 um.
proc top::patch {rect} {
    foreach layer {m1 m2 m3 m4 m5 m6 m7} { stage::draw $layer $rect }
    foreach {level inset} {1 0.06 2 0.06 3 0.06 4 0.06 5 0.42 6 0.5} {
        stage::draw via$level [stage::grow $rect -$inset]
    }
}

# x of the centre of each shunt arm instance of a drawn stage, in um
proc top::arms {cell} {
    set file [open [file join $::magdir $cell.mag]]
    set lines [split [read $file] \n]
    close $file
    set scale 0.01
    set arms [dict create]
    set instance ""
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^use \S+_arm\s+(arm\S*)$} $line -> name]} {
            set instance $name
        } elseif {[regexp {^use } $line]} {
            set instance ""
        } elseif {$instance ne "" && [regexp {^transform (-?\d+) (-?\d+) (-?\d+) } $line -> a b c]} {
            set transform [list $a $b $c]
        } elseif {$instance ne "" && [regexp {^box (-?\d+) -?\d+ (-?\d+) -?\d+$} $line -> x0 x1]} {
            lassign $transform a b c
            dict set arms $instance [expr {($a * ($x0 + $x1) / 2.0 + $c) * $scale}]
            set instance ""
        }
    }
    return $arms
}

# port rectangles of a drawn cell, from its .mag, in um
proc top::labels {cell} {
    set file [open [file join $::magdir $cell.mag]]
    set text [read $file]
    close $file
    set scale 0.01
    if {[regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator]} {
        set scale [expr {0.01 * $numerator / $denominator}]
    }
    set ports [dict create]
    foreach line [split $text \n] {
        if {[regexp {^flabel (\S+) (?:\S+ )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ \S+ \d+ \d+ \d+ \d+ (\S+)$} $line -> layer x0 y0 x1 y1 name]} {
            dict lappend ports $name [list $layer [lmap value [list $x0 $y0 $x1 $y1] {expr {$value * $scale}}]]
        }
    }
    return $ports
}

proc top::bbox {cell} {
    load $cell -silent
    select top cell
    set saved [units]
    units microns
    set box [box values]
    units {*}$saved
    return $box
}

# stage cells in line order with their size and trunk height
set stages {}
foreach bit [dict get $params order] {
    set name [gomatt::write::subckt_name $bit]
    lassign [top::bbox $name] x0 y0 x1 y1
    if {$x0 != 0 || $y0 != 0} { error "$name does not start at the origin" }
    set trunk [lindex [dict get [top::labels $name] a] 0 1]
    lappend stages [dict create name $name bit $bit width $x1 height $y1 trunk_y [lindex $trunk 1] \
        trunk_top [lindex $trunk 3]]
}
set bleed [gomatt::write::bleed_units $fits $design]

# The decoder's kit gates are read from the kit's GDS as they are, before the
# decoder row that places them is loaded. The spiral comes from the GDS that
# KLayout drew, since Magic would redraw its octagons and lose its markers.
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
lassign [top::bbox decoder_row] decoder_x0 decoder_y0 decoder_x1 decoder_y1
set decoder_labels [top::labels decoder_row]

# the spiral as the tool draws it: marker apothem, lead ends and width
set spiral [gomatt::inductor::geometry [dict get $params inductor]]
set apothem [dict get $spiral ind_apothem]
set lead_w [dict get $params inductor w]
foreach pin [dict get $spiral pins] {
    dict set leads [dict get $pin name] [dict get $pin box]
}
set lead_end [lindex [dict get $leads LA] 1]
gds read [file join $root build/gds/port_spiral.gds]
set drawn [lmap value [top::bbox port_spiral] {format %.3f $value}]
set expected [lmap value [list -$apothem $lead_end $apothem $apothem] {format %.3f $value}]
if {$drawn ne $expected} { error "port_spiral spans $drawn um, the sizing's spiral $expected um" }

load step_attenuator -silent
clear_cell

# Floor plan along x: spiral, feeds, column, stages, column, feeds, spiral.
# Each spiral's marker fills the block's height, leads towards the stages.
# The kit's deck numbers a spiral's terminals by the position of its pins,
# lower one first when they face sideways, so the lower lead is LA on both
# sides: rf_in leaves the left spiral downwards, rf_out the right one upwards.
set plane_top [expr {$top::bands * $top::band_height + ($top::bands - 1) * $top::slit}]
# A small spiral is lifted so that the right one's lower lead clears the
# plane; the tool's box takes the same floor (floor_plan lead_floor_um).
set spiral_y [expr {max($apothem, $plane_top + $top::feed_gap + [dict get $params inductor s] / 2.0 + $lead_w)}]
set height [expr {$spiral_y + $apothem}]
set feeds_x [expr {2.0 * $apothem}]
set column_x [expr {$feeds_x + $lead_w + $top::wide_gap}]
set row_x [expr {$column_x + $top::column}]
set x $row_x
set trunk_y [expr {$plane_top + [tcl::mathfunc::max {*}[lmap stage $stages {dict get $stage trunk_y}]]}]
foreach stage $stages {
    dict set placed [dict get $stage name] [list $x [expr {$trunk_y - [dict get $stage trunk_y]}]]
    set x [expr {$x + [dict get $stage width]}]
}
set row_end $x
# right of the row: the trunk's drop to LA over the column, then rf_out's feed
set right_feeds_x [expr {$row_end + $stage::trunk_height + $top::wide_gap}]
set right_spiral_x [expr {max($right_feeds_x + $lead_w, $row_end + $top::column + $top::feed_gap)}]
set trunk_top [expr {$trunk_y + $stage::trunk_height}]
set stage_top [expr {$trunk_top + 1.0}]

# stages, abutting at their trunks
foreach stage $stages {
    lassign [dict get $placed [dict get $stage name]] x y
    stage::place [dict create cell [dict get $stage name]] 0 $x $y [dict get $stage name]
}

# spirals, the left one turned to face right, the right one its mirror image
set left [stage::place [dict create cell port_spiral la [dict get $leads LA] lb [dict get $leads LB]] \
    270 $apothem $spiral_y inductor_in]
set right [stage::place [dict create cell port_spiral la [dict get $leads LA] lb [dict get $leads LB]] \
    90v [expr {$right_spiral_x + $apothem}] $spiral_y inductor_out]
foreach side {left right} {
    lassign [dict get [set $side] la] - la_y0 - la_y1
    lassign [dict get [set $side] lb] - lb_y0 - lb_y1
    if {$la_y1 >= $lb_y0} { error "$side spiral: LA is not the lower lead" }
}

# TopMetal2 to TopMetal1 over the whole overlap of a feed and the trunk
proc top::feed_cuts {rect} {
    stage::draw m6 $rect
    stage::draw via6 [stage::grow $rect -0.5]
}

# left spiral: LA down to rf_in at the bottom edge, LB up to the trunk
lassign [dict get $left la] - la_y0 - la_y1
lassign [dict get $left lb] - lb_y0 - lb_y1
set feeds_x1 [expr {$feeds_x + $lead_w}]
stage::draw m7 [list $feeds_x 0 $feeds_x1 $la_y1]
port_um rf_in metal7 [stage::snap $feeds_x] 0 [stage::snap $feeds_x1] 1 inout
set lb_feed [list $feeds_x [expr {min($lb_y0, $trunk_y)}] $feeds_x1 [expr {max($lb_y1, $trunk_top)}]]
if {[lindex $lb_feed 1] < $la_y1 + $gomatt::inductor::least_s} {
    error "left spiral: the trunk at y $trunk_y um is under rf_in's feed"
}
stage::draw m7 $lb_feed
top::feed_cuts [list [expr {$feeds_x + 1.0}] $trunk_y $feeds_x1 $trunk_top]
stage::draw m6 [list $feeds_x1 $trunk_y $row_x $trunk_top]

# right spiral: LA under LB's feed and up to the trunk over the column,
# above the ground pin; LB's feed goes up to rf_out once the top edge is known
lassign [dict get $right la] - la_y0 - la_y1
lassign [dict get $right lb] - rf_out_y0 - lb_y1
set jog_x0 $row_end
set jog_x1 [expr {$row_end + $stage::trunk_height}]
if {$la_y0 < $plane_top + $top::feed_gap} { error "right spiral: LA at y $la_y0 um runs into the vss plane" }
stage::draw m7 [list $jog_x0 $la_y0 $right_spiral_x $la_y1]
stage::draw m7 [list $jog_x0 [expr {min($la_y0, $trunk_y)}] $jog_x1 [expr {max($la_y1, $trunk_top)}]]
top::feed_cuts [list $jog_x0 $trunk_y $jog_x1 $trunk_top]

# vss plane under the row and the columns, every metal from Metal1 to
# TopMetal2 in bands. Every arm's current shares the plane on its way to the
# ground pins, so its resistance adds straight to Z21 in code 31. Cuts join
# the layers in small patches only: with a cut array over the whole plane
# Magic's resistance extraction ran for over a quarter of an hour, where the
# block takes seconds without it.
set plane_x0 $column_x
set plane_x1 [expr {$row_end + $top::column}]
set band_rects {}
for {set band 0} {$band < $top::bands} {incr band} {
    set y0 [expr {$band * ($top::band_height + $top::slit)}]
    set rect [list $plane_x0 $y0 $plane_x1 [expr {$y0 + $top::band_height}]]
    foreach layer $top::plane_layers { stage::draw $layer $rect }
    lappend band_rects $rect
}
# bars at most bar_pitch apart: each slit between two bars runs beside
# 24 um bands at 3 um, so its run stays under TM2.bR's 50 um
set bar_count [expr {int(ceil(($plane_x1 - $plane_x0 - $top::bar) / $top::bar_pitch))}]
set bar_step [expr {($plane_x1 - $plane_x0 - $top::bar) / $bar_count}]
for {set index 0} {$index <= $bar_count} {incr index} {
    set x [expr {$plane_x0 + $index * $bar_step}]
    foreach layer $top::plane_layers { stage::draw $layer [list $x 0 [expr {$x + $top::bar}] $plane_top] }
}

# patches along the top band, where the stages' straps come in, and a field
# of them under each ground pin
lassign [lindex $band_rects end] band_x0 band_y0 band_x1 band_y1
for {set x [expr {$row_x + 1.0}]} {$x < $row_end - $top::patch} {set x [expr {$x + $top::patch_pitch}]} {
    top::patch [list $x [expr {$band_y1 - 1.0 - $top::patch}] [expr {$x + $top::patch}] [expr {$band_y1 - 1.0}]]
}
set pins {}
foreach left [list [expr {$plane_x0 + 1.0}] [expr {$row_end + 1.0}]] {
    set pin [list $left [expr {$band_y0 + 1.0}] [expr {$left + $top::column - 2.0}] [expr {$band_y1 - 1.0}]]
    for {set x $left} {$x + $top::patch <= [lindex $pin 2]} {set x [expr {$x + $top::patch + 1.0}]} {
        for {set y [lindex $pin 1]} {$y + $top::patch <= [lindex $pin 3]} {set y [expr {$y + $top::patch + 1.0}]} {
            top::patch [list $x $y [expr {$x + $top::patch}] [expr {$y + $top::patch}]]
        }
    }
    lappend pins $pin
}

# bars up to each stage's strap, slits between them, no cuts: each layer joins on its own
foreach stage $stages {
    lassign [dict get $placed [dict get $stage name]] x y
    if {$y <= $plane_top} continue
    set right [expr {$x + [dict get $stage width]}]
    for {set left $x} {$left < $right - 1.0} {set left [expr {$left + $top::bar + $top::slit}]} {
        set fill [list $left [expr {$plane_top - 1.0}] [expr {min($left + $top::bar, $right)}] [expr {$y + 1.0}]]
        foreach layer {m1 m2 m3} { stage::draw $layer $fill }
    }
}

# bleed resistor rf_in to vss in the left column, its ring tied down to the plane
set block [stage::gate_block step_attenuator_bleed $bleed bottom]
load step_attenuator -silent
lassign [dict get $block bbox] block_x0 block_y0 block_x1 block_y1
set bleed_x [expr {$column_x + $top::riser + 2.0 - $block_x0}]
set bleed_y [expr {$plane_top + 3.0 - $block_y0}]
set block [stage::place $block 0 $bleed_x $bleed_y bleed_resistor]
lassign [dict get $block ring] ring_x0 ring_y0 ring_x1 ring_y1
stage::draw m1 [list $ring_x0 [expr {$plane_top - 1.0}] [expr {$ring_x0 + 1.0}] [expr {$ring_y0 + 0.4}]]
lassign [dict get $block to] to_x0 to_y0 to_x1 to_y1
stage::draw m2 [list $to_x0 [expr {$plane_top - 1.0}] $to_x1 $to_y1]

# "from" up to the trunk on Metal4, clear of the riser's Metal3
lassign [dict get $block from] from_x0 from_y0 from_x1 from_y1
set from_y [expr {[dict get $block info from_side] eq "top" ? $from_y1 - 0.3 : $from_y0 + 0.3}]
set from_x [expr {($from_x0 + $from_x1) / 2.0}]
set landing [list [expr {$from_x - 0.3}] [expr {$from_y - 0.3}] [expr {$from_x + 0.3}] [expr {$from_y + 0.3}]]
stage::stack $landing 2 4
set lift_x [expr {$ring_x1 + 1.5}]
stage::path m4 0.6 [list $from_x $from_y $lift_x $from_y $lift_x [expr {$trunk_y + 3.0}]]
stage::stack [list [expr {$lift_x - 0.9}] [expr {$trunk_y + 1.0}] [expr {$lift_x + 0.9}] [expr {$trunk_top - 1.0}]] 4 6

# ground pins
foreach pad $pins {
    lassign $pad x0 y0 x1 y1
    port_um vss metal7 [stage::snap $x0] [stage::snap $y0] [stage::snap $x1] [stage::snap $y1] inout ground
}

# Decoder row over the stages, flipped so that its outputs face down. Each
# output drops on Metal4 to its Metal5 lane, and each lane drops to its
# stage's pin on the pin's layer. The decoder sits where no stage pin is
# under it, so the two kinds of drop never meet.
set pins_by_stage {}
foreach stage $stages {
    set name [dict get $stage name]
    lassign [dict get $placed $name] x y
    set labels [top::labels $name]
    set index [lsearch -exact [dict get $design bits] [dict get $stage bit]]
    foreach {net layer} {bypass 3 attenuate 2} {
        lassign [lindex [dict get $labels $net] 0 1] x0 y0 x1 y1
        lappend pins_by_stage [list ${net}_$index $layer [expr {$x + ($x0 + $x1) / 2.0}]]
    }
}
set pin_xs [lsort -real [lmap pin $pins_by_stage {lindex $pin 2}]]
set decoder_width [expr {$decoder_x1 - $decoder_x0}]
set centre [expr {($row_x + $row_end) / 2.0}]
set decoder_left ""
foreach left [concat $row_x $pin_xs] right [concat $pin_xs $row_end] {
    set free_left [expr {$left + 2.0}]
    set free_right [expr {$right - 2.0}]
    if {$free_right - $free_left < $decoder_width} continue
    set candidate [expr {max($free_left, min($free_right - $decoder_width, $centre - $decoder_width / 2.0))}]
    if {$decoder_left eq "" || abs($candidate + $decoder_width / 2.0 - $centre) < abs($decoder_left + $decoder_width / 2.0 - $centre)} {
        set decoder_left $candidate
    }
}
if {$decoder_left eq ""} { error "no gap of [format %.1f $decoder_width] um between the stages' control pins for the decoder" }

set lane_count [llength $pins_by_stage]
set lane_bottom [expr {$stage_top + $top::lane_clear}]
set lane_top [expr {$lane_bottom + ($lane_count - 1) * $top::lane_pitch}]
# flipped: child y maps to decoder_y - y, so its top edge lands on the bottom
set decoder_y [stage::snap [expr {$lane_top + $top::lane_clear + 1.0 + $decoder_y1}]]
set decoder_dx [stage::snap [expr {$decoder_left - $decoder_x0}]]
set decoder [stage::place [dict create cell decoder_row] v $decoder_dx $decoder_y decoder]
proc top::decoder_pin {name} {
    upvar 1 decoder_labels labels decoder_dx dx decoder_y dy
    lassign [lindex [dict get $labels $name] 0] layer rect
    stage::transform $rect v $dx $dy
}

set lane_y $lane_bottom
foreach pin $pins_by_stage {
    lassign $pin net layer pin_x
    set lane [list [expr {$lane_y - $top::lane_width / 2.0}] [expr {$lane_y + $top::lane_width / 2.0}]]
    lassign [top::decoder_pin $net] out_x0 out_y0 out_x1 out_y1
    set out_x [expr {($out_x0 + $out_x1) / 2.0}]

    # decoder output on Metal2 out of the row, clear of its vdd strap, then down on Metal4
    set landing [list [expr {$out_x - 0.3}] [expr {$out_y0 - 1.0}] [expr {$out_x + 0.3}] [expr {$out_y0 - 0.4}]]
    stage::draw m2 [list [expr {$out_x - 0.15}] [lindex $landing 1] [expr {$out_x + 0.15}] $out_y1]
    stage::stack $landing 2 4
    stage::draw m4 [list [expr {$out_x - 0.3}] [expr {$lane_y - 0.3}] [expr {$out_x + 0.3}] [lindex $landing 3]]
    stage::stack [list [expr {$out_x - 0.3}] [expr {$lane_y - 0.3}] [expr {$out_x + 0.3}] [expr {$lane_y + 0.3}]] 4 5

    # lane along to the stage pin
    stage::draw m5 [list [expr {min($out_x, $pin_x) - 0.3}] [lindex $lane 0] [expr {max($out_x, $pin_x) + 0.3}] [lindex $lane 1]]

    # down to the pin on its own layer
    stage::stack [list [expr {$pin_x - 0.3}] [expr {$lane_y - 0.3}] [expr {$pin_x + 0.3}] [expr {$lane_y + 0.3}]] $layer 5
    stage::draw m$layer [list [expr {$pin_x - 0.15}] [expr {$stage_top - 0.3}] [expr {$pin_x + 0.15}] [expr {$lane_y + 0.3}]]
    set lane_y [expr {$lane_y + $top::lane_pitch}]
}

# decoder supplies: vss along its rail to the left column's riser, vdd out to the right and up
lassign [top::decoder_pin vss] vss_x0 vss_y0 vss_x1 vss_y1
lassign [top::decoder_pin vdd] vdd_x0 vdd_y0 vdd_x1 vdd_y1
lassign [top::decoder_pin enable] enable_x0 enable_y0 enable_x1 enable_y1
set block_top [expr {max($enable_y1 + $top::input_run, $height)}]
stage::draw m7 [list $right_feeds_x $rf_out_y0 $right_spiral_x $block_top]
port_um rf_out metal7 [stage::snap $right_feeds_x] [stage::snap [expr {$block_top - 1.0}]] \
    [stage::snap $right_spiral_x] [stage::snap $block_top] inout
set riser_x $column_x
stage::draw m3 [list $riser_x $vss_y0 $vss_x1 $vss_y1]
stage::draw m3 [list $riser_x [expr {$plane_top - 1.0}] [expr {$riser_x + $top::riser}] $vss_y1]
set vdd_right [expr {$vdd_x1 + 3.0}]
stage::draw m3 [list $vdd_x0 $vdd_y0 $vdd_right $vdd_y1]
stage::draw m3 [list [expr {$vdd_right - 1.0}] $vdd_y0 $vdd_right $block_top]
port_um vdd metal3 [stage::snap [expr {$vdd_right - 1.0}]] [stage::snap [expr {$block_top - 1.0}]] [stage::snap $vdd_right] [stage::snap $block_top] inout power

# decoder inputs up to the top edge
stage::draw m3 [list $enable_x0 $enable_y0 [expr {$enable_x0 + 1.0}] $block_top]
port_um enable metal3 [stage::snap $enable_x0] [stage::snap [expr {$block_top - 1.0}]] [stage::snap [expr {$enable_x0 + 1.0}]] [stage::snap $block_top] input
for {set index 0} {$index < [llength [dict get $design bits]]} {incr index} {
    lassign [top::decoder_pin code_$index] code_x0 code_y0 code_x1 code_y1
    stage::draw m2 [list $code_x0 $code_y0 $code_x1 $block_top]
    port_um code_$index metal2 [stage::snap $code_x0] [stage::snap [expr {$block_top - 1.0}]] [stage::snap $code_x1] [stage::snap $block_top] input
}

# floor plan of the vss return, for checks/return_inductance.py
set plan [list "# vss return of step_attenuator, written by layout/step_attenuator.tcl; um" \
    [format "plane %.3f %.3f %.3f" $plane_x0 $plane_x1 [expr {$top::bands * $top::band_height}]]]
foreach pad $pins {
    lappend plan [format "ground %.3f" [expr {([lindex $pad 0] + [lindex $pad 2]) / 2.0}]]
}
foreach stage $stages {
    set name [dict get $stage name]
    set x [lindex [dict get $placed $name] 0]
    dict for {arm arm_x} [top::arms $name] {
        lappend plan [format "arm %s %s %.3f" $name $arm [expr {$x + $arm_x}]]
    }
}
gomatt::write_file [file join $root build/gds/step_attenuator.plan] "[join $plan \n]\n"
