# Lumped two-pi model of the drawn port inductor (inductor2), from the
# centreline path that gomatt::inductor::geometry returns and the kit's stack.
# Lengths in the path are um, every value handed out is SI.

namespace eval gomatt::inductor {
    variable mu0 [expr {4e-7 * acos(-1)}]
    variable eps0 8.8541878128e-12
    # silicon, as in the SG13G2 Process Specification, figure 1.1.2
    variable silicon_er 11.9
    variable metals {TopMetal2 TopMetal1}
    variable via TopVia2

    # cells of a quarter of a bar's section in the skin solution, across and through
    variable skin_cells {12 5}
    variable skin_cache [dict create]
    variable group_cache [dict create]
    variable air_cache [dict create]

    # 8-point Gauss-Legendre on -1..1
    variable gauss {
        -0.9602898564975363 0.1012285362903763 -0.7966664774136267 0.2223810344533745
        -0.5255324099163290 0.3137066458778873 -0.1834346424956498 0.3626837833783620
         0.1834346424956498 0.3626837833783620  0.5255324099163290 0.3137066458778873
         0.7966664774136267 0.2223810344533745  0.9602898564975363 0.1012285362903763
    }

    # substrate under the spiral, unless the design sets substrate_ohm_cm
    variable substrate_ohm_cm 50.0
    variable substrate_source "SG13G2 Process Specification, section 2.13, RSBLK target"
    # The die thickness is not in the kit, so 150 um is assumed, as in the
    # field solution. The backside floats.
    variable substrate_um 150.0
    # The tie ring's contact with the silicon is taken 3 um wide, as the field
    # solution meshes it. The drawn p+ strip is 0.6 um, but the p-well outside
    # the PWell block (2 um of it between the block and the middle of each
    # side) carries the current into it.
    variable tie_width 3.0
    # longest piece of a source or of the tie ring in the substrate solution (um)
    variable source_step 5.0
    variable tie_step 8.0

    # names of one spiral's values in the model file
    variable stored {series_l series_r_dc skin_r skin_l coupling_c c_ox r_sub c_sub}
}

# kit files

proc gomatt::inductor::kit_files {{root {}}} {
    global env
    if {$root eq ""} {
        if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
            gomatt::fail "inductor: PDK_ROOT is not set"
        }
        set root $env(PDK_ROOT)
    }
    set tech [file join $root ihp-sg13g2 libs.tech]
    dict create itf [file join $tech parasitics itf sg13g2_typ.itf] \
        heights [file join $tech klayout tech d25 sg13g2_beol.lyd25]
}

proc gomatt::inductor::is_number {text} {
    expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text] && [gomatt::is_finite $text]}
}

# Every line of the ITF must parse. A name given twice must say the same
# both times (the kit's file repeats oxTopMetal2 word for word).
# Returns {layers sequence}: layers by name, and every DIELECTRIC and
# CONDUCTOR line in file order (top down) as {kind name fields}.
proc gomatt::inductor::read_itf {path} {
    set text [gomatt::read_text $path "inductor: kit ITF"]
    set layers [dict create]
    set sequence {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "\$" || [regexp {^TECHNOLOGY\s*=\s*\w+$} $line]} continue
        if {![regexp {^(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^\{\}]*)\}$} $line -> kind name body]} {
            gomatt::fail "inductor: unparsed line $number of $path: $line"
        }
        set fields [dict create kind $kind]
        foreach item [regexp -all -inline {\S+} $body] {
            if {![regexp {^(\w+)=(\S+)$} $item -> key value]} {
                gomatt::fail "inductor: unparsed field '$item' on line $number of $path"
            }
            dict set fields $key $value
        }
        if {[dict exists $layers $name] && [dict get $layers $name] ne $fields} {
            gomatt::fail "inductor: line $number of $path gives $name again with other values"
        }
        dict set layers $name $fields
        if {$kind ne "VIA"} { lappend sequence [list $kind $name $fields] }
    }
    list $layers $sequence
}

# z(...) lines of the BEOL 2.5D viewer stack: layer -> {zstart height}
proc gomatt::inductor::read_heights {path} {
    set text [gomatt::read_text $path "inductor: kit BEOL stack"]
    set heights [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^\s*z\(} $line]} continue
        if {![regexp {^\s*z\((\w+),.*zstart:\s*([^,\s]+),\s*height:\s*([^,\s]+)} $line -> layer start height]
                || ![is_number $start] || ![is_number $height]} {
            gomatt::fail "inductor: unparsed line $number of $path: [string trim $line]"
        }
        dict set heights $layer [list $start $height]
    }
    return $heights
}

# The figures the model takes from the kit, checked where they are read
proc gomatt::inductor::stack {{root {}}} {
    variable metals
    variable via
    set files [kit_files $root]
    set itf_path [dict get $files itf]
    set heights_path [dict get $files heights]
    lassign [read_itf $itf_path] itf sequence
    set heights [read_heights $heights_path]

    set stack [dict create files $files]
    foreach layer $metals {
        if {![dict exists $itf $layer] || [dict get $itf $layer kind] ne "CONDUCTOR"} {
            gomatt::fail "inductor: $itf_path gives no conductor $layer"
        }
        foreach {key name} {THICKNESS thickness RPSQ sheet} {
            if {![dict exists $itf $layer $key]} { gomatt::fail "inductor: $itf_path gives no $key for $layer" }
            set value [dict get $itf $layer $key]
            if {![is_number $value] || $value <= 0} {
                gomatt::fail "inductor: $key '$value' of $layer in $itf_path is not a positive number"
            }
            dict set stack $layer $name $value
        }
        if {![dict exists $heights $layer]} { gomatt::fail "inductor: $heights_path gives no height for $layer" }
        lassign [dict get $heights $layer] bottom height
        if {$bottom <= 0} { gomatt::fail "inductor: $layer starts at $bottom um in $heights_path, not above the substrate" }
        # The two files must describe one stack
        set thickness [dict get $stack $layer thickness]
        if {abs($height - $thickness) > 0.01 * $thickness} {
            gomatt::fail "inductor: $layer is $height um thick in $heights_path but $thickness um in $itf_path"
        }
        dict set stack $layer bottom $bottom
    }
    if {![dict exists $itf $via RPV] || [dict get $itf $via kind] ne "VIA"} {
        gomatt::fail "inductor: $itf_path gives no resistance for $via"
    }
    set ohm [dict get $itf $via RPV]
    if {![is_number $ohm] || $ohm <= 0} { gomatt::fail "inductor: RPV '$ohm' of $via in $itf_path is not a positive number" }
    dict set stack via_ohm $ohm

    if {![dict exists $itf oxTopMetal1 ER]} { gomatt::fail "inductor: $itf_path gives no ER for oxTopMetal1" }
    set er [dict get $itf oxTopMetal1 ER]
    if {![is_number $er] || $er < 1} { gomatt::fail "inductor: ER '$er' of oxTopMetal1 in $itf_path is not a permittivity" }
    dict set stack oxide_er $er
    set bands [dielectric_bands $sequence $stack $itf_path]
    foreach key {surface air} { dict set stack $key [dict get $bands $key] }
    foreach layer $metals {
        foreach key {below_er around_er} { dict set stack $layer $key [dict get $bands $layer $key] }
    }
    return $stack
}

# The ITF's dielectrics placed so that TopMetal2 sits where the 2.5D stack
# puts it: the silicon surface under the field oxide, where the air begins,
# and for each metal the series mean permittivity below its bottom and the
# thickness-weighted mean from its bottom to the air
proc gomatt::inductor::dielectric_bands {sequence stack path} {
    variable metals
    set z 0.0
    set bands {}
    set bottoms [dict create]
    set air ""
    foreach line [lreverse $sequence] {
        lassign $line kind name fields
        if {$kind eq "CONDUCTOR"} {
            dict set bottoms $name $z
            continue
        }
        foreach key {THICKNESS ER} {
            if {![dict exists $fields $key] || ![is_number [dict get $fields $key]] || [dict get $fields $key] <= 0} {
                gomatt::fail "inductor: dielectric $name in $path has no positive $key"
            }
        }
        set er [dict get $fields ER]
        if {$er == 1.0} {
            if {$air eq ""} { set air $z }
            continue
        }
        if {$air ne ""} { gomatt::fail "inductor: $path lists dielectric $name above the air" }
        set top [expr {$z + [dict get $fields THICKNESS]}]
        lappend bands [list $z $top $er]
        set z $top
    }
    if {$air eq ""} { gomatt::fail "inductor: $path gives no air (ER 1.0) above the stack" }
    if {![dict exists $bottoms TopMetal2]} { gomatt::fail "inductor: $path gives no conductor TopMetal2" }
    set shift [expr {[dict get $stack TopMetal2 bottom] - [dict get $bottoms TopMetal2]}]
    set result [dict create surface $shift air [expr {$air + $shift}]]
    foreach layer $metals {
        set bottom [expr {[dict get $bottoms $layer] + $shift}]
        if {abs($bottom - [dict get $stack $layer bottom]) > 0.01} {
            gomatt::fail [format "inductor: %s starts at %.3f um by %s but at %g um in the 2.5D stack" \
                $layer $bottom $path [dict get $stack $layer bottom]]
        }
        set series 0.0
        set weighted 0.0
        foreach band $bands {
            lassign $band low high er
            set low [expr {$low + $shift}]
            set high [expr {$high + $shift}]
            set below [expr {max(0.0, min($high, $bottom) - $low)}]
            set above [expr {max(0.0, $high - max($low, $bottom))}]
            set series [expr {$series + $below / $er}]
            set weighted [expr {$weighted + $above * $er}]
        }
        dict set result $layer below_er [expr {($bottom - $shift) / $series}]
        dict set result $layer around_er [expr {$weighted / ($air - $bottom + $shift)}]
    }
    return $result
}

# spiral and path

# w s d in um, nr_r whole turns
proc gomatt::inductor::check_spiral {spiral} {
    if {[catch {dict size $spiral}] || [lsort [dict keys $spiral]] ne {d nr_r s w}} {
        gomatt::fail "inductor: spiral '$spiral' does not give exactly w, s, d and nr_r"
    }
    foreach name {w s d nr_r} {
        set value [dict get $spiral $name]
        if {![is_number $value] || $value <= 0} {
            gomatt::fail "inductor: $name '$value' is not a positive number"
        }
    }
    set turns [dict get $spiral nr_r]
    if {$turns != round($turns) || $turns < 2} {
        gomatt::fail "inductor: nr_r '$turns' is not a whole number of 2 or more"
    }
}

# Checked path with each segment's direction, length and height. Segments
# must join end to start, and the layer may change only across a via group.
proc gomatt::inductor::segments {path stack} {
    variable metals
    variable via
    if {[catch {llength $path} count] || $count == 0} { gomatt::fail "inductor: the path is empty or not a list" }
    set result {}
    set index 0
    set last {}
    set via_since 0
    foreach item $path {
        incr index
        if {[catch {dict get $item layer} layer]} { gomatt::fail "inductor: path item $index '$item' has no layer" }
        if {$layer eq $via} {
            foreach key {x y count} {
                if {![dict exists $item $key] || ![is_number [dict get $item $key]]} {
                    gomatt::fail "inductor: path item $index ($via) has no number $key"
                }
            }
            set count [dict get $item count]
            if {$count != round($count) || $count < 1} {
                gomatt::fail "inductor: path item $index has via count '$count'"
            }
            if {$last ne ""} {
                set gap [expr {hypot([dict get $item x] - [dict get $last x2], [dict get $item y] - [dict get $last y2])}]
                if {$gap > 1e-3} { gomatt::fail "inductor: path item $index ($via) is $gap um off the end of the segment before it" }
            }
            lappend result [dict create kind via x [dict get $item x] y [dict get $item y] count $count]
            set via_since 1
            continue
        }
        if {$layer ni $metals} { gomatt::fail "inductor: path item $index is on '$layer', not on [join $metals { or }] or $via" }
        foreach key {x1 y1 x2 y2 width} {
            if {![dict exists $item $key] || ![is_number [dict get $item $key]]} {
                gomatt::fail "inductor: path item $index has no number $key"
            }
        }
        dict with item {}
        set length [expr {hypot($x2 - $x1, $y2 - $y1)}]
        if {$length < 1e-3} { gomatt::fail "inductor: path item $index has no length" }
        if {$width <= 0} { gomatt::fail "inductor: path item $index has width $width" }
        if {$last ne ""} {
            set gap [expr {hypot($x1 - [dict get $last x2], $y1 - [dict get $last y2])}]
            if {$gap > 1e-3} { gomatt::fail "inductor: path item $index starts $gap um from the end of the segment before it" }
            if {$layer ne [dict get $last layer] && !$via_since} {
                gomatt::fail "inductor: path item $index changes layer without a via group"
            }
        }
        set thickness [dict get $stack $layer thickness]
        set segment [dict create kind segment layer $layer x1 $x1 y1 $y1 x2 $x2 y2 $y2 width $width \
            length $length ux [expr {($x2 - $x1) / $length}] uy [expr {($y2 - $y1) / $length}] \
            thickness $thickness z [expr {[dict get $stack $layer bottom] + $thickness / 2.0}] \
            bottom [dict get $stack $layer bottom]]
        lappend result $segment
        set last $segment
        set via_since 0
    }
    if {$last eq ""} { gomatt::fail "inductor: the path has no segment" }
    return $result
}

