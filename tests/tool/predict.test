source [file join [file dirname [info script]] helpers.tcl]
namespace eval gomatt::twoport {}

set root [file normalize [file dirname [info script]]/../..]
set design_file $root/design/step_attenuator.tcl
set design [gomatt::design::read $design_file]
set devices $root/build/sizing/step_attenuator.devices.tcl

proc gomatt_cli {args} {
    set status [catch {exec tclsh $::root/tool/gomatt {*}$args 2>@1} output]
    list $status [string trimright [string map {"child process exited abnormally" ""} $output]]
}

# design file text with one line replaced
proc design_case {name old new} {
    set file [open $::design_file]
    set text [read $file]
    close $file
    if {[string first $old $text] < 0} { error "design file has no line '$old'" }
    makeFile [string map [list $old $new] $text] $name.tcl
}

proc table_rows {text} {
    lsearch -all -inline -not -glob [split [string trim $text] \n] {#*}
}

# three lossy stages of 1, 2 and 4 dB, a pi, a tee and a bridged-T
set lossy [ideal_fit ron 3.0 c_on 120 c_off_dg 40 c_off_ds 25 c_off_sg 40 g_on 20 g_off_dg 2]
set trio [lmap bit {1 2 4} {
    set stage [ideal_stage [lindex {pi tee bridged_t} [expr {$bit / 2}]] $bit]
    dict set stage bit $bit
}]
set bare [dict replace [unit_design $design] bits {1 2 4} vss_return_ohm 0.0]

# drawn and schematic predictions

test predict-drawn-equals-schematic-bare {with every layout term at its schematic value the drawn table is the schematic one, row for row} -body {
    set drawn [gomatt::choose::prediction $trio $lossy $bare drawn]
    set schematic [gomatt::choose::prediction $trio $lossy $bare schematic]
    list [llength [table_rows $drawn]] [expr {[table_rows $drawn] eq [table_rows $schematic]}] \
        [string match "# gomatt prediction at typical as drawn, *" [lindex [split $drawn \n] 0]]
} -result {25 1 1}

foreach {term value} {
    layout_factor {ron 1.1 c_on 1.0 c_off_dg 1.0 c_off_ds 1.0}
    stage_wiring {port_ohm 0.4 port_ff 0.0}
    pad_wiring {series_chain_ohm 0.0 shunt_arm_ohm 3.0}
    extraction_pf 0.05
    vss_return_ohm 1.5
} {
    test predict-drawn-term-$term "$term alone moves the drawn prediction and leaves the schematic one" -body {
        set termed [dict replace $bare $term $value]
        set drawn [table_rows [gomatt::choose::prediction $trio $lossy $termed drawn]]
        set schematic [table_rows [gomatt::choose::prediction $trio $lossy $termed schematic]]
        list [expr {$drawn ne $schematic}] \
            [expr {$schematic eq [table_rows [gomatt::choose::prediction $trio $lossy $bare schematic]]}]
    } -result {1 1}
}

test predict-drawn-keeps-design {the drawn prediction is the design's own cascade, code by code} -body {
    set termed [dict replace $bare vss_return_ohm 1.5 extraction_pf 0.05 stage_wiring {port_ohm 0.4 port_ff 15.0}]
    set rows [lrange [table_rows [gomatt::choose::prediction $trio $lossy $termed drawn]] 1 end]
    set misses 0
    foreach tag {0g5 1g5 2g5} {
        set code 0
        foreach parameters [gomatt::choose::code_s $trio $lossy $tag $termed] {
            lassign $parameters s11 s12 s21 s22
            set row [lsearch -inline -glob $rows "$tag\t$code\t*"]
            if {abs([lindex [split $row \t] 2] + [gomatt::twoport::db $s21]) > 1e-6} { incr misses }
            incr code
        }
    }
    set misses
} -result 0

test predict-basis-bad {an unknown basis fails} -body {
    input_fault { gomatt::choose::prediction $trio $lossy $bare layout }
} -result {prediction basis 'layout' is not schematic or drawn}

test predict-schematic-basis-return {the schematic basis has no vss return} -body {
    dict get [gomatt::choose::schematic_basis [dict replace $design vss_return_ohm 2.0]] vss_return_ohm
} -result 0.0

# common vss return against a nodal solution of the whole line

namespace eval nodal {
    namespace path ::gomatt::twoport
}

# Gaussian elimination with partial pivoting on complex {re im} entries
proc nodal::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set best $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {[mod [lindex $matrix $row $column]] > [mod [lindex $matrix $best $column]]} { set best $row }
        }
        if {$best != $column} {
            set swap [lindex $matrix $best]
            lset matrix $best [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $best]
            lset vector $best [lindex $vector $column]
            lset vector $column $swap
        }
        set pivot [lindex $matrix $column $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [div [lindex $matrix $row $column] $pivot]
            for {set inner $column} {$inner < $size} {incr inner} {
                lset matrix $row $inner [sub [lindex $matrix $row $inner] [mul $factor [lindex $matrix $column $inner]]]
            }
            lset vector $row [sub [lindex $vector $row] [mul $factor [lindex $vector $column]]]
        }
    }
    set result [lrepeat $size {0.0 0.0}]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set inner [expr {$row + 1}]} {$inner < $size} {incr inner} {
            set sum [sub $sum [mul [lindex $matrix $row $inner] [lindex $result $inner]]]
        }
        lset result $row [div $sum [lindex $matrix $row $row]]
    }
    return $result
}

