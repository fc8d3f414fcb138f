# Decoder row: the kit's gates of each bit in one row, outputs up, inputs down

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tool]
package require gomatt

set bits [llength [dict get [gomatt::bench::read_params $params_file] order]]
set kit $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

# output, code and enable pin of each gate, as the netlist writer wires them
set roles {sg13g2_nor2b_1 {Y A B_N} sg13g2_and2_1 {X A B}}
set gates [dict values $gomatt::write::decoder_cells]

# Via1 0.2 um square in Magic's terms, Metal1 0.005 um round it and 0.045 um
# more at two opposite ends (V1.c, V1.c1)
set via 0.2
set end 0.145

# Metal2 width and space (M2.a, M2.b)
set wire 0.2
set space 0.21

proc um {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

# CoreSite, and the size and Metal1 pin rectangles of the named macros
proc read_lef {path macros} {
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set lef [dict create]
    set site 0
    set macro ""
    set pin ""
    set layer ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            SITE {
                # a macro's own 'SITE CoreSite ;' ends in a semicolon
                if {[llength $words] == 2 && [lindex $words 1] eq "CoreSite"} { set site 1 }
            }
            MACRO { set macro [lindex $words 1] }
            PIN { set pin [lindex $words 1] }
            LAYER { set layer [lindex $words 1] }
            SIZE {
                set size [list [lindex $words 1] [lindex $words 3]]
                if {$site} {
                    dict set lef site $size
                } elseif {$macro in $macros} {
                    dict set lef $macro size $size
                }
            }
            RECT {
                if {$macro in $macros && $pin ne "" && $layer eq "Metal1"} {
                    set rects {}
                    if {[dict exists $lef $macro pins $pin]} { set rects [dict get $lef $macro pins $pin] }
                    dict set lef $macro pins $pin [linsert $rects end [lrange $words 1 4]]
                }
            }
            END {
                switch -- [lindex $words 1] \
                    $pin { set pin "" } \
                    $macro { set macro "" } \
                    CoreSite { set site 0 }
            }
        }
    }
    foreach macro $macros {
        if {![dict exists $lef $macro size]} { error "$path has no macro $macro" }
    }
    return $lef
}

# Via1 landing on a pin: the centre of its widest rectangle that holds one
proc landing {rects} {
    set best {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        if {$x1 - $x0 < $::via + 0.01 || $y1 - $y0 < $::via + 0.1} continue
        if {$best eq "" || $x1 - $x0 > [lindex $best 2] - [lindex $best 0]} { set best $rect }
    }
    if {$best eq ""} { error "no pin rectangle holds a Via1 in {$rects}" }
    lassign $best x0 y0 x1 y1
    list [um [expr {($x0 + $x1) / 2.0}]] [um [expr {($y0 + $y1) / 2.0}]]
}