proc gomatt::inductor::metal_segments {items} {
    lmap item $items {expr {[dict get $item kind] eq "segment" ? $item : [continue]}}
}

# partial inductances

proc gomatt::inductor::asinh {x} {
    if {$x < 0} { return [expr {-log(-$x + sqrt($x * $x + 1.0))}] }
    expr {log($x + sqrt($x * $x + 1.0))}
}

# Grover's self inductance of a straight bar of rectangular section, um in, H out
proc gomatt::inductor::bar_self {length width thickness} {
    variable mu0
    set sum [expr {$width + $thickness}]
    expr {$mu0 / (2.0 * acos(-1)) * $length * 1e-6 * (log(2.0 * $length / $sum) + 0.50049 + $sum / (3.0 * $length))}
}

# Fourth antiderivative of ln r over the plane (d2/du2 d2/dv2 of it is ln r)
proc gomatt::inductor::log_antiderivative {u v} {
    set r2 [expr {$u * $u + $v * $v}]
    if {$r2 == 0.0} { return 0.0 }
    set value [expr {-($u**4 - 6.0 * $u * $u * $v * $v + $v**4) * log($r2) / 48.0 - 25.0 / 48.0 * $u * $u * $v * $v}]
    if {$u != 0.0} { set value [expr {$value + $u**3 * $v * atan(double($v) / $u) / 6.0}] }
    if {$v != 0.0} { set value [expr {$value + $u * $v**3 * atan(double($u) / $v) / 6.0}] }
    return $value
}

# Mean of ln r between two rectangles {x0 x1 y0 y1}, exactly
proc gomatt::inductor::mean_log_distance {a b} {
    lassign $a ax0 ax1 ay0 ay1
    lassign $b bx0 bx1 by0 by1
    set us [list [expr {$bx1 - $ax0}] 1 [expr {$bx0 - $ax0}] -1 [expr {$bx1 - $ax1}] -1 [expr {$bx0 - $ax1}] 1]
    set vs [list [expr {$by1 - $ay0}] 1 [expr {$by0 - $ay0}] -1 [expr {$by1 - $ay1}] -1 [expr {$by0 - $ay1}] 1]
    set sum 0.0
    foreach {u su} $us {
        foreach {v sv} $vs {
            set sum [expr {$sum + $su * $sv * [log_antiderivative $u $v]}]
        }
    }
    expr {$sum / (($ax1 - $ax0) * ($ay1 - $ay0) * ($bx1 - $bx0) * ($by1 - $by0))}
}

# Geometric mean distance of two bar sections, the second offset by
# (across, up) from the first. A zero width is a filament.
proc gomatt::inductor::section_gmd {width_a thickness_a width_b thickness_b across up} {
    set distance [expr {hypot($across, $up)}]
    set size [expr {max($width_a, $thickness_a, $width_b, $thickness_b)}]
    if {$width_a == 0 || $thickness_a == 0 || $width_b == 0 || $thickness_b == 0 || $distance > 20.0 * $size} {
        return $distance
    }
    set a [list [expr {-$width_a / 2.0}] [expr {$width_a / 2.0}] [expr {-$thickness_a / 2.0}] [expr {$thickness_a / 2.0}]]
    set b [list [expr {$across - $width_b / 2.0}] [expr {$across + $width_b / 2.0}] \
        [expr {$up - $thickness_b / 2.0}] [expr {$up + $thickness_b / 2.0}]]
    expr {exp([mean_log_distance $a $b])}
}

# double integral of 1/r over two parallel filaments along one axis,
# the first from 0 to length, the second from low to high, at distance.
# On one line (distance 0) the ln terms cancel unless the two overlap.
proc gomatt::inductor::parallel_integral {length low high distance} {
    set total 0.0
    set corners [list $high 1 $low -1 [expr {$high - $length}] -1 [expr {$low - $length}] 1]
    if {$distance == 0} {
        if {$low < $length && $high > 0} { gomatt::fail "inductor: two segments overlap on one line" }
        foreach {u sign} $corners {
            set u [expr {abs($u)}]
            if {$u > 0} { set total [expr {$total + $sign * ($u * log(2.0 * $u) - $u)}] }
        }
        return $total
    }
    foreach {u sign} $corners {
        set total [expr {$total + $sign * ($u * [asinh [expr {double($u) / $distance}]] - hypot($u, $distance))}]
    }
    return $total
}

proc gomatt::inductor::point_on {segment fraction} {
    dict with segment {}
    list [expr {$x1 + $fraction * ($x2 - $x1)}] [expr {$y1 + $fraction * ($y2 - $y1)}] $z
}

# distance from a point to a segment, in 3-D
proc gomatt::inductor::distance_to {point segment} {
    lassign $point px py pz
    dict with segment {}
    set along [expr {max(0.0, min($length, ($px - $x1) * $ux + ($py - $y1) * $uy))}]
    expr {sqrt(($px - $x1 - $along * $ux)**2 + ($py - $y1 - $along * $uy)**2 + ($pz - $z)**2)}
}

# Double integral of 1/r over two straight filaments that are not parallel:
# the inner one in closed form, the outer by Gauss-Legendre on panels no
# longer than half the filaments' least distance
proc gomatt::inductor::skew_integral {a b} {
    variable gauss
    set la [dict get $a length]
    set lb [dict get $b length]
    lassign [list [dict get $b x1] [dict get $b y1] [dict get $b z] [dict get $b ux] [dict get $b uy]] bx by bz bux buy

    set least Inf
    for {set k 0} {$k <= 16} {incr k} {
        set least [expr {min($least, [distance_to [point_on $a [expr {$k / 16.0}]] $b])}]
    }
    set panels [expr {min(256, max(1, int(ceil(2.0 * $la / max($least, 1e-9)))))}]
    set step [expr {$la / $panels}]
    set total 0.0
    for {set panel 0} {$panel < $panels} {incr panel} {
        foreach {node weight} $gauss {
            set s [expr {($panel + 0.5 + 0.5 * $node) * $step}]
            set px [expr {[dict get $a x1] + $s * [dict get $a ux] - $bx}]
            set py [expr {[dict get $a y1] + $s * [dict get $a uy] - $by}]
            set pz [expr {[dict get $a z] - $bz}]
            set t0 [expr {$px * $bux + $py * $buy}]
            set h [expr {sqrt(($px - $t0 * $bux)**2 + ($py - $t0 * $buy)**2 + $pz * $pz)}]
            if {$h < 1e-9} { gomatt::fail "inductor: two segments on one layer cross each other" }
            set inner [expr {[asinh [expr {($lb - $t0) / $h}]] + [asinh [expr {$t0 / $h}]]}]
            set total [expr {$total + 0.5 * $step * $weight * $inner}]
        }
    }
    return $total
}

# Grover's double integral of 1/r for two filaments that meet at a point,
# with far_apart the distance between their other ends
proc gomatt::inductor::meeting_integral {la lb far_apart} {
    set atanh_a [expr {$lb / ($la + $far_apart)}]
    set atanh_b [expr {$la / ($lb + $far_apart)}]
    expr {$la * log((1.0 + $atanh_a) / (1.0 - $atanh_a)) + $lb * log((1.0 + $atanh_b) / (1.0 - $atanh_b))}
}

# Partial mutual inductance of two segments (H), signed by their current
# directions: parallel bars by Grover's filament formula at the sections'
# geometric mean distance, others as filaments
proc gomatt::inductor::mutual {a b} {
    variable mu0
    set dot [expr {[dict get $a ux] * [dict get $b ux] + [dict get $a uy] * [dict get $b uy]}]
    if {abs([dict get $a z] - [dict get $b z]) < 1e-9 && [cross $a $b]} {
        gomatt::fail "inductor: two segments on one layer cross each other"
    }
    if {abs($dot) < 1e-9} { return 0.0 }
    set cross [expr {[dict get $a ux] * [dict get $b uy] - [dict get $a uy] * [dict get $b ux]}]
    set scale [expr {$mu0 / (4.0 * acos(-1)) * 1e-6}]
    set la [dict get $a length]

    if {abs($cross) < 1e-9} {
        set dx [expr {[dict get $b x1] - [dict get $a x1]}]
        set dy [expr {[dict get $b y1] - [dict get $a y1]}]
        set start [expr {$dx * [dict get $a ux] + $dy * [dict get $a uy]}]
        set end [expr {$start + $dot * [dict get $b length]}]
        set across [expr {-$dx * [dict get $a uy] + $dy * [dict get $a ux]}]
        set up [expr {[dict get $b z] - [dict get $a z]}]
        set distance [section_gmd [dict get $a width] [dict get $a thickness] \
            [dict get $b width] [dict get $b thickness] $across $up]
        return [expr {$scale * ($dot > 0 ? 1 : -1) * [parallel_integral $la [expr {min($start, $end)}] [expr {max($start, $end)}] $distance]}]
    }

    # a shared end on one layer
    foreach {ka kb} {2 1 1 2 1 1 2 2} {
        set gap [expr {hypot([dict get $a x$ka] - [dict get $b x$kb], [dict get $a y$ka] - [dict get $b y$kb])}]
        if {$gap < 1e-6 && abs([dict get $a z] - [dict get $b z]) < 1e-9} {
            set oa [expr {3 - $ka}]
            set ob [expr {3 - $kb}]
            set far [expr {hypot([dict get $a x$oa] - [dict get $b x$ob], [dict get $a y$oa] - [dict get $b y$ob])}]
            return [expr {$scale * $dot * [meeting_integral $la [dict get $b length] $far]}]
        }
    }
    expr {$scale * $dot * [skew_integral $a $b]}
}

# whether two segments cross in plan, away from their ends
proc gomatt::inductor::cross {a b} {
    set sides {}
    foreach {p q} [list $a $b $b $a] {
        set ex [expr {[dict get $p x2] - [dict get $p x1]}]
        set ey [expr {[dict get $p y2] - [dict get $p y1]}]
        foreach k {1 2} {
            lappend sides [expr {$ex * ([dict get $q y$k] - [dict get $p y1]) - $ey * ([dict get $q x$k] - [dict get $p x1])}]
        }
    }
    lassign $sides first second third fourth
    expr {$first * $second < 0 && $third * $fourth < 0}
}

# Inductance matrix of the metal segments: diagonal self, off-diagonal mutual
proc gomatt::inductor::inductance_matrix {segments} {
    set count [llength $segments]
    set matrix [lrepeat $count [lrepeat $count 0.0]]
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $segments $i]
        lset matrix $i $i [bar_self [dict get $a length] [dict get $a width] [dict get $a thickness]]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set value [mutual $a [lindex $segments $j]]
            lset matrix $i $j $value
            lset matrix $j $i $value
        }
    }
    return $matrix
}

# Greenhouse: the series inductance is the sum of every entry. The via
# stacks are left out, as they are short and stand square to every segment.
proc gomatt::inductor::series_l {path stack} {
    set total 0.0
    foreach row [inductance_matrix [metal_segments [segments $path $stack]]] {
        foreach value $row { set total [expr {$total + $value}] }
    }
    return $total
}

# resistance

proc gomatt::inductor::dc_r {path stack} {
    set total 0.0
    foreach item [segments $path $stack] {
        if {[dict get $item kind] eq "via"} {
            set total [expr {$total + double([dict get $stack via_ohm]) / [dict get $item count]}]
        } else {
            set sheet [dict get $stack [dict get $item layer] sheet]
            set total [expr {$total + $sheet * [dict get $item length] / [dict get $item width]}]
        }
    }
    return $total
}