# admittance y between nodes p and q, q "ground" for ground
proc nodal::stamp {matrixName p q y} {
    upvar 1 $matrixName matrix
    lset matrix $p $p [add [lindex $matrix $p $p] $y]
    if {$q eq "ground"} return
    lset matrix $q $q [add [lindex $matrix $q $q] $y]
    lset matrix $p $q [sub [lindex $matrix $p $q] $y]
    lset matrix $q $p [sub [lindex $matrix $q $p] $y]
}

# Y parameters between nodes p and q, their common terminal at node r
proc nodal::stamp_y {matrixName p q r y} {
    upvar 1 $matrixName matrix
    lassign $y y11 y12 y21 y22
    set terms [list $p $p $y11 $p $q $y12 $q $p $y21 $q $q $y22 \
        $p $r [neg [add $y11 $y12]] $q $r [neg [add $y21 $y22]] \
        $r $p [neg [add $y11 $y21]] $r $q [neg [add $y12 $y22]] $r $r [add [add $y11 $y12] [add $y21 $y22]]]
    foreach {row column term} $terms {
        lset matrix $row $column [add [lindex $matrix $row $column] $term]
    }
}

# S11 and S21 of one code from a nodal matrix of every node of the line:
# the junctions, each stage's nodes inside its port wiring, a tee's middle
# node and the return, 1 V behind z0 at rf_in and z0 at rf_out. The shunt
# arms and the pad's resistors, bodies and all, have their common terminal at
# the return, and the series switch's and trunk's capacitance is to ground.
proc nodal::s {stages code fit tag design} {
    set w [gomatt::stage::omega $tag]
    set z0 [dict get $design z0]
    set count [llength $stages]
    set nodes [expr {4 * $count + 2}]
    set return [expr {$nodes - 1}]
    set matrix [lrepeat $nodes [lrepeat $nodes {0.0 0.0}]]
    set junction [complex 0 [expr {$w * [dict get $design extraction_pf] * 1e-12 / ($count + 1)}]]
    for {set index 0} {$index <= $count} {incr index} { stamp matrix $index ground $junction }
    stamp matrix $return ground [expr {1.0 / [dict get $design vss_return_ohm]}]
    stamp matrix 0 ground [expr {1.0 / $z0}]
    stamp matrix $count ground [expr {1.0 / $z0}]
    set index 0
    foreach stage $stages {
        set bit [dict get $stage bit]
        set state [expr {($code >> [lsearch -exact [dict get $design bits] $bit]) & 1 ? "attenuate" : "bypass"}]
        set parts [gomatt::stage::parts $stage $state $fit $tag $design]
        set a [expr {$count + 1 + 3 * $index}]
        set b [expr {$a + 1}]
        set middle [expr {$a + 2}]
        stamp matrix $index $a [expr {1.0 / [dict get $parts ohm]}]
        stamp matrix $b [expr {$index + 1}] [expr {1.0 / [dict get $parts ohm]}]
        stamp matrix $a ground [add [dict get $parts wire] [dict get $parts device_a]]
        stamp matrix $b ground [add [dict get $parts wire] [dict get $parts device_b]]
        stamp matrix $a $b [dict get $parts y_switch]
        switch -- [dict get $stage type] {
            pi {
                stamp_y matrix $a $b $return [dict get $parts r r_series]
                foreach node [dict get $parts arm_nodes] { stamp matrix [set $node] $return [dict get $parts arm] }
                stamp matrix $middle ground 1.0
            }
            tee - bridged_t {
                stamp_y matrix $a $middle $return [dict get $parts line]
                stamp_y matrix $middle $b $return [dict get $parts line]
                stamp matrix $middle $return [dict get $parts arm]
                if {[dict get $stage type] eq "bridged_t"} { stamp_y matrix $a $b $return [dict get $parts r r_bridge] }
            }
        }
        incr index
    }
    set drive [lrepeat $nodes {0.0 0.0}]
    lset drive 0 [complex [expr {1.0 / $z0}] 0.0]
    set voltages [solve $matrix $drive]
    list [sub [mul 2 [lindex $voltages 0]] 1] [mul 2 [lindex $voltages $count]]
}