proc via_at {level x y} {
    set half [expr {$::via / 2.0}]
    paint_um via$level [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
}

# vertical Metal2 wire between two via centres
proc column {x y0 y1} {
    set half [expr {$::wire / 2.0}]
    paint_um m2 [um [expr {$x - $half}]] [um [expr {min($y0, $y1) - $::end}]] \
        [um [expr {$x + $half}]] [um [expr {max($y0, $y1) + $::end}]]
}

# Via1 and Via2 stacked on a Metal2 pad wide enough for M2.d
set pad_width 0.5
set pad_height 0.3
proc rail_stack {x y} {
    paint_um m2 [um [expr {$x - $::pad_width / 2.0}]] [um [expr {$y - $::pad_height / 2.0}]] \
        [um [expr {$x + $::pad_width / 2.0}]] [um [expr {$y + $::pad_height / 2.0}]]
    via_at 1 $x $y
    via_at 2 $x $y
}

# rail stacks in every gap between the columns that cross a rail
proc rail_stacks {y columns width} {
    set half [expr {$::wire / 2.0}]
    set left 0
    foreach x [concat [lsort -real $columns] [expr {$width + $half}]] {
        set right [expr {$x - $half}]
        if {$right - $left >= $::pad_width + 2 * $::space} {
            rail_stack [expr {($left + $right) / 2.0}] $y
        }
        set left [expr {$x + $half}]
    }
}

# gate pair from the LEF: pitch, rails and the landings of each role
set lef [read_lef $kit/lef/sg13g2_stdcell.lef $gates]
set site_height [lindex [dict get $lef site] 1]
set offset 0
set landings [dict create]
foreach gate $gates {
    lassign [dict get $lef $gate size] gate_width gate_height
    if {$gate_height != $site_height} { error "$gate is not one CoreSite high" }
    dict set landings $gate offset $offset
    foreach role {output code enable} pin [dict get $roles $gate] {
        lassign [landing [dict get $lef $gate pins $pin]] x y
        dict set landings $gate $role [list [expr {$offset + $x}] $y]
    }
    set offset [expr {$offset + $gate_width}]
}
set pitch $offset
set width [expr {$bits * $pitch}]

# Metal1 rail: the VDD rectangle that runs the whole width of the first gate
set first [lindex $gates 0]
foreach rect [dict get $lef $first pins VDD] {
    lassign $rect x0 rail_low x1 rail_high
    if {$x0 == 0 && $x1 == [lindex [dict get $lef $first size] 0]} break
}
set rail [expr {($rail_high - $rail_low) / 2.0}]

proc points {role} {
    lmap gate $::gates { dict get $::landings $gate $role }
}

# The code bar joins the code columns below the row and must cross no enable column.
set code_xs [lmap point [points code] {lindex $point 0}]
set code_left [tcl::mathfunc::min {*}$code_xs]
set code_right [tcl::mathfunc::max {*}$code_xs]
foreach point [points enable] {
    set x [lindex $point 0]
    if {$x + $wire + $space > $code_left && $x - $wire - $space < $code_right} {
        error "enable column at $x crosses the code bar"
    }
}

# bands below the vss rail and above the vdd rail, the code bar clear of the stack pads
set code_high [expr {-$rail - 0.38}]
set code_low [expr {$code_high - $wire}]
set enable_high [expr {$code_low - $wire}]
set enable_low [expr {$enable_high - 0.3}]
set bottom [expr {$enable_low - 0.2}]
set top [expr {$site_height + $rail + 0.5}]

# The kit cells are read from its GDS after 'gds readonly true', so they keep
# their layers and go out unchanged, and are placed as instances.
gds readonly true
gds read $kit/gds/sg13g2_stdcell.gds

load $cell -silent
clear_cell

# Magic would add pSD of its own where the gates meet, all inside the kit's,
# so the output skips its hierarchy pass and holds only our metal.
cif *hier write disable

# gates
for {set bit 0} {$bit < $bits} {incr bit} {
    dict for {output gate} $gomatt::write::decoder_cells {
        box values 0 0 0 0
        getcell $gate child 0 0 parent [um [expr {$bit * $pitch + [dict get $landings $gate offset]}]]um 0
        identify ${output}_gate_$bit
    }
}

# enable bus, and the supply straps over the rails
paint_um m3 0 [um $enable_low] [um $width] [um $enable_high]
foreach y [list 0 $site_height] {
    paint_um m3 0 [um [expr {$y - $rail}]] [um $width] [um [expr {$y + $rail}]]
}
set enable_y [expr {($enable_low + $enable_high) / 2.0}]
set code_y [expr {($code_low + $code_high) / 2.0}]

set down {}
set up {}
for {set bit 0} {$bit < $bits} {incr bit} {
    set origin [expr {$bit * $pitch}]

    foreach point [points enable] {
        lassign $point x y
        set x [expr {$origin + $x}]
        via_at 1 $x $y
        column $x $enable_y $y
        via_at 2 $x $enable_y
        lappend down $x
    }

    # code: the leftmost column goes on to the bottom edge
    foreach point [points code] {
        lassign $point x y
        set x [expr {$origin + $x}]
        via_at 1 $x $y
        column $x [expr {$x == $origin + $code_left ? $bottom + $end : $code_y}] $y
        lappend down $x
    }
    paint_um m2 [um [expr {$origin + $code_left - $wire / 2.0}]] [um $code_low] \
        [um [expr {$origin + $code_right + $wire / 2.0}]] [um $code_high]

    foreach point [points output] {
        lassign $point x y
        set x [expr {$origin + $x}]
        via_at 1 $x $y
        column $x $y [expr {$top - $end}]
        lappend up $x
    }
}
rail_stacks 0 $down $width
rail_stacks $site_height $up $width

# ports in the schematic's order
set half [expr {$wire / 2.0}]
for {set bit 0} {$bit < $bits} {incr bit} {
    set x [expr {$bit * $pitch + $code_left}]
    port_um code_$bit metal2 [um [expr {$x - $half}]] [um $bottom] [um [expr {$x + $half}]] [um [expr {$bottom + 0.3}]] input
}
port_um enable metal3 0 [um $enable_low] [um $width] [um $enable_high] input
dict for {output gate} $gomatt::write::decoder_cells {
    for {set bit 0} {$bit < $bits} {incr bit} {
        set x [expr {$bit * $pitch + [lindex [dict get $landings $gate output] 0]}]
        port_um ${output}_$bit metal2 [um [expr {$x - $half}]] [um [expr {$top - 0.3}]] [um [expr {$x + $half}]] [um $top] output
    }
}
port_um vdd metal3 0 [um [expr {$site_height - $rail}]] [um $width] [um [expr {$site_height + $rail}]] inout power
port_um vss metal3 0 [um -$rail] [um $width] [um $rail] inout ground