# matrix x = rhs by Gaussian elimination with partial pivoting
proc gomatt::inductor::solve {matrix rhs} {
    set n [llength $rhs]
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} { set pivot $i }
        }
        if {$pivot != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $row
            set value [lindex $rhs $k]
            lset rhs $k [lindex $rhs $pivot]
            lset rhs $pivot $value
        }
        set top [lindex $matrix $k]
        set diagonal [lindex $top $k]
        if {$diagonal == 0.0} { error "singular system in the skin solution" }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set row [lindex $matrix $i]
            set factor [expr {[lindex $row $k] / $diagonal}]
            if {$factor == 0.0} continue
            for {set j $k} {$j < $n} {incr j} {
                lset row $j [expr {[lindex $row $j] - $factor * [lindex $top $j]}]
            }
            lset matrix $i $row
            lset rhs $i [expr {[lindex $rhs $i] - $factor * [lindex $rhs $k]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set row [lindex $matrix $i]
        set sum [lindex $rhs $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $row $j] * [lindex $x $j]}]
        }
        lset x $i [expr {$sum / [lindex $row $i]}]
    }
    return $x
}

# Internal impedance per metre {re im} of a long conductor whose section is
# symmetric about both axes, given by the rectangles {x0 x1 y0 y1} (um) of
# its quarter at x, y >= 0. Each cell carries one current, and every cell
# sees the same voltage per length (a 2-D partial element solution).
proc gomatt::inductor::section_impedance {cells resistivity omega} {
    variable mu0
    set n [llength $cells]
    set scale [expr {-$mu0 / (2.0 * acos(-1))}]
    set reactance [lrepeat $n [lrepeat $n 0.0]]
    set resistance {}
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $cells $i] x0 x1 y0 y1
        lappend resistance [expr {$resistivity / (($x1 - $x0) * ($y1 - $y0) * 1e-12)}]
        for {set j $i} {$j < $n} {incr j} {
            lassign [lindex $cells $j] u0 u1 v0 v1
            set sum 0.0
            foreach image [list [list $u0 $u1 $v0 $v1] [list [expr {-$u1}] [expr {-$u0}] $v0 $v1] \
                    [list $u0 $u1 [expr {-$v1}] [expr {-$v0}]] [list [expr {-$u1}] [expr {-$u0}] [expr {-$v1}] [expr {-$v0}]]] {
                # ln of metres
                set sum [expr {$sum + [mean_log_distance [lindex $cells $i] $image] + log(1e-6)}]
            }
            set value [expr {$omega * $scale * $sum}]
            lset reactance $i $j $value
            lset reactance $j $i $value
        }
    }

    # (R + jX)(a + jb) = 1 gives (R + X R^-1 X) a = 1 and b = -R^-1 X a
    set system {}
    for {set i 0} {$i < $n} {incr i} {
        set row {}
        for {set j 0} {$j < $n} {incr j} {
            set sum [expr {$i == $j ? [lindex $resistance $i] : 0.0}]
            for {set k 0} {$k < $n} {incr k} {
                set sum [expr {$sum + [lindex $reactance $i $k] * [lindex $reactance $k $j] / [lindex $resistance $k]}]
            }
            lappend row $sum
        }
        lappend system $row
    }
    set a [solve $system [lrepeat $n 1.0]]
    set real 0.0
    set imaginary 0.0
    for {set i 0} {$i < $n} {incr i} {
        set sum 0.0
        for {set k 0} {$k < $n} {incr k} { set sum [expr {$sum + [lindex $reactance $i $k] * [lindex $a $k]}] }
        set real [expr {$real + 4.0 * [lindex $a $i]}]
        set imaginary [expr {$imaginary - 4.0 * $sum / [lindex $resistance $i]}]
    }
    set magnitude [expr {$real * $real + $imaginary * $imaginary}]
    list [expr {$real / $magnitude}] [expr {-$imaginary / $magnitude}]
}

# quarter of a width x thickness bar, cells finer towards the surfaces
proc gomatt::inductor::bar_cells {width thickness} {
    variable skin_cells
    lassign $skin_cells across through
    set pi [expr {acos(-1)}]
    set xs {}
    for {set k 0} {$k <= $across} {incr k} { lappend xs [expr {$width / 2.0 * sin($pi / 2.0 * $k / $across)}] }
    set ys {}
    for {set k 0} {$k <= $through} {incr k} { lappend ys [expr {$thickness / 2.0 * sin($pi / 2.0 * $k / $through)}] }
    set cells {}
    for {set i 0} {$i < $across} {incr i} {
        for {set j 0} {$j < $through} {incr j} {
            lappend cells [list [lindex $xs $i] [lindex $xs $i+1] [lindex $ys $j] [lindex $ys $j+1]]
        }
    }
    return $cells
}

# R(f) over R_dc of an isolated bar from its section's current distribution
proc gomatt::inductor::skin_ratio {width thickness sheet frequency} {
    variable skin_cache
    variable skin_cells
    set key [list $width $thickness $sheet $frequency $skin_cells]
    if {[dict exists $skin_cache $key]} { return [dict get $skin_cache $key] }
    set resistivity [expr {$sheet * $thickness * 1e-6}]
    lassign [section_impedance [bar_cells $width $thickness] $resistivity [expr {2.0 * acos(-1) * $frequency}]] real
    set ratio [expr {$real * $width * $thickness * 1e-12 / $resistivity}]
    dict set skin_cache $key $ratio
    return $ratio
}

# cells of one bar {x0 x1 y0 y1 bar}: across its width (or only the half
# right of its centre) graded at both edges, through its upper half graded
# at the surface
proc gomatt::inductor::bar_half_cells {centre width thickness bar {right_only 0}} {
    variable skin_cells
    lassign $skin_cells across through
    set pi [expr {acos(-1)}]
    set xs {}
    for {set k 0} {$k <= 2 * $across} {incr k} {
        lappend xs [expr {$centre - $width / 2.0 + $width / 2.0 * (1.0 - cos($pi * $k / (2 * $across)))}]
    }
    if {$right_only} { set xs [lrange $xs $across end] }
    set ys {}
    for {set k 0} {$k <= $through} {incr k} { lappend ys [expr {$thickness / 2.0 * sin($pi / 2.0 * $k / $through)}] }
    set cells {}
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] {
        foreach y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
            lappend cells [list $x0 $x1 $y0 $y1 $bar]
        }
    }
    return $cells
}

# mean ln r (r in metres) between two cells, in closed form when near
proc gomatt::inductor::cell_log {a b} {
    lassign $a ax0 ax1 ay0 ay1
    lassign $b bx0 bx1 by0 by1
    set distance [expr {hypot(($bx0 + $bx1 - $ax0 - $ax1) / 2.0, ($by0 + $by1 - $ay0 - $ay1) / 2.0)}]
    set size [expr {max($ax1 - $ax0, $ay1 - $ay0, $bx1 - $bx0, $by1 - $by0)}]
    if {$distance > 4.0 * $size} { return [expr {log($distance * 1e-6)}] }
    expr {[mean_log_distance [list $ax0 $ax1 $ay0 $ay1] [list $bx0 $bx1 $by0 $by1]] + log(1e-6)}
}

# Complex A x = b, small and dense, each number a pair {re im}
proc gomatt::inductor::complex_solve {matrix rhs} {
    set n [llength $rhs]
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            lassign [lindex $matrix $i $k] re im
            lassign [lindex $matrix $pivot $k] pre pim
            if {hypot($re, $im) > hypot($pre, $pim)} { set pivot $i }
        }
        foreach name {matrix rhs} {
            set row [lindex [set $name] $k]
            lset $name $k [lindex [set $name] $pivot]
            lset $name $pivot $row
        }
        lassign [lindex $matrix $k $k] dre dim
        set norm [expr {$dre * $dre + $dim * $dim}]
        if {$norm == 0.0} { error "singular system in the section solution" }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            lassign [lindex $matrix $i $k] re im
            set fre [expr {($re * $dre + $im * $dim) / $norm}]
            set fim [expr {($im * $dre - $re * $dim) / $norm}]
            for {set j $k} {$j < $n} {incr j} {
                lassign [lindex $matrix $k $j] are aim
                lassign [lindex $matrix $i $j] bre bim
                lset matrix $i $j [list [expr {$bre - $fre * $are + $fim * $aim}] [expr {$bim - $fre * $aim - $fim * $are}]]
            }
            lassign [lindex $rhs $k] are aim
            lassign [lindex $rhs $i] bre bim
            lset rhs $i [list [expr {$bre - $fre * $are + $fim * $aim}] [expr {$bim - $fre * $aim - $fim * $are}]]
        }
    }
    set x [lrepeat $n {0.0 0.0}]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        lassign [lindex $rhs $i] sre sim
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $matrix $i $j] are aim
            lassign [lindex $x $j] xre xim
            set sre [expr {$sre - $are * $xre + $aim * $xim}]
            set sim [expr {$sim - $are * $xim - $aim * $xre}]
        }
        lassign [lindex $matrix $i $i] dre dim
        set norm [expr {$dre * $dre + $dim * $dim}]
        lset x $i [list [expr {($sre * $dre + $sim * $dim) / $norm}] [expr {($sim * $dre - $sre * $dim) / $norm}]]
    }
    return $x
}

# R(f) over R_dc of each bar of a group side by side on one layer, bars
# {centre width sign} (um), each carrying its sign times one current.
# A group mirrored about its centre is solved on its half.
proc gomatt::inductor::group_ratios {bars thickness resistivity frequencies} {
    variable mu0
    # mirror parity: 1 or -1 when the group maps onto itself, 0 otherwise
    set parity 0
    set sorted [lsort -real -index 0 $bars]
    foreach sense {1 -1} {
        set match 1
        foreach a $sorted b [lreverse $sorted] {
            if {abs([lindex $a 0] + [lindex $b 0]) > 1e-6 || abs([lindex $a 1] - [lindex $b 1]) > 1e-6
                    || [lindex $a 2] != $sense * [lindex $b 2]} { set match 0 }
        }
        if {$match} { set parity $sense; break }
    }

    # independent cells and each bar's multiplicity
    set cells {}
    set share {}
    set index -1
    foreach bar $bars {
        incr index
        lassign $bar centre width sign
        if {$parity != 0 && $centre < -1e-6} { lappend share 0; continue }
        if {$parity != 0 && abs($centre) <= 1e-6} {
            lappend cells {*}[bar_half_cells $centre $width $thickness $index 1]
            lappend share 4
        } else {
            lappend cells {*}[bar_half_cells $centre $width $thickness $index]
            lappend share 2
        }
    }
    set n [llength $cells]

    # inductance per metre with the images: across the mid-plane always,
    # across the centre with the parity
    set images {{1 1 1}}
    lappend images {1 -1 1}
    if {$parity != 0} { lappend images [list -1 1 $parity] [list -1 -1 $parity] }
    set scale [expr {-$mu0 / (2.0 * acos(-1))}]
    set inductance [lrepeat $n [lrepeat $n 0.0]]
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $cells $i]
        for {set j $i} {$j < $n} {incr j} {
            lassign [lindex $cells $j] x0 x1 y0 y1
            set sum 0.0
            foreach image $images {
                lassign $image fx fy weight
                set b [list [expr {min($fx * $x0, $fx * $x1)}] [expr {max($fx * $x0, $fx * $x1)}] \
                    [expr {min($fy * $y0, $fy * $y1)}] [expr {max($fy * $y0, $fy * $y1)}]]
                set sum [expr {$sum + $weight * [cell_log $a $b]}]
            }
            lset inductance $i $j [expr {$scale * $sum}]
            lset inductance $j $i [expr {$scale * $sum}]
        }
    }
    set resistance [lmap cell $cells {
        lassign $cell x0 x1 y0 y1
        expr {$resistivity / (($x1 - $x0) * ($y1 - $y0) * 1e-12)}
    }]

    # L R^-1 L, the same at every frequency
    set scaled [lmap row $inductance { lmap value $row r $resistance {expr {$value / $r}} }]
    set product {}
    for {set i 0} {$i < $n} {incr i} {
        set row [lindex $scaled $i]
        set out {}
        for {set j 0} {$j < $n} {incr j} {
            set sum 0.0
            foreach a $row b [lindex $inductance $j] { set sum [expr {$sum + $a * $b}] }
            lappend out $sum
        }
        lappend product $out
    }

    set result [dict create]
    foreach frequency $frequencies {
        set omega [expr {2.0 * acos(-1) * $frequency}]
        # (R + jwL)(a + jc) = e_b gives (R + w^2 L R^-1 L) a = e_b, c = -w R^-1 L a
        set system {}
        for {set i 0} {$i < $n} {incr i} {
            set row [lmap value [lindex $product $i] {expr {$omega * $omega * $value}}]
            lset row $i [expr {[lindex $row $i] + [lindex $resistance $i]}]
            lappend system $row
        }
        set bar_ids [lsort -integer -unique [lmap cell $cells {lindex $cell 4}]]
        set responses {}
        foreach b $bar_ids {
            set rhs [lmap cell $cells {expr {[lindex $cell 4] == $b ? 1.0 : 0.0}}]
            set a [solve $system $rhs]
            set c {}
            for {set i 0} {$i < $n} {incr i} {
                set sum 0.0
                foreach l [lindex $inductance $i] value $a { set sum [expr {$sum + $l * $value}] }
                lappend c [expr {-$omega * $sum / [lindex $resistance $i]}]
            }
            lappend responses [list $a $c]
        }
        # bar currents from bar voltages, then the voltages that give each bar its current
        set matrix {}
        set targets {}
        foreach b $bar_ids {
            set row {}
            foreach response $responses {
                lassign $response a c
                set re 0.0
                set im 0.0
                foreach cell $cells va $a vc $c {
                    if {[lindex $cell 4] == $b} { set re [expr {$re + $va}]; set im [expr {$im + $vc}] }
                }
                set m [lindex $share $b]
                lappend row [list [expr {$m * $re}] [expr {$m * $im}]]
            }
            lappend matrix $row
            lappend targets [list [expr {double([lindex $bars $b 2])}] 0.0]
        }
        set voltages [complex_solve $matrix $targets]
        set power [dict create]
        for {set i 0} {$i < $n} {incr i} {
            set re 0.0
            set im 0.0
            foreach response $responses voltage $voltages {
                lassign $response a c
                lassign $voltage vre vim
                set re [expr {$re + [lindex $a $i] * $vre - [lindex $c $i] * $vim}]
                set im [expr {$im + [lindex $a $i] * $vim + [lindex $c $i] * $vre}]
            }
            set b [lindex $cells $i 4]
            if {![dict exists $power $b]} { dict set power $b 0.0 }
            dict set power $b [expr {[dict get $power $b] + [lindex $share $b] * [lindex $resistance $i] * ($re * $re + $im * $im)}]
        }
        set ratios {}
        set index -1
        foreach bar $bars {
            incr index
            lassign $bar centre width sign
            set source [expr {[lindex $share $index] == 0 ? [lsearch -exact -index 0 -real $bars [expr {-$centre}]] : $index}]
            lappend ratios [expr {[dict get $power $source] * $width * $thickness * 1e-12 / $resistivity}]
        }
        dict set result $frequency $ratios
    }
    return $result
}