test predict-return-nodal {with a common vss return every code of a pi, tee and bridged-T line agrees with the nodal solution} -body {
    set termed [dict replace $bare vss_return_ohm 1.5 extraction_pf 0.05 stage_wiring {port_ohm 0.4 port_ff 15.0} \
        pad_wiring {series_chain_ohm 2.0 shunt_arm_ohm 3.0}]
    set worst 0.0
    foreach order {{0 1 2} {2 0 1}} {
        set stages [lmap index $order {lindex $trio $index}]
        set code 0
        foreach parameters [gomatt::choose::code_s $stages $lossy 2g5 $termed] {
            lassign $parameters s11 s12 s21 s22
            lassign [nodal::s $stages $code $lossy 2g5 $termed] n11 n21
            foreach mine [list $s11 $s21] theirs [list $n11 $n21] {
                set worst [expr {max($worst, [gomatt::twoport::mod [gomatt::twoport::sub $mine $theirs]])}]
            }
            incr code
        }
    }
    expr {$worst < 1e-9 ? "agrees" : "off by $worst"}
} -result agrees

test predict-return-open-arm {an open arm of a pi takes no current to the return} -body {
    set termed [dict replace $bare bits {1} vss_return_ohm 1.5 stage_wiring {port_ohm 0.4 port_ff 15.0}]
    set pi [dict replace [lindex $trio 0] open_arms a]
    set worst 0.0
    foreach code {0 1} parameters [gomatt::choose::code_s [list $pi] $lossy 1g5 $termed] {
        lassign $parameters s11 s12 s21 s22
        lassign [nodal::s [list $pi] $code $lossy 1g5 $termed] n11 n21
        set worst [expr {max($worst, [gomatt::twoport::mod [gomatt::twoport::sub $s21 $n21]])}]
    }
    expr {$worst < 1e-9}
} -result 1

test predict-return-vanishing {a return of a nanoohm gives the line without one, to 1e-9} -body {
    set tiny [dict replace $bare vss_return_ohm 1e-9]
    set worst 0.0
    foreach with [gomatt::choose::code_s $trio $lossy 1g5 $tiny] without [gomatt::choose::code_s $trio $lossy 1g5 $bare] {
        foreach p $with q $without {
            set worst [expr {max($worst, [gomatt::twoport::mod [gomatt::twoport::sub $p $q]])}]
        }
    }
    expr {$worst < 1e-9}
} -result 1

