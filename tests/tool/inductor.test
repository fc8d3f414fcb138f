source [file join [file dirname [info script]] helpers.tcl]

set spiral {w 10.0 s 2.1 d 90.0 nr_r 2}

proc path_points {path} {
    set points {}
    foreach segment $path {
        if {[dict get $segment layer] eq "TopVia2"} continue
        lappend points [list [dict get $segment x1] [dict get $segment y1]] [list [dict get $segment x2] [dict get $segment y2]]
    }
    return $points
}

proc path_length {path} {
    set total 0.0
    foreach segment $path {
        if {[dict get $segment layer] eq "TopVia2"} continue
        dict with segment {}
        set total [expr {$total + hypot($x2 - $x1, $y2 - $y1)}]
    }
    return $total
}

# the end of each segment is the start of the next, vias aside
proc path_breaks {path} {
    set breaks 0
    set last {}
    foreach segment $path {
        if {[dict get $segment layer] eq "TopVia2"} continue
        dict with segment {}
        if {$last ne "" && hypot($x1 - [lindex $last 0], $y1 - [lindex $last 1]) > 1e-6} { incr breaks }
        set last [list $x2 $y2]
    }
    return $breaks
}

proc pin_centre {geometry name} {
    foreach pin [dict get $geometry pins] {
        if {[dict get $pin name] eq $name} {
            lassign [dict get $pin box] x0 y0 x1 y1
            return [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
        }
    }
    error "no pin $name"
}

# perimeter of a regular octagon of apothem a is 16 a (sqrt 2 - 1)
test inductor-path-length {centreline against two octagons and two leads by hand} -body {
    set geometry [gomatt::inductor::geometry $spiral]
    set turns [expr {16 * (sqrt(2) - 1) * (50.0 + 62.1)}]
    set leads [expr {2 * (97.1 + 1.0 - 62.1)}]
    set hand [expr {$turns + $leads}]
    set length [path_length [dict get $geometry path]]
    list [expr {abs($length / $hand - 1) < 0.03}] [format %.0f $hand]
} -result {1 815}

test inductor-path-ends {the path runs from LA's pin to LB's without a break} -body {
    set geometry [gomatt::inductor::geometry $spiral]
    set path [dict get $geometry path]
    set first [lindex $path 0]
    set last [lindex $path end]
    lassign [pin_centre $geometry LA] la_x
    lassign [pin_centre $geometry LB] lb_x
    list [near [dict get $first x1] $la_x 1e-6] [near [dict get $last x2] $lb_x 1e-6] [path_breaks $path]
} -result {1 1 0}

test inductor-path-angles {every segment runs at a multiple of 45 degrees} -body {
    set bad {}
    foreach segment [dict get [gomatt::inductor::geometry $spiral] path] {
        if {[dict get $segment layer] eq "TopVia2"} continue
        dict with segment {}
        set dx [expr {abs($x2 - $x1)}]
        set dy [expr {abs($y2 - $y1)}]
        if {$dx > 1e-6 && $dy > 1e-6 && abs($dx - $dy) > 1e-6} { lappend bad $segment }
    }
    set bad
} -result {}

test inductor-path-layers {two turns: one underpass on TopMetal1 between two via groups} -body {
    set layers [lmap segment [dict get [gomatt::inductor::geometry $spiral] path] {dict get $segment layer}]
    list [llength [lsearch -all $layers TopVia2]] [llength [lsearch -all $layers TopMetal1]]
} -result {2 3}

test inductor-three-turns {three turns: two crossings, one at the bottom, and a whole path} -body {
    set geometry [gomatt::inductor::geometry {w 8.0 s 2.1 d 80.0 nr_r 3}]
    set path [dict get $geometry path]
    set layers [lmap segment $path {dict get $segment layer}]
    set low_vias [llength [lsearch -all -regexp [lmap segment $path {
        expr {[dict get $segment layer] eq "TopVia2" && [dict get $segment y] < 0 ? "low" : "-"}
    }] low]]
    list [llength [lsearch -all $layers TopVia2]] $low_vias [path_breaks $path] \
        [llength [dict get $geometry polygons TopMetal1]]
} -result {4 2 0 2}

# the diagonals' ends sit on the grid, so the kit's deck sees 45 degree edges
test inductor-grid {every vertex on the 5 nm grid} -body {
    set off 0
    dict for {layer polygons} [dict get [gomatt::inductor::cell $spiral] polygons] {
        foreach polygon $polygons {
            foreach value $polygon {
                if {abs($value / 0.005 - round($value / 0.005)) > 1e-6} { incr off }
            }
        }
    }
    set off
} -result 0

test inductor-marker {marker 30 um beyond the outer turn, ring outside it} -body {
    set geometry [gomatt::inductor::cell $spiral]
    lassign [dict get $geometry ring] inner outer
    list [dict get $geometry outer_apothem] [dict get $geometry ind_apothem] [expr {$inner > [dict get $geometry ind_apothem]}]
} -result {67.1 97.1 1}

test inductor-ringless {without its ring: the same spiral, no tie or vss pin} -body {
    set with [gomatt::inductor::cell $spiral]
    set without [gomatt::inductor::cell $spiral 0]
    set same 1
    dict for {layer polygons} [dict get $without polygons] {
        if {$polygons ne [dict get $with polygons $layer]} { set same 0 }
    }
    list $same [lsort -unique [lmap layer {Activ.drawing Metal1.drawing pSD.drawing Cont.drawing} {dict exists $without polygons $layer}]] \
        [lmap pin [dict get $without pins] {dict get $pin name}] [dict exists $without ring] \
        [llength [lsearch -all -index 1 [dict get $without texts] vss]]
} -result {1 0 {LA LB} 0 0}

test inductor-cli-ringless {-ringless writes the ring-less drawing under the cell name given} -body {
    set params [file join [temporaryDirectory] ringless.params.tcl]
    set out [file join [temporaryDirectory] ringless.drawing]
    file delete -force $out
    set file [open $params w]
    puts $file [list inductor $spiral]
    close $file
    exec tclsh [file join $::gomatt::home gomatt] port-inductor -ringless port_spiral $params $out
    set file [open $out]
    set lines [split [string trim [read $file]] \n]
    close $file
    file delete $params $out
    list [string match "# port_spiral drawing, generated by tool/gomatt port-inductor from *" [lindex $lines 0]] \
        [llength [lsearch -all -regexp $lines {^polygon (Activ|Metal1|pSD|Cont)\.drawing }]] \
        [llength [lsearch -all -regexp $lines {^polygon IND }]] [llength [lsearch -all -regexp $lines {^pin }]]
} -result {1 0 1 2}

foreach {name arguments message} {
    bad-name {-ringless {port spiral}} {*cell name 'port spiral' is not a plain identifier*}
    no-name {-ringless} {*usage*}
} {
    test inductor-cli-ringless-$name "-ringless with a $name writes nothing" -body {
        set params [file join [temporaryDirectory] ringless.params.tcl]
        set out [file join [temporaryDirectory] ringless.drawing]
        file delete -force $out
        set file [open $params w]
        puts $file [list inductor $spiral]
        close $file
        set status [catch {exec tclsh [file join $::gomatt::home gomatt] port-inductor {*}$arguments $params $out} message]
        file delete $params
        list $status [file exists $out] [string match $expected $message]
    } -setup [list set expected $message] -result {1 0 1}
}

test inductor-least-d {the least d passes and one grid step under it fails} -body {
    set least [expr {ceil([gomatt::inductor::least_d 10.0 2.1] / 0.005) * 0.005}]
    set at [catch {gomatt::inductor::check [list w 10.0 s 2.1 d $least nr_r 2]}]
    set under [input_fault {gomatt::inductor::check [list w 10.0 s 2.1 d [expr {$least - 0.005}] nr_r 2]}]
    list $at $under
} -match glob -result {0 {port inductor d * leaves no room for the crossing*}}

foreach {name spiral_case message} {
    narrow {w 1.995 s 2.1 d 90.0 nr_r 2} {port inductor w 1.995 um is under TopMetal2's least width*}
    close {w 10.0 s 2.095 d 90.0 nr_r 2} {port inductor s 2.095 um is under the least space*}
    one-turn {w 10.0 s 2.1 d 90.0 nr_r 1} {port inductor nr_r '1' is not a whole number*}
    half-turn {w 10.0 s 2.1 d 90.0 nr_r 2.5} {port inductor nr_r '2.5' is not a whole number*}
    text {w abc s 2.1 d 90.0 nr_r 2} {port inductor w 'abc' is not a positive number}
    infinite {w 10.0 s 2.1 d Inf nr_r 2} {port inductor d 'Inf' is not a positive number}
    off-grid {w 10.001 s 2.1 d 90.0 nr_r 2} {port inductor w '10.001' is not on the 0.005 um grid}
    missing {w 10.0 s 2.1 d 90.0} {port inductor * does not give exactly w, s, d and nr_r}
    extra {w 10.0 s 2.1 d 90.0 nr_r 2 l 1} {port inductor * does not give exactly w, s, d and nr_r}
    garbled {w 10.0 s} {port inductor * does not give exactly w, s, d and nr_r}
} {
    test inductor-bad-$name "spiral $name is refused" -body {
        input_fault {gomatt::inductor::geometry $spiral_case}
    } -match glob -result $message
}

test inductor-schematic {the kit's device name with sizes in metres} -body {
    gomatt::inductor::schematic $spiral
} -result ".subckt port_inductor LA LB vss\nX1 LA LB vss inductor2 w=10.0u s=2.1u d=90.0u nr_r=2\n.ends\n"

test inductor-cli-no-spiral {a params file without a spiral writes nothing} -body {
    set params [file join [temporaryDirectory] no_spiral.params.tcl]
    set out [file join [temporaryDirectory] no_spiral]
    file delete -force $out
    set file [open $params w]
    puts $file {order {1} stages {}}
    close $file
    set status [catch {exec tclsh [file join $::gomatt::home gomatt] port-inductor $params $out.drawing $out.spice} message]
    file delete $params
    list $status [file exists $out.drawing] [file exists $out.spice] [string match *key\ inductor* $message]
} -result {1 0 0 1}

cleanupTests