# Turns beside segment i: the parallel segments on its layer that run
# beside it, chained outwards while each gap is at most its width. Returns
# {bars position covered}, bars as {across width sign} about the group's
# centre (to 10 nm, so that the grid's diagonals share their solution),
# position segment i's index among them, covered the length of segment i
# that another member runs beside.
proc gomatt::inductor::side_group {segments i} {
    set a [lindex $segments $i]
    set length [dict get $a length]
    set reach [dict get $a width]
    set candidates {}
    set j -1
    foreach b $segments {
        incr j
        if {$j == $i || [dict get $b layer] ne [dict get $a layer]} continue
        set dot [expr {[dict get $a ux] * [dict get $b ux] + [dict get $a uy] * [dict get $b uy]}]
        if {abs(abs($dot) - 1.0) > 1e-9} continue
        set dx [expr {[dict get $b x1] - [dict get $a x1]}]
        set dy [expr {[dict get $b y1] - [dict get $a y1]}]
        set across [expr {-$dx * [dict get $a uy] + $dy * [dict get $a ux]}]
        if {abs($across) < 1e-6} continue
        set start [expr {$dx * [dict get $a ux] + $dy * [dict get $a uy]}]
        set end [expr {$start + $dot * [dict get $b length]}]
        set low [expr {max(0.0, min($start, $end))}]
        set high [expr {min($length, max($start, $end))}]
        if {$high <= $low + 1e-9} continue
        lappend candidates [list $across [dict get $b width] [expr {$dot > 0 ? 1 : -1}] $low $high]
    }

    set members [list [list 0.0 [dict get $a width] 1]]
    set intervals {}
    foreach sense {1 -1} {
        set edge [expr {[dict get $a width] / 2.0}]
        set last 0.0
        set order [lsort -real -index 0 [lmap c $candidates {expr {$sense * [lindex $c 0] > 0 ? $c : [continue]}}]]
        if {$sense < 0} { set order [lreverse $order] }
        foreach c $order {
            lassign $c across width sign low high
            set distance [expr {$sense * $across}]
            if {abs($distance - $last) < 1e-6} {
                lappend intervals [list $low $high]
                continue
            }
            if {$distance - $width / 2.0 - $edge > $reach} break
            lappend members [list $across $width $sign]
            lappend intervals [list $low $high]
            set edge [expr {$distance + $width / 2.0}]
            set last $distance
        }
    }

    set lowest [tcl::mathfunc::min {*}[lmap m $members {expr {[lindex $m 0] - [lindex $m 1] / 2.0}}]]
    set highest [tcl::mathfunc::max {*}[lmap m $members {expr {[lindex $m 0] + [lindex $m 1] / 2.0}}]]
    set centre [expr {($lowest + $highest) / 2.0}]
    set sorted [lsort -real -index 0 $members]
    set bars [lmap m $sorted {list [format %.2f [expr {[lindex $m 0] - $centre}]] [lindex $m 1] [lindex $m 2]}]
    set position [lsearch -exact -index 0 -real $sorted 0.0]
    list $bars $position [covered_length $intervals]
}

# R(f) over R_dc of every bar of a group, cached by its section
proc gomatt::inductor::group_ratio_table {bars thickness sheet frequencies} {
    variable group_cache
    variable skin_cells
    set key [list $bars $thickness $sheet $frequencies $skin_cells]
    if {![dict exists $group_cache $key]} {
        dict set group_cache $key [group_ratios $bars $thickness [expr {$sheet * $thickness * 1e-6}] $frequencies]
    }
    dict get $group_cache $key
}

# Series resistance at each frequency (a dict), vias as at DC. Where turns
# run side by side their sections are solved together, so the crowding
# between them counts; the rest of a segment has its lone section's ratio.
proc gomatt::inductor::series_r {path stack frequencies} {
    set items [segments $path $stack]
    set metal [metal_segments $items]
    set totals [dict create]
    foreach frequency $frequencies { dict set totals $frequency 0.0 }
    foreach item $items {
        if {[dict get $item kind] eq "via"} {
            foreach frequency $frequencies {
                dict set totals $frequency [expr {[dict get $totals $frequency] + double([dict get $stack via_ohm]) / [dict get $item count]}]
            }
        }
    }
    set i -1
    foreach item $metal {
        incr i
        set sheet [dict get $stack [dict get $item layer] sheet]
        set width [dict get $item width]
        set thickness [dict get $item thickness]
        set length [dict get $item length]
        set r_dc [expr {$sheet * $length / $width}]
        lassign [side_group $metal $i] bars position covered
        set beside [expr {$covered / $length}]
        if {[llength $bars] > 1} { set table [group_ratio_table $bars $thickness $sheet $frequencies] }
        foreach frequency $frequencies {
            set ratio [skin_ratio $width $thickness $sheet $frequency]
            if {[llength $bars] > 1} {
                set ratio [expr {$beside * [lindex [dict get $table $frequency] $position] + (1.0 - $beside) * $ratio}]
            }
            dict set totals $frequency [expr {[dict get $totals $frequency] + $ratio * $r_dc}]
        }
    }
    return $totals
}

# skin ladder: R_dc in series with skin_r || skin_l

proc gomatt::inductor::ladder_r {r_dc skin_r skin_l frequency} {
    set x [expr {2.0 * acos(-1) * $frequency * $skin_l / $skin_r}]
    expr {$r_dc + $skin_r * $x * $x / (1.0 + $x * $x)}
}

# For a time constant the best skin_r in relative least squares is closed
# form, so only the time constant is searched (on a log grid, then refined).
proc gomatt::inductor::fit_ladder {r_dc targets} {
    set rise 0
    dict for {frequency target} $targets {
        if {$target > $r_dc * (1.0 + 1e-6)} { set rise 1 }
        if {$target < $r_dc} { gomatt::fail "inductor: R of $target ohm at $frequency Hz is below R_dc $r_dc ohm" }
    }
    if {!$rise} { gomatt::fail "inductor: R(f) does not rise above R_dc, so no skin ladder can be fitted" }

    set best {}
    set low [expr {log(1e-14)}]
    set high [expr {log(1e-8)}]
    for {set round 0} {$round < 6} {incr round} {
        set step [expr {($high - $low) / 60.0}]
        for {set k 0} {$k <= 60} {incr k} {
            set tau [expr {exp($low + $k * $step)}]
            set upper 0.0
            set lower 0.0
            dict for {frequency target} $targets {
                set x [expr {2.0 * acos(-1) * $frequency * $tau}]
                set g [expr {$x * $x / (1.0 + $x * $x)}]
                set upper [expr {$upper + $g * ($target - $r_dc) / ($target * $target)}]
                set lower [expr {$lower + $g * $g / ($target * $target)}]
            }
            set skin_r [expr {$upper / $lower}]
            set worst 0.0
            dict for {frequency target} $targets {
                set error [expr {abs([ladder_r $r_dc $skin_r [expr {$skin_r * $tau}] $frequency] / $target - 1.0)}]
                set worst [expr {max($worst, $error)}]
            }
            if {$best eq "" || $worst < [lindex $best 0]} { set best [list $worst $tau $skin_r] }
        }
        set centre [expr {log([lindex $best 1])}]
        set low [expr {$centre - 2.0 * $step}]
        set high [expr {$centre + 2.0 * $step}]
    }
    lassign $best worst tau skin_r
    dict create skin_r $skin_r skin_l [expr {$skin_r * $tau}] worst $worst
}

# capacitance

# corners of a segment's drawn rectangle, counter-clockwise
proc gomatt::inductor::rectangle {segment} {
    dict with segment {}
    set nx [expr {-$uy * $width / 2.0}]
    set ny [expr {$ux * $width / 2.0}]
    list [expr {$x1 - $nx}] [expr {$y1 - $ny}] [expr {$x2 - $nx}] [expr {$y2 - $ny}] \
         [expr {$x2 + $nx}] [expr {$y2 + $ny}] [expr {$x1 + $nx}] [expr {$y1 + $ny}]
}

# convex polygon clipped by a convex counter-clockwise polygon (Sutherland-Hodgman)
proc gomatt::inductor::clip {subject window} {
    set count [expr {[llength $window] / 2}]
    for {set e 0} {$e < $count} {incr e} {
        if {[llength $subject] == 0} break
        set ax [lindex $window [expr {2 * $e}]]
        set ay [lindex $window [expr {2 * $e + 1}]]
        set bx [lindex $window [expr {(2 * $e + 2) % (2 * $count)}]]
        set by [lindex $window [expr {(2 * $e + 3) % (2 * $count)}]]
        set input $subject
        set subject {}
        set points [expr {[llength $input] / 2}]
        for {set k 0} {$k < $points} {incr k} {
            set px [lindex $input [expr {2 * $k}]]
            set py [lindex $input [expr {2 * $k + 1}]]
            set qx [lindex $input [expr {(2 * $k + 2) % (2 * $points)}]]
            set qy [lindex $input [expr {(2 * $k + 3) % (2 * $points)}]]
            set side_p [expr {($bx - $ax) * ($py - $ay) - ($by - $ay) * ($px - $ax)}]
            set side_q [expr {($bx - $ax) * ($qy - $ay) - ($by - $ay) * ($qx - $ax)}]
            if {$side_p >= 0} { lappend subject $px $py }
            if {($side_p >= 0) != ($side_q >= 0)} {
                set t [expr {$side_p / ($side_p - $side_q)}]
                lappend subject [expr {$px + $t * ($qx - $px)}] [expr {$py + $t * ($qy - $py)}]
            }
        }
    }
    return $subject
}