# With ideal pads every code is exact without a return. The return couples
# the stages, so the largest codes lose the most: code 7 ends short of its
# 7 dB and code 0 keeps its 0 dB, as no shunt arm of a bypassed ideal pad
# draws current.
test predict-return-compresses {a common return takes attenuation from the largest code} -body {
    set ideal [ideal_fit]
    set stages [lmap bit {1 2 4} {dict replace [ideal_stage pi $bit] bit $bit}]
    set losses {}
    foreach ohm {0.0 2.0} {
        set line [dict replace $bare vss_return_ohm $ohm]
        set codes [gomatt::choose::code_s $stages $ideal 1g5 $line]
        lappend losses [format %.3f [expr {-[gomatt::twoport::db [lindex $codes 7 2]]}]]
    }
    list [lindex $losses 0] [expr {[lindex $losses 1] < 6.9}]
} -result {7.000 1}

# design settings

test predict-design-return-bad {vss_return_ohm missing, negative or text fails naming the setting, and 0 is read} -body {
    set line [lsearch -inline [split [read [open $design_file]] \n] {set vss_return_ohm *}]
    list [input_fault { gomatt::design::read [design_case no_return $line ""] }] \
         [input_fault { gomatt::design::read [design_case negative_return $line "set vss_return_ohm -0.1"] }] \
         [input_fault { gomatt::design::read [design_case text_return $line "set vss_return_ohm low"] }] \
         [input_fault { gomatt::design::read [design_case two_return $line "set vss_return_ohm {1 2}"] }] \
         [dict get [gomatt::design::read [design_case zero_return $line "set vss_return_ohm 0"]] vss_return_ohm]
} -match glob -result {{design file * lacks 'vss_return_ohm'} {design file *: vss_return_ohm '-0.1' is not a number of 0 or more} {design file *: vss_return_ohm 'low' is not a number of 0 or more} {design file *: vss_return_ohm '1 2' is not a number of 0 or more} 0}

# command line

test predict-cli-drawn {predict-drawn writes the table as drawn beside predict's schematic one} -body {
    if {![file readable $devices]} { error "no $devices: run make sizing" }
    set params $root/build/sizing/step_attenuator.params.tcl
    set folder [makeDirectory cli_predict]
    lassign [gomatt_cli predict-drawn $design_file $devices $params $folder/drawn.tsv] drawn_status
    lassign [gomatt_cli predict $design_file $devices $params $folder/schematic.tsv] schematic_status
    set drawn [read [open $folder/drawn.tsv]]
    set schematic [read [open $folder/schematic.tsv]]
    list $drawn_status $schematic_status [llength [table_rows $drawn]] \
        [string match "# gomatt prediction at typical as drawn, *vss return*" $drawn] \
        [string match "# gomatt prediction at typical, layout factors 1, *" $schematic] \
        [expr {[table_rows $drawn] ne [table_rows $schematic]}]
} -result {0 0 97 1 1 1}

test predict-cli-drawn-usage {predict-drawn with a missing argument prints the usage and writes nothing} -body {
    set folder [makeDirectory cli_predict_usage]
    lassign [gomatt_cli predict-drawn $design_file $devices $folder/drawn.tsv] status output
    list $status [string match "*gomatt predict-drawn DESIGN DEVICES PARAMS OUTFILE*" $output] [file exists $folder/drawn.tsv]
} -result {1 1 0}

test predict-cli-drawn-bad-params {predict-drawn on a garbled params file fails and writes nothing} -body {
    if {![file readable $devices]} { error "no $devices: run make sizing" }
    set folder [makeDirectory cli_predict_bad]
    set params [makeFile "order {1 2} stages \{" garbled.params.tcl]
    lassign [gomatt_cli predict-drawn $design_file $devices $params $folder/drawn.tsv] status output
    list $status [string match "gomatt: *" $output] [string match "*internal error*" $output] [file exists $folder/drawn.tsv]
} -result {1 1 0 0}

cleanupTests
