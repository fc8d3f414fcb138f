# Shared drawing helpers for the Magic layout scripts

# paint a layer over a box in microns
proc paint_um {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# port label on metal, in the top cell
proc port_um {name layer x0 y0 x1 y1 {class inout} {use signal}} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
    port class $class
    port use $use
}

# empty the edit cell, since build.tcl loads the .mag of any earlier build and
# the script would otherwise draw over it
proc clear_cell {} {
    select top cell
    select area
    delete
    select clear
}

# rppd segment from the kit generator, flattened at the origin, PLUS on the upper head
proc rppd_segment {w l} {
    # 'bar 0': a contact bar breaks CntB.h1. 'vias 0': the generator's Metal2 head pads
    # fall under M2.d on a narrow head and under M2.b between facing heads in an array.
    # No guard ring; the array draws the substrate ties.
    set resistor [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0 guard 0 vias 0]
    box values 0 0 0 0
    getcell $resistor child 0 0 parent 0 0
    identify segment
    flatten -doinplace segment
    select top cell
    erase labels

    set saved [units]
    units microns
    # head Metal1 is lengthened outwards where a narrow head leaves it under M1.d
    foreach {name side} {PLUS 1 MINUS -1} {
        box values -${l}um [expr {$side < 0 ? -$l : 0}]um ${l}um [expr {$side < 0 ? 0 : $l}]um
        select area metal1
        lassign [select bbox] x0 y0 x1 y1
        set height [expr {ceil(0.1 / ($x1 - $x0) * 100) / 100.0}]
        if {$y1 - $y0 < $height} {
            if {$side > 0} {
                set y1 [expr {$y0 + $height}]
            } else {
                set y0 [expr {$y1 - $height}]
            }
            paint_um metal1 $x0 $y0 $x1 $y1
        }
        port_um $name metal1 $x0 $y0 $x1 $y1
    }
    select clear
    units {*}$saved
}

# switch_finger's vertical stack, bottom to top, for the cells that tile it
proc finger_heights {} {
    foreach {name value} {
        tie_bottom -2.24 tie_top -1.84 source_bus_bottom -1.5 source_bus_top -0.5
        gate_bar_bottom 5.21 gate_bar_top 5.51 drain_bus_bottom 5.8 drain_bus_top 6.8
    } {
        uplevel 1 [list set $name $value]
    }
}