# area, perimeter and centroid of a polygon
proc gomatt::inductor::polygon_figures {polygon} {
    set points [expr {[llength $polygon] / 2}]
    if {$points < 3} { return {0.0 0.0 0.0 0.0} }
    set area 0.0
    set perimeter 0.0
    set cx 0.0
    set cy 0.0
    for {set k 0} {$k < $points} {incr k} {
        set px [lindex $polygon [expr {2 * $k}]]
        set py [lindex $polygon [expr {2 * $k + 1}]]
        set qx [lindex $polygon [expr {(2 * $k + 2) % (2 * $points)}]]
        set qy [lindex $polygon [expr {(2 * $k + 3) % (2 * $points)}]]
        set cross [expr {$px * $qy - $qx * $py}]
        set area [expr {$area + $cross / 2.0}]
        set cx [expr {$cx + ($px + $qx) * $cross / 6.0}]
        set cy [expr {$cy + ($py + $qy) * $cross / 6.0}]
        set perimeter [expr {$perimeter + hypot($qx - $px, $qy - $py)}]
    }
    if {abs($area) < 1e-12} { return {0.0 0.0 0.0 0.0} }
    list [expr {abs($area)}] $perimeter [expr {$cx / $area}] [expr {$cy / $area}]
}

# Potential along the path as a fraction of the whole, from each segment's
# share of the inductive drop (its row of the inductance matrix): a list of
# {start end} for the metal segments
proc gomatt::inductor::potentials {segments matrix} {
    set drops [lmap row $matrix {tcl::mathop::+ {*}$row}]
    set total [tcl::mathop::+ {*}$drops]
    set at 0.0
    set result {}
    foreach drop $drops {
        set next [expr {$at + $drop / $total}]
        lappend result [list $at $next]
        set at $next
    }
    return $result
}

# potential at a point of a segment, by its projection on the centreline
proc gomatt::inductor::potential_at {segment ends x y} {
    set along [expr {(($x - [dict get $segment x1]) * [dict get $segment ux] + ($y - [dict get $segment y1]) * [dict get $segment uy]) / [dict get $segment length]}]
    set along [expr {max(0.0, min(1.0, $along))}]
    lassign $ends start end
    expr {$start + $along * ($end - $start)}
}

# Hilberg's K(k')/K(k) of coplanar strips, k = gap / (gap + 2 width)
proc gomatt::inductor::coplanar_ratio {width gap} {
    set k [expr {$gap / ($gap + 2.0 * $width)}]
    set kp [expr {sqrt(1.0 - $k * $k)}]
    set pi [expr {acos(-1)}]
    if {$k <= 0.7} {
        return [expr {log(2.0 * (1.0 + sqrt($kp)) / (1.0 - sqrt($kp))) / $pi}]
    }
    expr {$pi / log(2.0 * (1.0 + sqrt($k)) / (1.0 - sqrt($k)))}
}

# TopMetal1 segment a under TopMetal2 segment b, overlapping by area
# and perimeter (um): parallel plate and Sakurai-Tamaru's edge fringe, each
# edge taken as the mean of the two metals' (F)
proc gomatt::inductor::crossing_plate {a b area perimeter stack} {
    variable eps0
    set epsilon [expr {$eps0 * [dict get $stack oxide_er] * 1e-6}]
    set gap [expr {[dict get $b bottom] - [dict get $a bottom] - [dict get $a thickness]}]
    set fringe [expr {0.7 * (([dict get $a thickness] / $gap)**0.222 + ([dict get $b thickness] / $gap)**0.222)}]
    expr {$epsilon * ($area / $gap + $fringe * $perimeter)}
}

# sidewalls of facing turns a gap apart: plate and coplanar-strip fringe (F/um)
proc gomatt::inductor::sidewall_per_um {a gap stack} {
    variable eps0
    set epsilon [expr {$eps0 * [dict get $stack oxide_er] * 1e-6}]
    expr {$epsilon * ([dict get $a thickness] / $gap + [coplanar_ratio [dict get $a width] $gap])}
}

# Facing parallel same-layer neighbours of segment i on one side (+1 left,
# -1 right) within reach: {j overlap_start overlap_end gap}, the overlap
# along segment i in um
proc gomatt::inductor::neighbours {segments i side reach} {
    set a [lindex $segments $i]
    set found {}
    set j -1
    foreach b $segments {
        incr j
        if {$j == $i || [dict get $b layer] ne [dict get $a layer]} continue
        set dot [expr {[dict get $a ux] * [dict get $b ux] + [dict get $a uy] * [dict get $b uy]}]
        if {abs(abs($dot) - 1.0) > 1e-9} continue
        set dx [expr {[dict get $b x1] - [dict get $a x1]}]
        set dy [expr {[dict get $b y1] - [dict get $a y1]}]
        set across [expr {$side * (-$dx * [dict get $a uy] + $dy * [dict get $a ux])}]
        set gap [expr {$across - ([dict get $a width] + [dict get $b width]) / 2.0}]
        if {$across <= 0 || $gap <= 0 || $gap > $reach} continue
        set start [expr {$dx * [dict get $a ux] + $dy * [dict get $a uy]}]
        set end [expr {$start + $dot * [dict get $b length]}]
        set low [expr {max(0.0, min($start, $end))}]
        set high [expr {min([dict get $a length], max($start, $end))}]
        if {$high > $low} { lappend found [list $j $low $high $gap] }
    }
    return $found
}

proc gomatt::inductor::covered_length {intervals} {
    set total 0.0
    set reach -Inf
    foreach interval [lsort -real -index 0 $intervals] {
        lassign $interval low high
        set low [expr {max($low, $reach)}]
        if {$high > $low} { set total [expr {$total + $high - $low}] }
        set reach [expr {max($reach, $high)}]
    }
    return $total
}

# segments joined by nothing but one via group
proc gomatt::inductor::via_neighbours {items} {
    set pairs {}
    set previous -1
    set metal -1
    set through_via 0
    foreach item $items {
        if {[dict get $item kind] eq "via"} { set through_via 1; continue }
        incr metal
        if {$through_via && $previous >= 0} { lappend pairs [list $previous $metal] [list $metal $previous] }
        set previous $metal
        set through_via 0
    }
    return $pairs
}

# Coupling across the leads: underpass crossings (parallel plate and
# Sakurai-Tamaru fringe on the overlap's edges) and the sidewalls of facing
# turns (plate and Hilberg's coplanar-strip fringe). Each capacitance counts
# with the square of its two sides' potential difference, so that it stores
# the energy of one capacitor across la-lb.
proc gomatt::inductor::coupling_c {items segments matrix stack} {
    set ends [potentials $segments $matrix]
    set joined [via_neighbours $items]
    set count [llength $segments]
    set crossing 0.0
    set sidewall 0.0
    set shadow [lrepeat $count 0.0]

    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $segments $i]
        if {[dict get $a layer] ne "TopMetal1"} continue
        for {set j 0} {$j < $count} {incr j} {
            set b [lindex $segments $j]
            if {[dict get $b layer] ne "TopMetal2" || [list $i $j] in $joined} continue
            lassign [polygon_figures [clip [rectangle $a] [rectangle $b]]] area perimeter cx cy
            if {$area <= 0} continue
            set plate [crossing_plate $a $b $area $perimeter $stack]
            set difference [expr {[potential_at $a [lindex $ends $i] $cx $cy] - [potential_at $b [lindex $ends $j] $cx $cy]}]
            set crossing [expr {$crossing + $plate * $difference * $difference}]
            lset shadow $j [expr {[lindex $shadow $j] + $area}]
        }
    }

    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $segments $i]
        foreach found [concat [neighbours $segments $i 1 [dict get $a bottom]] [neighbours $segments $i -1 [dict get $a bottom]]] {
            lassign $found j low high gap
            if {$j < $i} continue
            set b [lindex $segments $j]
            set per_um [sidewall_per_um $a $gap $stack]
            # the potential difference runs linearly along the overlap
            set x1 [expr {[dict get $a x1] + $low * [dict get $a ux]}]
            set y1 [expr {[dict get $a y1] + $low * [dict get $a uy]}]
            set x2 [expr {[dict get $a x1] + $high * [dict get $a ux]}]
            set y2 [expr {[dict get $a y1] + $high * [dict get $a uy]}]
            set first [expr {[potential_at $a [lindex $ends $i] $x1 $y1] - [potential_at $b [lindex $ends $j] $x1 $y1]}]
            set last [expr {[potential_at $a [lindex $ends $i] $x2 $y2] - [potential_at $b [lindex $ends $j] $x2 $y2]}]
            set square [expr {($first * $first + $first * $last + $last * $last) / 3.0}]
            set sidewall [expr {$sidewall + $per_um * ($high - $low) * $square}]
        }
    }
    dict create coupling_c [expr {$crossing + $sidewall}] crossing_c $crossing sidewall_c $sidewall shadow $shadow
}

# Oxide capacitance to the substrate: the plate under each segment less
# what TopMetal1 shadows, Sakurai-Tamaru's 1.15 w/h, and its edge fringe
# only on edges that no turn beside them within the oxide's height shields
proc gomatt::inductor::oxide_c {segments shadow stack} {
    tcl::mathop::+ 0.0 {*}[oxide_c_segments $segments $shadow $stack]
}

# each segment's share of oxide_c
proc gomatt::inductor::oxide_c_segments {segments shadow stack} {
    variable eps0
    set epsilon [expr {$eps0 * [dict get $stack oxide_er] * 1e-6}]
    set result {}
    set i -1
    foreach a $segments {
        incr i
        set height [dict get $a bottom]
        set length [dict get $a length]
        set exposed 0.0
        foreach side {1 -1} {
            set covered [covered_length [lmap found [neighbours $segments $i $side $height] {lrange $found 1 2}]]
            set exposed [expr {$exposed + 1.0 - $covered / $length}]
        }
        set area [expr {max(0.0, $length * [dict get $a width] - [lindex $shadow $i])}]
        set edge [expr {1.4 * ([dict get $a thickness] / $height)**0.222}]
        lappend result [expr {$epsilon * (1.15 * $area / $height + $edge * $exposed * $length)}]
    }
    return $result
}

# Grid lines from low to high through every key, fine at the keys and
# growing with the distance from the nearest one, at most coarse apart
proc gomatt::inductor::grid_lines {keys low high fine growth coarse} {
    set keys [lsort -real -unique [lmap key $keys {expr {$key > $low && $key < $high ? $key : [continue]}}]]
    set lines [list $low]
    set x $low
    set next 0
    while {$x < $high} {
        set near Inf
        foreach key [list {*}$keys $low $high] { set near [expr {min($near, abs($key - $x))}] }
        set step [expr {min($coarse, $fine + ($growth - 1.0) * $near)}]
        set target [expr {$next < [llength $keys] ? [lindex $keys $next] : $high}]
        if {$x + 1.5 * $step >= $target} {
            set x $target
            incr next
        } else {
            set x [expr {$x + $step}]
        }
        lappend lines $x
    }
    return $lines
}

# A x = b for a symmetric positive definite band matrix, rows as lists
# {A(i,i-width) .. A(i,i)} (entries before the first row left at 0)
proc gomatt::inductor::band_solve {rows width rhs} {
    set n [llength $rows]
    set factor {}
    for {set i 0} {$i < $n} {incr i} {
        set row [lindex $rows $i]
        set out [lrepeat [expr {$width + 1}] 0.0]
        for {set k [expr {max(0, $width - $i)}]} {$k <= $width} {incr k} {
            set j [expr {$i - $width + $k}]
            set sum [lindex $row $k]
            set other [expr {$j == $i ? $out : [lindex $factor $j]}]
            set shift [expr {$i - $j}]
            for {set p [expr {max(0, $width - $i)}]} {$p < $k} {incr p} {
                set sum [expr {$sum - [lindex $out $p] * [lindex $other [expr {$p + $shift}]]}]
            }
            if {$k == $width} {
                if {$sum <= 0} { error "band matrix not positive definite in the section solution" }
                lset out $k [expr {sqrt($sum)}]
            } else {
                lset out $k [expr {$sum / [lindex $other $width]}]
            }
        }
        lappend factor $out
    }
    # forward
    set y {}
    for {set i 0} {$i < $n} {incr i} {
        set row [lindex $factor $i]
        set sum [lindex $rhs $i]
        for {set k [expr {max(0, $width - $i)}]} {$k < $width} {incr k} {
            set sum [expr {$sum - [lindex $row $k] * [lindex $y [expr {$i - $width + $k}]]}]
        }
        lappend y [expr {$sum / [lindex $row $width]}]
    }
    # back
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $y $i]
        for {set m 1} {$m <= $width && $i + $m < $n} {incr m} {
            set sum [expr {$sum - [lindex $factor [expr {$i + $m}] [expr {$width - $m}]] * [lindex $x [expr {$i + $m}]]}]
        }
        lset x $i [expr {$sum / [lindex $factor $i $width]}]
    }
    return $x
}

# Capacitance per metre (F/m) of rectangles {x0 x1 z0 z1} at 1 V over a
# ground plane at z = 0, in dielectric bands {z0 z1 er} (er 1 above the
# last), by a finite-volume solution on [low, high] x [0, top] with
# insulating sides and top
proc gomatt::inductor::section_capacitance {bars bands low high top fine} {
    variable eps0
    set xkeys {}
    set zkeys {}
    foreach bar $bars {
        lassign $bar x0 x1 z0 z1
        lappend xkeys $x0 $x1
        lappend zkeys $z0 $z1
    }
    foreach band $bands { lappend zkeys [lindex $band 0] [lindex $band 1] }
    set xs [grid_lines $xkeys $low $high $fine 1.35 [expr {($high - $low) / 8.0}]]
    set zs [grid_lines $zkeys 0.0 $top $fine 1.35 [expr {$top / 8.0}]]
    set nx [llength $xs]
    set nz [llength $zs]

    # permittivity of each cell column's rows
    set cell_er {}
    for {set j 0} {$j < $nz - 1} {incr j} {
        set middle [expr {([lindex $zs $j] + [lindex $zs $j+1]) / 2.0}]
        set er 1.0
        foreach band $bands {
            lassign $band z0 z1 value
            if {$middle > $z0 && $middle < $z1} { set er $value }
        }
        lappend cell_er $er
    }

    # nodes: fixed on the ground row and in the bars
    set fixed {}
    for {set i 0} {$i < $nx} {incr i} {
        set x [lindex $xs $i]
        for {set j 0} {$j < $nz} {incr j} {
            set z [lindex $zs $j]
            set value [expr {$j == 0 ? 0.0 : ""}]
            foreach bar $bars {
                lassign $bar x0 x1 z0 z1
                if {$x >= $x0 - 1e-9 && $x <= $x1 + 1e-9 && $z >= $z0 - 1e-9 && $z <= $z1 + 1e-9} { set value 1.0 }
            }
            lappend fixed $value
        }
    }

    # links: {node other conductance}, to the right (+nz) and up (+1)
    set links {}
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $nz} {incr j} {
            set node [expr {$i * $nz + $j}]
            if {$i + 1 < $nx} {
                set dx [expr {[lindex $xs $i+1] - [lindex $xs $i]}]
                set weight 0.0
                if {$j > 0} { set weight [expr {$weight + [lindex $cell_er $j-1] * ([lindex $zs $j] - [lindex $zs $j-1]) / 2.0}] }
                if {$j + 1 < $nz} { set weight [expr {$weight + [lindex $cell_er $j] * ([lindex $zs $j+1] - [lindex $zs $j]) / 2.0}] }
                lappend links [list $node [expr {$node + $nz}] [expr {$weight / $dx}]]
            }
            if {$j + 1 < $nz} {
                set dz [expr {[lindex $zs $j+1] - [lindex $zs $j]}]
                set er [lindex $cell_er $j]
                set weight 0.0
                if {$i > 0} { set weight [expr {$weight + $er * ([lindex $xs $i] - [lindex $xs $i-1]) / 2.0}] }
                if {$i + 1 < $nx} { set weight [expr {$weight + $er * ([lindex $xs $i+1] - [lindex $xs $i]) / 2.0}] }
                lappend links [list $node [expr {$node + 1}] [expr {$weight / $dz}]]
            }
        }
    }

    # band system, fixed nodes as identity rows
    set count [expr {$nx * $nz}]
    set rows [lrepeat $count [lrepeat [expr {$nz + 1}] 0.0]]
    set rhs [lrepeat $count 0.0]
    for {set node 0} {$node < $count} {incr node} {
        if {[lindex $fixed $node] ne ""} {
            lset rows $node $nz 1.0
            lset rhs $node [lindex $fixed $node]
        }
    }
    foreach link $links {
        lassign $link a b g
        set fa [lindex $fixed $a]
        set fb [lindex $fixed $b]
        if {$fa eq ""} { lset rows $a $nz [expr {[lindex $rows $a $nz] + $g}] }
        if {$fb eq ""} { lset rows $b $nz [expr {[lindex $rows $b $nz] + $g}] }
        if {$fa eq "" && $fb eq ""} {
            lset rows $b [expr {$nz - ($b - $a)}] [expr {-$g}]
        } elseif {$fa eq ""} {
            lset rhs $a [expr {[lindex $rhs $a] + $g * $fb}]
        } elseif {$fb eq ""} {
            lset rhs $b [expr {[lindex $rhs $b] + $g * $fa}]
        }
    }
    set potential [band_solve $rows $nz $rhs]
    set energy 0.0
    foreach link $links {
        lassign $link a b g
        set energy [expr {$energy + $g * ([lindex $potential $a] - [lindex $potential $b])**2}]
    }
    expr {$eps0 * $energy}
}

# Oxide capacitance in the kit's layered stack over that in the uniform
# oxide the formulas above assume, from 2-D solutions of the section of
# bars {across width} on a layer: below the metal the series mean of the
# dielectrics, from its bottom to the air their thickness-weighted mean,
# then air. Most of the lost fringe is the field above the metal.
proc gomatt::inductor::layered_ratio {bars layer stack} {
    variable air_cache
    set key [list $bars $layer [dict get $stack $layer] [dict get $stack surface] [dict get $stack air] [dict get $stack oxide_er]]
    if {[dict exists $air_cache $key]} { return [dict get $air_cache $key] }
    set height [expr {[dict get $stack $layer bottom] - [dict get $stack surface]}]
    set top [expr {$height + [dict get $stack $layer thickness]}]
    set air [expr {[dict get $stack air] - [dict get $stack surface]}]
    set mirrored 1
    foreach a [lsort -real -index 0 $bars] b [lreverse [lsort -real -index 0 $bars]] {
        if {abs([lindex $a 0] + [lindex $b 0]) > 1e-6 || abs([lindex $a 1] - [lindex $b 1]) > 1e-6} { set mirrored 0 }
    }
    set rectangles {}
    set extent 0.0
    foreach bar $bars {
        lassign $bar across width
        set low [expr {$across - $width / 2.0}]
        set high [expr {$across + $width / 2.0}]
        set extent [expr {max($extent, abs($low), abs($high))}]
        if {$mirrored} {
            if {$high <= 0} continue
            set low [expr {max(0.0, $low)}]
        }
        lappend rectangles [list $low $high $height $top]
    }
    set far [expr {$extent + 10.0 * $height}]
    set low [expr {$mirrored ? 0.0 : -$far}]
    set layered [list [list 0.0 $height [dict get $stack $layer below_er]] [list $height $air [dict get $stack $layer around_er]]]
    set uniform [list [list 0.0 [expr {20.0 * $height}] [dict get $stack oxide_er]]]
    set ratio [expr {[section_capacitance $rectangles $layered $low $far [expr {12.0 * $height}] 0.5] \
        / [section_capacitance $rectangles $uniform $low $far [expr {12.0 * $height}] 0.5]}]
    dict set air_cache $key $ratio
    return $ratio
}

# oxide_c_segments scaled to the layered stack: the stretch of a segment
# beside other turns by their section's ratio, the rest by its own
proc gomatt::inductor::layered_oxide {segments oxide stack} {
    set result {}
    set i -1
    foreach a $segments value $oxide {
        incr i
        set layer [dict get $a layer]
        set ratio [layered_ratio [list [list 0.0 [dict get $a width]]] $layer $stack]
        lassign [side_group $segments $i] bars position covered
        if {[llength $bars] > 1} {
            set beside [expr {$covered / [dict get $a length]}]
            set group [layered_ratio [lmap bar $bars {lrange $bar 0 1}] $layer $stack]
            set ratio [expr {$beside * $group + (1.0 - $beside) * $ratio}]
        }
        lappend result [expr {$ratio * $value}]
    }
    return $result
}

# substrate

# Image sum (1/um) of a surface source in a slab of the given thickness with
# an insulating top and bottom: the bottom's images stand at depths 2 n t,
# each less its constant 1/(2 n t), so that only differences of potential
# mean anything. Source and observer are raised by height (see
# slab_potential). The first images are summed, the rest integrated from
# the midpoint on, with Euler-Maclaurin's first correction.
proc gomatt::inductor::slab_images {r height thickness {terms 10}} {
    set sum 0.0
    for {set n 1} {$n <= $terms} {incr n} {
        set depth [expr {2.0 * $n * $thickness}]
        set sum [expr {$sum + 1.0 / sqrt($r * $r + ($depth + $height)**2) - 1.0 / $depth}]
    }
    set middle [expr {$terms + 0.5}]
    set rest [expr {2.0 * $middle * $thickness}]
    set far [expr {$rest + $height}]
    set integral [expr {(log($rest) - log(($far + sqrt($far * $far + $r * $r)) / 2.0)) / (2.0 * $thickness)}]
    set slope [expr {-2.0 * $thickness * $far / ($r * $r + $far * $far)**1.5 + 1.0 / (2.0 * $thickness * $middle * $middle)}]
    expr {2.0 * ($sum + $integral + $slope / 24.0)}
}

# Surface potential (1/um; times rho / 2 pi for volts per ampere) at r
# from a source. The oxide spreads a metal's displacement current over the
# silicon as a grounded plane's induced charge under a point at height h,
# which is the Poisson kernel of the half-space, so the spread source acts
# as a point source raised by h; both ends of a pair add their heights.
proc gomatt::inductor::slab_potential {r height thickness} {
    expr {1.0 / sqrt($r * $r + $height * $height) + [slab_images $r $height $thickness]}
}

# Resistance (ohm) through a slab from sources {x y weight height} (um),
# the current shared by weight, to a contact of strips {x1 y1 x2 y2 width}
# held at one potential. The contact's share of the current on each piece
# is solved; the resistance is the power over the current squared.
proc gomatt::inductor::slab_resistance {sources contact thickness ohm_cm} {
    variable tie_step
    if {![is_number $thickness] || $thickness <= 0} { gomatt::fail "inductor: substrate thickness '$thickness' um is not a positive number" }
    set total [tcl::mathop::+ {*}[lmap source $sources {lindex $source 2}]]
    if {!($total > 0)} { gomatt::fail "inductor: the substrate has no source" }

    # contact pieces {x y strip start end ux uy width}
    set pieces {}
    set strip -1
    foreach item $contact {
        incr strip
        lassign $item x1 y1 x2 y2 width
        set length [expr {hypot($x2 - $x1, $y2 - $y1)}]
        set count [expr {max(1, int(ceil($length / $tie_step - 1e-9)))}]
        set ux [expr {($x2 - $x1) / $length}]
        set uy [expr {($y2 - $y1) / $length}]
        for {set k 0} {$k < $count} {incr k} {
            set start [expr {$length * $k / $count}]
            set end [expr {$length * ($k + 1) / $count}]
            set middle [expr {($start + $end) / 2.0}]
            lappend pieces [list [expr {$x1 + $middle * $ux}] [expr {$y1 + $middle * $uy}] $strip $start $end $ux $uy $width]
        }
    }
    set n [llength $pieces]

    # contact on contact: pieces of one strip by the line integral at the
    # strip's geometric mean distance, others by their centres
    set system {}
    foreach a $pieces {
        lassign $a ax ay astrip astart aend
        set row {}
        foreach b $pieces {
            lassign $b bx by bstrip bstart bend - - width
            set r [expr {hypot($bx - $ax, $by - $ay)}]
            if {$astrip == $bstrip} {
                set gmd [expr {exp(-1.5) * $width}]
                set direct [expr {[parallel_integral [expr {$aend - $astart}] [expr {$bstart - $astart}] [expr {$bend - $astart}] $gmd] \
                    / (($aend - $astart) * ($bend - $bstart))}]
                lappend row [expr {$direct + [slab_images $r 0.0 $thickness]}]
            } else {
                lappend row [slab_potential $r 0.0 $thickness]
            }
        }
        lappend row -1.0
        lappend system $row
    }
    lappend system [list {*}[lrepeat $n 1.0] 0.0]

    # sources on the contact
    set rhs {}
    foreach a $pieces {
        lassign $a ax ay
        set sum 0.0
        foreach source $sources {
            lassign $source x y weight height
            set sum [expr {$sum + $weight / $total * [slab_potential [expr {hypot($x - $ax, $y - $ay)}] $height $thickness]}]
        }
        lappend rhs [expr {-$sum}]
    }
    lappend rhs -1.0
    set solution [solve $system $rhs]
    set contact_potential [lindex $solution end]

    # power: each source's weight times its potential
    set count [llength $sources]
    set power [expr {-$contact_potential}]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $sources $i] x y weight height
        set share [expr {$weight / $total}]
        set potential 0.0
        for {set j 0} {$j < $count} {incr j} {
            lassign [lindex $sources $j] u v other raised
            set potential [expr {$potential + $other / $total * [slab_potential [expr {hypot($u - $x, $v - $y)}] [expr {$height + $raised}] $thickness]}]
        }
        foreach piece $pieces current [lrange $solution 0 end-1] {
            lassign $piece px py
            set potential [expr {$potential + $current * [slab_potential [expr {hypot($px - $x, $py - $y)}] $height $thickness]}]
        }
        set power [expr {$power + $share * $potential}]
    }
    expr {$ohm_cm / 100.0 / (2.0 * acos(-1)) * $power * 1e6}
}

# The substrate under the spiral: a silicon slab of the given thickness
# with a floating backside, its only return the square tie ring {inner
# outer} (half-sides in um about the origin). The current enters under each
# segment in proportion to its oxide capacitance (weights). C_sub carries
# the displacement current of the same field, in the silicon and in the
# oxide over it, since sources on the boundary of two dielectrics share
# their field between both.
proc gomatt::inductor::substrate {segments weights stack ohm_cm thickness ring} {
    variable eps0
    variable silicon_er
    variable tie_width
    variable source_step
    if {![is_number $ohm_cm] || $ohm_cm <= 0} { gomatt::fail "inductor: substrate resistivity '$ohm_cm' ohm cm is not a positive number" }
    if {![is_number $thickness] || $thickness <= 0} { gomatt::fail "inductor: substrate thickness '$thickness' um is not a positive number" }
    if {[catch {llength $ring} count] || $count != 2 || ![is_number [lindex $ring 0]] || ![is_number [lindex $ring 1]]
            || [lindex $ring 1] <= [lindex $ring 0]} {
        gomatt::fail "inductor: tie ring '$ring' is not an inner and a greater outer half-side in um"
    }
    set middle [expr {([lindex $ring 0] + [lindex $ring 1]) / 2.0}]

    set sources {}
    set reach 0.0
    foreach a $segments weight $weights {
        lassign [lmap key {x1 y1 x2 y2 length bottom} {dict get $a $key}] x1 y1 x2 y2 length bottom
        set count [expr {max(1, int(ceil($length / $source_step - 1e-9)))}]
        set height [expr {$bottom - [dict get $stack surface]}]
        for {set k 0} {$k < $count} {incr k} {
            set along [expr {($k + 0.5) / $count}]
            lappend sources [list [expr {$x1 + $along * ($x2 - $x1)}] [expr {$y1 + $along * ($y2 - $y1)}] [expr {$weight / $count}] $height]
        }
        foreach {x y} [rectangle $a] { set reach [expr {max($reach, abs($x), abs($y))}] }
    }
    if {$reach >= $middle} { gomatt::fail "inductor: the metal reaches $reach um from the centre, beyond the tie ring at $middle um" }

    set contact {}
    foreach {x1 y1 x2 y2} [list -$middle -$middle $middle -$middle $middle -$middle $middle $middle \
            $middle $middle -$middle $middle -$middle $middle -$middle -$middle] {
        lappend contact [list $x1 $y1 $x2 $y2 $tie_width]
    }
    set r_sub [slab_resistance $sources $contact $thickness $ohm_cm]
    set above [dict get $stack TopMetal2 below_er]
    dict create r_sub $r_sub c_sub [expr {$ohm_cm / 100.0 * $eps0 * ($silicon_er + $above) / $r_sub}] ring_middle $middle
}

# the model

# Every value of one path's model. frequencies: the band points in Hz
# at which R(f) is computed and the skin ladder fitted.
# ring: the tie ring's inner and outer half-sides (um), as
# gomatt::inductor::cell draws it. thickness: the silicon's, in um.
proc gomatt::inductor::model {path stack substrate_ohm_cm frequencies ring {thickness {}}} {
    variable substrate_um
    if {$thickness eq ""} { set thickness $substrate_um }
    set items [segments $path $stack]
    set metal [metal_segments $items]
    set matrix [inductance_matrix $metal]
    set series_l 0.0
    foreach row $matrix { foreach value $row { set series_l [expr {$series_l + $value}] } }
    if {$series_l <= 0} { gomatt::fail "inductor: the path gives no positive inductance ($series_l H)" }

    set r_dc [dc_r $path $stack]
    foreach frequency $frequencies {
        if {![is_number $frequency] || $frequency <= 0} { gomatt::fail "inductor: frequency '$frequency' is not a positive number" }
    }
    set targets [series_r $path $stack $frequencies]
    set ladder [fit_ladder $r_dc $targets]
    if {[dict get $ladder skin_l] >= $series_l} { gomatt::fail "inductor: the skin ladder's inductance exceeds the series inductance" }

    set coupling [coupling_c $items $metal $matrix $stack]
    set uniform [oxide_c_segments $metal [dict get $coupling shadow] $stack]
    set oxide [layered_oxide $metal $uniform $stack]
    set c_ox [tcl::mathop::+ 0.0 {*}$oxide]
    set sub [substrate $metal $oxide $stack $substrate_ohm_cm $thickness $ring]
    dict create series_l $series_l series_r_dc $r_dc skin_r [dict get $ladder skin_r] skin_l [dict get $ladder skin_l] \
        coupling_c [dict get $coupling coupling_c] c_ox $c_ox r_sub [dict get $sub r_sub] c_sub [dict get $sub c_sub] \
        r_target $targets fit_error [dict get $ladder worst] crossing_c [dict get $coupling crossing_c] \
        sidewall_c [dict get $coupling sidewall_c] ring_middle [dict get $sub ring_middle] substrate_um $thickness \
        uniform_c_ox [tcl::mathop::+ 0.0 {*}$uniform]
}

# Element values of the netlist from a spiral's stored values, in print order.
# The shunt shares are 1/4, 1/2, 1/4; an end network takes its own quarter
# and half of the middle's, so it is half of the whole.
proc gomatt::inductor::elements {values} {
    dict with values {}
    set result [dict create series_l $series_l series_l_element [expr {$series_l - $skin_l}] \
        series_r_dc $series_r_dc skin_r $skin_r skin_l $skin_l \
        half_l [expr {($series_l - $skin_l) / 2.0}] half_r_dc [expr {$series_r_dc / 2.0}] \
        half_skin_r [expr {$skin_r / 2.0}] half_skin_l [expr {$skin_l / 2.0}] \
        coupling_c $coupling_c c_ox $c_ox r_sub $r_sub c_sub $c_sub]
    foreach {node share} {la 0.25 mid 0.5 lb 0.25 end 0.5} {
        dict set result ${node}_c_ox [expr {$share * $c_ox}]
        dict set result ${node}_r_sub [expr {$r_sub / $share}]
        dict set result ${node}_c_sub [expr {$share * $c_sub}]
    }
    return $result
}

proc gomatt::inductor::kit_substrate {} {
    variable substrate_ohm_cm
    variable substrate_source
    dict create ohm_cm $substrate_ohm_cm source $substrate_source
}

# one line of figures of a spiral's model
proc gomatt::inductor::summary {spiral values frequencies} {
    set figures {}
    foreach frequency $frequencies {
        set r [ladder_r [dict get $values series_r_dc] [dict get $values skin_r] [dict get $values skin_l] $frequency]
        lappend figures [format "%g GHz R %.3f ohm Q %.2f" [expr {$frequency / 1e9}] $r \
            [expr {2.0 * acos(-1) * $frequency * [dict get $values series_l] / $r}]]
    }
    format "gomatt: inductor2 w %g s %g d %g nr_r %d: L %.4f nH, R_dc %.4f ohm, %s, coupling %.2f fF, C_ox %.2f fF, R_sub %.0f ohm, C_sub %.2f fF" \
        [dict get $spiral w] [dict get $spiral s] [dict get $spiral d] [expr {round([dict get $spiral nr_r])}] \
        [expr {[dict get $values series_l] * 1e9}] [dict get $values series_r_dc] [join $figures {, }] \
        [expr {[dict get $values coupling_c] * 1e15}] [expr {[dict get $values c_ox] * 1e15}] \
        [dict get $values r_sub] [expr {[dict get $values c_sub] * 1e15}]
}

# model file

proc gomatt::inductor::spice_number {value} { format %.6e $value }

# um figure as the kit's LVS writes it, in metres
proc gomatt::inductor::metres {um} { format %.9g [expr {$um * 1e-6}] }

# entries: a list of {spiral values} pairs, values as model returns them
# substrate: {ohm_cm .. source ..}
proc gomatt::inductor::lib_text {entries stack substrate frequencies source} {
    variable stored
    variable tie_width
    set lines {}
    lappend lines "* inductor2 model, generated by tool/gomatt inductor-model from $source; do not edit"
    lappend lines "* Two-pi model of the drawn port inductor: la - half - mid - half - lb, each half L/2 with R_dc/2"
    lappend lines "* in series with a skin ladder (skin_r/2 || skin_l/2), one coupling capacitor la-lb, and at la,"
    lappend lines "* mid and lb an oxide capacitance to an inner node with substrate R || C to sub (shares 1/4, 1/2, 1/4)."
    lappend lines "* oxide=0 leaves the shunt networks out. Instances give w, s, d in metres and nr_r, as the kit's LVS"
    lappend lines "* extracts them; any other geometry or oxide value makes ngspice refuse the instance."
    lappend lines "*"
    lappend lines [format "* TopMetal2 %g um thick, %g ohm/sq; TopMetal1 %g um, %g ohm/sq; TopVia2 %g ohm a via; oxide er %g" \
        [dict get $stack TopMetal2 thickness] [dict get $stack TopMetal2 sheet] \
        [dict get $stack TopMetal1 thickness] [dict get $stack TopMetal1 sheet] [dict get $stack via_ohm] [dict get $stack oxide_er]]
    lappend lines "*   (the kit's sg13g2 typical interconnect technology file, TECHNOLOGY = sg13g2)"
    lappend lines [format "* TopMetal2 from %g um and TopMetal1 from %g um above the substrate (the kit's BEOL 2.5D Viewer stack)" \
        [dict get $stack TopMetal2 bottom] [dict get $stack TopMetal1 bottom]]
    lappend lines [format "* Substrate %g ohm cm (%s), silicon er 11.9 (SG13G2 Process Specification, figure 1.1.2)" \
        [dict get $substrate ohm_cm] [dict get $substrate source]]
    lappend lines "* L: Greenhouse sum of Grover's partial inductances of the drawn centreline segments"
    lappend lines "* R(f): 2-D current distribution in the section of the turns that run side by side, each turn carrying the"
    lappend lines "*   same current, so that the crowding between turns counts; the skin ladder is fitted to it at"
    lappend lines "*   [join [lmap f $frequencies {format %g [expr {$f / 1e9}]}] {, }] GHz."
    lappend lines "* C_ox: Sakurai-Tamaru's plate and edge fringe under each segment in uniform oxide, scaled by 2-D field"
    lappend lines "*   solutions of each section in the kit's layered dielectrics with the air above them"
    lappend lines "* R_sub: a silicon slab with a floating backside between the metal, its current spread by the oxide, and"
    lappend lines [format "*   the cell's square tie ring with a %g um contact (the field solution's width; the drawn p+ strip is" $tie_width]
    lappend lines "*   0.6 um). C_sub from R_sub by the relaxation time of silicon and the oxide over it."
    lappend lines "* No coefficient is fitted to the field solution."
    lappend lines "*"
    set index 0
    foreach entry $entries {
        incr index
        lassign $entry spiral values
        set row [format "* g%d: w %g s %g d %g nr_r %d (um): L %.4f nH, R_dc %.4f ohm, tie ring %.2f um from the centre, substrate %g um thick (the die thickness assumed)" $index \
            [dict get $spiral w] [dict get $spiral s] [dict get $spiral d] [expr {round([dict get $spiral nr_r])}] \
            [expr {[dict get $values series_l] * 1e9}] [dict get $values series_r_dc] [dict get $values ring_middle] [dict get $values substrate_um]]
        lappend lines $row
        set figures {}
        foreach frequency $frequencies {
            set r [ladder_r [dict get $values series_r_dc] [dict get $values skin_r] [dict get $values skin_l] $frequency]
            lappend figures [format "%g GHz R %.4f ohm (ladder %.4f) Q %.2f" [expr {$frequency / 1e9}] \
                [dict get $values r_target $frequency] $r [expr {2.0 * acos(-1) * $frequency * [dict get $values series_l] / $r}]]
        }
        lappend lines "*   [join $figures {, }]"
    }
    lappend lines ""
    lappend lines ".subckt inductor2 la lb sub w=0 s=0 d=0 nr_r=0 oxide=1"
    set index 0
    set known {}
    foreach entry $entries {
        incr index
        lassign $entry spiral values
        lappend lines [format ".param g%d_w = %s g%d_s = %s g%d_d = %s g%d_nr_r = %d" \
            $index [metres [dict get $spiral w]] $index [metres [dict get $spiral s]] \
            $index [metres [dict get $spiral d]] $index [expr {round([dict get $spiral nr_r])}]]
        foreach name $stored {
            lappend lines [format ".param g%d_%s = %s" $index $name [spice_number [dict get $values $name]]]
        }
        lappend lines [format ".param g%d = {abs(w - g%d_w) < 1e-9 && abs(s - g%d_s) < 1e-9 && abs(d - g%d_d) < 1e-9 && abs(nr_r - g%d_nr_r) < 1e-3}" \
            $index $index $index $index $index]
        lappend known g$index
    }
    lappend lines ".param known = {([join $known { || }]) && (oxide == 0 || oxide == 1) ? 1 : 1/0}"
    foreach name $stored {
        set choice [join [lmap g $known {format "%s ? %s_%s" $g $g $name}] " : "]
        lappend lines ".param $name = {$choice : 1/0}"
    }
    lappend lines ""
    lappend lines "* 1 ohm to an open node; infinite, which ngspice refuses, for a geometry or oxide not listed above"
    lappend lines "r_known_geometry known_geometry sub {known}"
    lappend lines ""
    lappend lines "* series halves"
    lappend lines "l_a la a1 {(series_l - skin_l) / 2}"
    lappend lines "r_a a1 a2 {series_r_dc / 2}"
    lappend lines "r_skin_a a2 mid {skin_r / 2}"
    lappend lines "l_skin_a a2 mid {skin_l / 2}"
    lappend lines "l_b mid b1 {(series_l - skin_l) / 2}"
    lappend lines "r_b b1 b2 {series_r_dc / 2}"
    lappend lines "r_skin_b b2 lb {skin_r / 2}"
    lappend lines "l_skin_b b2 lb {skin_l / 2}"
    lappend lines "c_coupling la lb {coupling_c}"
    lappend lines ""
    lappend lines "* shunt networks"
    foreach {node share} {la 4 mid 2 lb 4} {
        lappend lines "c_ox_$node $node sub_$node {oxide * c_ox / $share}"
        lappend lines "r_sub_$node sub_$node sub {r_sub * $share}"
        lappend lines "c_sub_$node sub_$node sub {c_sub / $share}"
    }
    lappend lines ".ends inductor2"
    return "[join $lines \n]\n"
}

# Stored values of one spiral from a model file (w s d in um)
proc gomatt::inductor::read_lib {path spiral} {
    variable stored
    check_spiral $spiral
    set text [gomatt::read_text $path "inductor: model file"]
    set lines [split $text \n]
    if {![string match "* inductor2 model, generated by tool/gomatt inductor-model*" [lindex $lines 0]]} {
        gomatt::fail "inductor: $path does not begin as a generated inductor2 model"
    }
    if {[lsearch -exact $lines ".ends inductor2"] < 0} { gomatt::fail "inductor: $path has no .ends inductor2 (truncated?)" }
    set entries [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {![string match ".param g*" $line]} continue
        if {[regexp {^\.param g(\d+) = \{} $line]} continue
        if {![regexp {^\.param (g\d+_\w+ = \S+)( g\d+_\w+ = \S+)*$} $line]} {
            gomatt::fail "inductor: unparsed line $number of $path: $line"
        }
        foreach {- index name value} [regexp -all -inline {g(\d+)_(\w+) = (\S+)} $line] {
            if {![is_number $value]} { gomatt::fail "inductor: $name of g$index on line $number of $path is '$value'" }
            dict set entries $index $name $value
        }
    }
    if {![dict size $entries]} { gomatt::fail "inductor: $path lists no geometry" }
    dict for {index values} $entries {
        foreach name [list w s d nr_r {*}$stored] {
            if {![dict exists $values $name]} { gomatt::fail "inductor: geometry g$index in $path lacks $name" }
        }
        if {abs([dict get $values w] - [dict get $spiral w] * 1e-6) < 1e-9
                && abs([dict get $values s] - [dict get $spiral s] * 1e-6) < 1e-9
                && abs([dict get $values d] - [dict get $spiral d] * 1e-6) < 1e-9
                && [dict get $values nr_r] == [dict get $spiral nr_r]} {
            return [dict remove $values w s d nr_r]
        }
    }
    gomatt::fail [format "inductor: %s has no model for w %s s %s d %s nr_r %s" $path \
        [dict get $spiral w] [dict get $spiral s] [dict get $spiral d] [dict get $spiral nr_r]]
}

# One model for each spiral, through gomatt::inductor::geometry
# thickness: the silicon's (um), the assumed die thickness unless given
proc gomatt::inductor::build {spirals stack substrate_ohm_cm frequencies {thickness {}}} {
    if {[info commands ::gomatt::inductor::geometry] eq "" || [info commands ::gomatt::inductor::cell] eq ""} {
        gomatt::fail "inductor: gomatt::inductor::geometry is not loaded (tool/inductor.tcl)"
    }
    set entries {}
    foreach spiral $spirals {
        check_spiral $spiral
        set drawn [cell $spiral]
        foreach key {path ring} {
            if {![dict exists $drawn $key]} { gomatt::fail "inductor: the cell of '$spiral' has no $key" }
        }
        lappend entries [list $spiral [model [dict get $drawn path] $stack $substrate_ohm_cm $frequencies [dict get $drawn ring] $thickness]]
    }
    return $entries
}

# The model file's two-port at one frequency with the substrate grounded:
# the two-pi ladder and the coupling capacitor across it
proc gomatt::inductor::abcd {values hz} {
    set omega [expr {2 * acos(-1) * $hz}]
    set e [elements $values]
    set twoport ::gomatt::twoport

    set skin [list [dict get $e half_skin_r] 0.0]
    set skin_l [list 0.0 [expr {$omega * [dict get $e half_skin_l]}]]
    set half [${twoport}::add [list [dict get $e half_r_dc] [expr {$omega * [dict get $e half_l]}]] \
        [${twoport}::div [${twoport}::mul $skin $skin_l] [${twoport}::add $skin $skin_l]]]
    set shunts {}
    foreach node {la mid lb} {
        set oxide [${twoport}::y_capacitor [dict get $e ${node}_c_ox] $hz]
        set substrate [${twoport}::add [expr {1.0 / [dict get $e ${node}_r_sub]}] \
            [${twoport}::y_capacitor [dict get $e ${node}_c_sub] $hz]]
        if {[lindex $oxide 1] == 0.0} {
            lappend shunts {0.0 0.0}
        } else {
            lappend shunts [${twoport}::div 1 [${twoport}::add [${twoport}::div 1 $oxide] [${twoport}::div 1 $substrate]]]
        }
    }
    lassign $shunts y_la y_mid y_lb
    set ladder [${twoport}::cascade [${twoport}::shunt $y_la] [${twoport}::series $half] [${twoport}::shunt $y_mid] \
        [${twoport}::series $half] [${twoport}::shunt $y_lb]]
    set bridge [${twoport}::series [${twoport}::div 1 [${twoport}::y_capacitor [dict get $e coupling_c] $hz]]]
    ${twoport}::in_parallel $ladder $bridge
}

# The ladder of two port inductors and the line's capacitance between them
# cuts off at 2 / sqrt(2 L C), so C may be at most 2 / (L w^2) for a cut-off
# at ratio times the band's top. Returns pF.
proc gomatt::inductor::ceiling_pf {values top_hz ratio} {
    set omega [expr {2 * acos(-1) * $ratio * $top_hz}]
    expr {2.0 / ([dict get $values series_l] * $omega * $omega) * 1e12}
}

# The top cell's box with a spiral in each room: the rooms are the spiral's
# marker square, in line with the columns and the stage row
# A spiral whose lower lead would fall under lead_floor_um, the height that
# the lead must clear beside the vss plane, is lifted by the difference.
proc gomatt::inductor::top_box {spiral floor_plan} {
    set marker [expr {2 * [ind_apothem $spiral]}]
    set width [expr {2 * $marker + 2 * [dict get $floor_plan column_um] + [dict get $floor_plan row_width_um]}]
    set centre [expr {max($marker / 2.0, [dict get $floor_plan lead_floor_um] + [dict get $spiral s] / 2.0 + [dict get $spiral w])}]
    set height [expr {max([dict get $floor_plan row_height_um], $centre + $marker / 2.0)}]
    dict create width_um $width height_um $height area_um2 [expr {$width * $height}] marker_um $marker
}

proc gomatt::inductor::ind_apothem {spiral} {
    variable clearance
    dict with spiral {}
    snap [expr {$d / 2.0 + ($nr_r - 1) * ($w + $s) + $w + $clearance}]
}

# Every spiral of the design's grid with its model and box, or the reason it
# cannot be drawn or leaves too little area margin. Kept rows come first,
# by inductance.
proc gomatt::inductor::grid {design} {
    foreach name {inductor_grid floor_plan area_um2 area_margin substrate_ohm_cm} {
        if {![dict exists $design $name]} { gomatt::fail "port inductors: the design lacks '$name'" }
    }
    set grid [dict get $design inductor_grid]
    if {![llength $grid]} { gomatt::fail "port inductors: inductor_grid is empty" }
    set plan [dict get $design floor_plan]
    if {[catch {dict size $plan}] || [lsort [dict keys $plan]] ne {column_um lead_floor_um row_height_um row_width_um}} {
        gomatt::fail "port inductors: floor_plan '$plan' does not give exactly row_width_um, row_height_um, column_um and lead_floor_um"
    }
    dict for {name value} $plan {
        if {![gomatt::is_finite $value] || $value < 0} { gomatt::fail "port inductors: floor_plan $name '$value' is not a number of 0 or more" }
    }
    set margin [dict get $design area_margin]
    if {![gomatt::is_finite $margin] || $margin < 0 || $margin >= 1} {
        gomatt::fail "port inductors: area_margin '$margin' is not a fraction from 0 to under 1"
    }
    set allowed [expr {(1 - $margin) * [dict get $design area_um2]}]
    set stack [stack]
    set frequencies [gomatt::design::frequencies $design]
    set kept {}
    set refused {}
    foreach spiral $grid {
        if {[catch {check $spiral} message options]} {
            if {[dict get $options -errorcode] ne {GOMATT INPUT}} { return -options $options $message }
            lappend refused [dict create spiral $spiral verdict "refused: $message"]
            continue
        }
        set box [top_box $spiral $plan]
        set thickness [expr {[dict exists $design substrate_um] ? [dict get $design substrate_um] : ""}]
        set values [lindex [build [list $spiral] $stack [dict get $design substrate_ohm_cm] $frequencies $thickness] 0 1]
        set row [dict create spiral $spiral values $values box $box]
        if {[dict get $box area_um2] > $allowed} {
            dict set row verdict [format "dropped: box %.0f by %.0f um, %.0f um2, over the %.0f um2 that leaves %g%% margin to the area row" \
                [dict get $box width_um] [dict get $box height_um] [dict get $box area_um2] $allowed [expr {100 * $margin}]]
            lappend refused $row
        } else {
            dict set row verdict kept
            lappend kept [list [dict get $values series_l] $row]
        }
    }
    concat [lmap pair [lsort -real -index 0 $kept] {lindex $pair 1}] $refused
}
