source [file join [file dirname [info script]] setup.tcl]
package require ubiety

proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "accepted"
}

proc within {value reference tolerance} {
    set error [expr {abs($value / $reference - 1.0)}]
    if {$error <= $tolerance} {
        return ok
    }
    return "$value against $reference, off by [format %.3g $error] relative"
}

# frame panels

proc panel_list {flat} {
    set panels {}
    foreach {x1 y1 x2 y2} $flat {
        lappend panels [list $x1 $y1 $x2 $y2]
    }
    return $panels
}

# distance of the panel's far side from the box, which is the outer distance of its frame
proc outer_distance {box panel} {
    lassign $box bx1 by1 bx2 by2
    lassign $panel x1 y1 x2 y2
    expr {max($bx1 - $x1, $x2 - $bx2, $by1 - $y1, $y2 - $by2)}
}

# outer distances of the frames, nearest first, merged within 1e-9 of far
proc frame_distances {box panels far} {
    set distances {}
    foreach distance [lsort -real [lmap panel $panels {outer_distance $box $panel}]] {
        if {![llength $distances] || $distance - [lindex $distances end] > 1e-9 * $far} {
            lappend distances $distance
        }
    }
    return $distances
}

proc frame_of {distances distance far} {
    set index 0
    foreach outer $distances {
        if {abs($outer - $distance) <= 1e-9 * $far} {
            return $index
        }
        incr index
    }
    error "no frame ends at $distance"
}

# every fault of the tiling of the annulus between the box grown by near and by far
proc tiling_faults {box near far panels} {
    lassign $box bx1 by1 bx2 by2
    set faults {}
    set area 0.0
    foreach panel $panels {
        lassign $panel x1 y1 x2 y2
        set area [expr {$area + ($x2 - $x1) * ($y2 - $y1)}]
        if {!($x2 > $x1 && $y2 > $y1)} {
            lappend faults "empty panel $panel"
        }
        if {$x1 < $bx1 - $far || $y1 < $by1 - $far || $x2 > $bx2 + $far || $y2 > $by2 + $far} {
            lappend faults "panel $panel outside the outer box"
        }
        if {$x2 > $bx1 - $near && $x1 < $bx2 + $near && $y2 > $by1 - $near && $y1 < $by2 + $near} {
            lappend faults "panel $panel inside the inner box"
        }
    }

    # overlaps, panels in order of their left side
    set sorted [lsort -real -index 0 $panels]
    set count [llength $sorted]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $sorted $i] x1 y1 x2 y2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $sorted $j] u1 v1 u2 v2
            if {$u1 >= $x2} {
                break
            }
            if {min($x2, $u2) > max($x1, $u1) && min($y2, $v2) > max($y1, $v1)} {
                lappend faults "panels [lindex $sorted $i] and [lindex $sorted $j] overlap"
            }
        }
    }

    set width [expr {$bx2 - $bx1}]
    set height [expr {$by2 - $by1}]
    set annulus [expr {($width + 2 * $far) * ($height + 2 * $far) - ($width + 2 * $near) * ($height + 2 * $near)}]
    if {abs($area / $annulus - 1) > 1e-9} {
        lappend faults "area $area against $annulus"
    }
    return $faults
}

# box, near, far and growth: a box off the origin, a tall box with a slow
# growth, and a small box with the largest growth
set frame_cases {
    {{-3.5 1.25 6.5 5.25} 3.0 40.0 0.5}
    {{0.0 0.0 2.0 30.0} 2.5 100.0 0.25}
    {{10.0 -20.0 11.0 -19.0} 1.0 7.0 4.0}
}

proc frame_count {box near far growth} {
    expr {[llength [::ubiety_kernel::bottom_frames {*}$box $near $far $growth]] / 4}
}

test bottom-1.1 {frame panels tile the annulus between near and far exactly} -body {
    lmap case $frame_cases {
        lassign $case box near far growth
        set panels [panel_list [::ubiety_kernel::bottom_frames {*}$box $near $far $growth]]
        set faults [tiling_faults $box $near $far $panels]
        expr {[llength $faults] ? [lrange $faults 0 2] : "ok"}
    }
} -result {ok ok ok}

# the fewest frames whose evened ratio keeps within 1 + growth
test bottom-1.2 {frames grow by one ratio of at most 1 + growth and the last ends exactly at far} -body {
    lmap case $frame_cases {
        lassign $case box near far growth
        lassign $box bx1 by1 bx2 by2
        set panels [panel_list [::ubiety_kernel::bottom_frames {*}$box $near $far $growth]]
        set distances [frame_distances $box $panels $far]
        set frames [llength $distances]
        set faults {}

        set widths {}
        set inner $near
        foreach outer $distances {
            lappend widths [expr {$outer - $inner}]
            set inner $outer
        }
        set ratio [expr {[lindex $widths 1] / [lindex $widths 0]}]
        for {set i 1} {$i < $frames} {incr i} {
            set step [expr {[lindex $widths $i] / [lindex $widths [expr {$i - 1}]]}]
            if {abs($step / $ratio - 1) > 1e-9 || $step > (1 + $growth) * (1 + 1e-12)} {
                lappend faults "frame $i grows by $step"
            }
        }
        if {!(pow($far / $near, 1.0 / ($frames - 1)) > 1 + $growth)} {
            lappend faults "$frames frames where [expr {$frames - 1}] would do"
        }

        set x1 [tcl::mathfunc::min {*}[lmap panel $panels {lindex $panel 0}]]
        set y1 [tcl::mathfunc::min {*}[lmap panel $panels {lindex $panel 1}]]
        set x2 [tcl::mathfunc::max {*}[lmap panel $panels {lindex $panel 2}]]
        set y2 [tcl::mathfunc::max {*}[lmap panel $panels {lindex $panel 3}]]
        if {[list $x1 $y1 $x2 $y2] ne [list [expr {$bx1 - $far}] [expr {$by1 - $far}] [expr {$bx2 + $far}] [expr {$by2 + $far}]]} {
            lappend faults "outer box $x1 $y1 $x2 $y2"
        }

        # a panel is as wide as its frame and no longer
        foreach panel $panels {
            lassign $panel px1 py1 px2 py2
            set width [lindex $widths [frame_of $distances [outer_distance $box $panel] $far]]
            set sides [lsort -real [list [expr {$px2 - $px1}] [expr {$py2 - $py1}]]]
            if {[lindex $sides 1] > $width * (1 + 1e-9) ||
                    (abs([lindex $sides 0] / $width - 1) > 1e-9 && abs([lindex $sides 1] / $width - 1) > 1e-9)} {
                lappend faults "panel $panel in a frame $width wide"
            }
        }
        expr {[llength $faults] ? [lrange $faults 0 2] : "$frames ok"}
    }
} -result {{7 ok} {17 ok} {2 ok}}

# four times the far reach adds log 4 / log 1.5 = 3.4 frames, and no frame
# holds more panels than the one nearest the box
test bottom-1.3 {the panel count grows with the logarithm of far} -body {
    set box {-3.5 1.25 6.5 5.25}
    set frames {}
    set largest {}
    set outward {}
    foreach far {40.0 160.0 640.0 2560.0 10240.0} {
        set panels [panel_list [::ubiety_kernel::bottom_frames {*}$box 3.0 $far 0.5]]
        set distances [frame_distances $box $panels $far]
        set counts [lrepeat [llength $distances] 0]
        foreach panel $panels {
            set frame [frame_of $distances [outer_distance $box $panel] $far]
            lset counts $frame [expr {[lindex $counts $frame] + 1}]
        }
        lappend frames [llength $distances]
        lappend largest [tcl::mathfunc::max {*}$counts]
        lappend outward [expr {[lsort -integer -decreasing $counts] eq $counts}]
    }
    set steps {}
    foreach before [lrange $frames 0 end-1] after [lrange $frames 1 end] {
        lappend steps [expr {$after - $before}]
    }
    list $frames $steps $largest $outward
} -result {{7 10 14 17 21} {3 4 3 4} {44 40 44 40 44} {1 1 1 1 1}}

test bottom-1.4 {far at or under near gives no panel, and just past it one frame} -body {
    set box {0.0 0.0 10.0 4.0}
    set panels [panel_list [::ubiety_kernel::bottom_frames {*}$box 3.0 3.3 0.5]]
    list [::ubiety_kernel::bottom_frames {*}$box 3.0 3.0 0.5] [::ubiety_kernel::bottom_frames {*}$box 3.0 2.0 0.5] \
        [llength [frame_distances $box $panels 3.3]] [tiling_faults $box 3.0 3.3 $panels]
} -result {{} {} 1 {}}

test bottom-1.5 {every argument must be finite} -body {
    set arguments {0.0 0.0 10.0 4.0 3.0 40.0 0.5}
    set answers {}
    for {set i 0} {$i < 7} {incr i} {
        foreach value {Inf -Inf} {
            lappend answers [refusal {::ubiety_kernel::bottom_frames {*}[lreplace $arguments $i $i $value]}]
        }
    }
    list [lsort -unique $answers] [catch {::ubiety_kernel::bottom_frames 0 0 10 4 3 NaN 0.5}]
} -result {{{bottom_frames: every argument must be a finite number}} 1}

test bottom-1.6 {a box of no width or no height is refused, a thin one is not} -body {
    list [refusal {::ubiety_kernel::bottom_frames 5 0 5 4 3 40 0.5}] \
        [refusal {::ubiety_kernel::bottom_frames 0 2 10 2 3 40 0.5}] \
        [refusal {::ubiety_kernel::bottom_frames 5 2 4 4 3 40 0.5}] \
        [expr {[frame_count {5.0 0.0 5.001 4.0} 3.0 40.0 0.5] > 0}] \
        [expr {[frame_count {0.0 2.0 10.0 2.001} 3.0 40.0 0.5] > 0}]
} -result {{bottom_frames: the box needs x1 < x2 and y1 < y2} {bottom_frames: the box needs x1 < x2 and y1 < y2} {bottom_frames: the box needs x1 < x2 and y1 < y2} 1 1}

test bottom-1.7 {near must be positive, a small one is accepted} -body {
    list [refusal {::ubiety_kernel::bottom_frames 0 0 10 4 0 40 0.5}] \
        [refusal {::ubiety_kernel::bottom_frames 0 0 10 4 -3 40 0.5}] \
        [expr {[frame_count {0.0 0.0 10.0 4.0} 0.3 4.0 0.5] > 0}]
} -result {{bottom_frames: the near reach must be positive} {bottom_frames: the near reach must be positive} 1}

test bottom-1.8 {the growth must lie in (0, 4]} -body {
    list [refusal {::ubiety_kernel::bottom_frames 0 0 10 4 3 40 0}] \
        [refusal {::ubiety_kernel::bottom_frames 0 0 10 4 3 40 4.000001}] \
        [tiling_faults {0.0 0.0 10.0 4.0} 3.0 3.06 \
            [panel_list [::ubiety_kernel::bottom_frames 0.0 0.0 10.0 4.0 3.0 3.06 0.02]]] \
        [tiling_faults {0.0 0.0 10.0 4.0} 3.0 40.0 \
            [panel_list [::ubiety_kernel::bottom_frames 0.0 0.0 10.0 4.0 3.0 40.0 4.0]]]
} -result {{bottom_frames: the growth must lie in (0, 4]} {bottom_frames: the growth must lie in (0, 4]} {} {}}

test bottom-1.9 {a box wide in x and the same box wide in y give the same panel count} -body {
    lmap {wide tall near far growth} {
        {0.0 0.0 10.0 4.0} {0.0 0.0 4.0 10.0} 3.0 40.0 0.5
        {0.0 0.0 30.0 2.0} {0.0 0.0 2.0 30.0} 2.5 100.0 0.25
    } {
        set count [frame_count $wide $near $far $growth]
        expr {$count > 0 && $count == [frame_count $tall $near $far $growth]}
    }
} -result {1 1}

# the last panel of a strip must end at the strip's own end coordinate, since
# start plus length can miss it by a rounding step
test bottom-1.10 {a box and reach a thousand times smaller tile the annulus exactly} -body {
    tiling_faults {0.0 0.0 0.01 0.004} 0.003 0.04 \
        [panel_list [::ubiety_kernel::bottom_frames 0.0 0.0 0.01 0.004 0.003 0.04 0.5]]
} -result {}

# divide_bottom

# A reach of 0.2 T ends inside the first ramp (panels of 0.375, 0.5625 and
# 0.84375 um), so the ramp must stop before its reach and a shorter equal
# panel fills the rest.
test bottom-2.1 {a reach shorter than the ramp keeps the edges in order out to exactly the reach} -body {
    set edges [::ubiety_kernel::divide_bottom 0.0 10.0 10.0 0.1 0.2]
    set faults {}
    foreach before [lrange $edges 0 end-1] after [lrange $edges 1 end] {
        if {!($after > $before)} {
            lappend faults "edge $after after $before"
        }
        if {($after <= 0.0 || $before >= 10.0) && $after - $before > 2.5} {
            lappend faults "outer panel $before to $after over T / 4"
        }
    }
    list [lindex $edges 0] [lindex $edges end] $faults
} -result {-2.0 12.0 {}}

# pair leak against a network built here

# A uniform 40 um chip with one panel on each 2 um contact: bottom panels of
# T / 4 = 10 um, a tensor grid out to 0.25 T, and frames from 10 um out to one
# diagonal of the contacts' box (30.07 um). Half that reach ends inside the
# first frame, so some panels reach inside it without lying inside it.
proc small_chip {} {
    set substrate [::ubiety_kernel::Substrate]
    $substrate set_stack {40} {10} insulating
    $substrate set_discretisation 1 1.0 1.0
    $substrate set_bottom_discretisation 1.0 1.0 4.0 0.5
    $substrate add_contact a 0 0 2 2
    $substrate add_contact b 30 0 32 2
    $substrate extract
    return $substrate
}

# Schur complement onto the first keep unknowns of a list of rows
proc schur_rows {rows keep} {
    set size [llength $rows]
    for {set pivot [expr {$size - 1}]} {$pivot >= $keep} {incr pivot -1} {
        set pivot_row [lindex $rows $pivot]
        set diagonal [lindex $pivot_row $pivot]
        for {set i 0} {$i < $pivot} {incr i} {
            set row [lindex $rows $i]
            set factor [expr {[lindex $row $pivot] / $diagonal}]
            for {set j 0} {$j < $pivot} {incr j} {
                lset row $j [expr {[lindex $row $j] - $factor * [lindex $pivot_row $j]}]
            }
            lset rows $i $row
        }
    }
    lmap row [lrange $rows 0 [expr {$keep - 1}]] {lrange $row 0 [expr {$keep - 1}]}
}

# Gauss-Jordan inverse
proc inverse {rows} {
    set size [llength $rows]
    set augmented {}
    for {set i 0} {$i < $size} {incr i} {
        set unit [lrepeat $size 0.0]
        lset unit $i 1.0
        lappend augmented [concat [lindex $rows $i] $unit]
    }
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set diagonal [lindex $augmented $pivot $pivot]
        set pivot_row [lmap value [lindex $augmented $pivot] {expr {$value / $diagonal}}]
        lset augmented $pivot $pivot_row
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $pivot} {
                continue
            }
            set factor [lindex $augmented $i $pivot]
            lset augmented $i [lmap value [lindex $augmented $i] other $pivot_row {
                expr {$value - $factor * $other}
            }]
        }
    }
    lmap row $augmented {lrange $row $size end}
}

proc symmetric {rows} {
    set size [llength $rows]
    set result {}
    for {set a 0} {$a < $size} {incr a} {
        set row {}
        for {set b 0} {$b < $size} {incr b} {
            lappend row [expr {0.5 * ([lindex $rows $a $b] + [lindex $rows $b $a])}]
        }
        lappend result $row
    }
    return $result
}

# contact admittance of the insulating chip with only the given bottom panels:
# the rows P_tt I_t - D_tb phi_b = phi_t and P_bt I_t - M phi_b = 0 with the
# bottom potentials eliminated, inverted and grouped by contact
proc contact_admittance {substrate bottoms} {
    set count [$substrate element_count]
    set top [expr {$count - [$substrate bottom_count]}]
    set panel [$substrate panel_matrix]
    set flux [$substrate flux_matrix]

    set order {}
    for {set i 0} {$i < $top} {incr i} {
        lappend order $i
    }
    lappend order {*}$bottoms
    set rows {}
    foreach i $order {
        set row {}
        for {set j 0} {$j < $top} {incr j} {
            lappend row [lindex $panel [expr {$i * $count + $j}]]
        }
        foreach k $bottoms {
            lappend row [expr {-[lindex $flux [expr {$i * $count + $k}]]}]
        }
        lappend rows $row
    }
    set inverse [inverse [symmetric [schur_rows $rows $top]]]

    set owners {}
    foreach {x1 y1 x2 y2 contact} [lrange [$substrate elements] 0 [expr {5 * $top - 1}]] {
        lappend owners $contact
    }
    set grouped {}
    for {set c 0} {$c < [$substrate contact_count]} {incr c} {
        set row {}
        for {set d 0} {$d < [$substrate contact_count]} {incr d} {
            set sum 0.0
            for {set i 0} {$i < $top} {incr i} {
                for {set j 0} {$j < $top} {incr j} {
                    if {[lindex $owners $i] == $c && [lindex $owners $j] == $d} {
                        set sum [expr {$sum + [lindex $inverse $i $j]}]
                    }
                }
            }
            lappend row $sum
        }
        lappend grouped $row
    }
    symmetric $grouped
}

# two-terminal resistance with the reference node added and every other node floating
proc pair_resistance {grouped from to} {
    set nodes {}
    set reference {}
    set total 0.0
    foreach row $grouped {
        set sum [tcl::mathop::+ {*}$row]
        lappend nodes [concat $row [expr {-$sum}]]
        lappend reference [expr {-$sum}]
        set total [expr {$total + $sum}]
    }
    lappend reference $total
    lappend nodes $reference

    set kept {}
    for {set i 0} {$i < [llength $nodes]} {incr i} {
        if {$i != $to} {
            lappend kept $i
        }
    }
    set reduced [lmap a $kept {lmap b $kept {lindex $nodes $a $b}}]
    set source [lsearch $kept $from]
    lindex [inverse $reduced] $source $source
}

# bottom panels that reach inside the contacts' box grown by margin, or lie
# wholly inside it
proc bottoms_within {substrate box margin {wholly 0}} {
    lassign $box bx1 by1 bx2 by2
    set top [expr {[$substrate element_count] - [$substrate bottom_count]}]
    set chosen {}
    set index 0
    foreach {x1 y1 x2 y2 contact} [$substrate elements] {
        if {$index >= $top} {
            if {$wholly} {
                set keep [expr {$x1 >= $bx1 - $margin && $x2 <= $bx2 + $margin && $y1 >= $by1 - $margin && $y2 <= $by2 + $margin}]
            } else {
                set keep [expr {$x2 > $bx1 - $margin && $x1 < $bx2 + $margin && $y2 > $by1 - $margin && $y1 < $by2 + $margin}]
            }
            if {$keep} {
                lappend chosen $index
            }
        }
        incr index
    }
    return $chosen
}

proc leak_figure {substrate bottoms full} {
    set cut [pair_resistance [contact_admittance $substrate $bottoms] 0 1]
    expr {100.0 * abs($cut / $full - 1.0)}
}

set chip [small_chip]
set chip_box {0.0 0.0 32.0 2.0}
set chip_half [expr {0.5 * max(1.0 * 40.0, 4.0 * hypot(32.0, 2.0))}]

test bottom-3.1 {the small chip has panels past half the reach and panels across it} -body {
    set top [expr {[$chip element_count] - [$chip bottom_count]}]
    set every [bottoms_within $chip $chip_box 1e9]
    set near [bottoms_within $chip $chip_box $chip_half]
    set inside [bottoms_within $chip $chip_box $chip_half 1]
    set owners [lsort -unique [lmap {x1 y1 x2 y2 contact} [lrange [$chip elements] [expr {5 * $top}] end] {set contact}]]
    list $top $owners [llength $every] [expr {[llength $every] > [llength $near]}] \
        [expr {[llength $near] > [llength $inside]}]
} -result {2 -1 184 1 1}

test bottom-3.2 {the network with every bottom panel gives the kernel's resistance} -body {
    set full [pair_resistance [contact_admittance $chip [bottoms_within $chip $chip_box 1e9]] 0 1]
    within [$chip two_terminal 0 1] $full 1e-9
} -result ok

test bottom-3.3 {pair_leak in both orders is the change when the bottom ends at half its reach} -body {
    set cut [pair_resistance [contact_admittance $chip [bottoms_within $chip $chip_box $chip_half]] 0 1]
    set figure [expr {100.0 * abs($cut / $full - 1.0)}]
    list [within [$chip pair_leak 0 1] $figure 1e-6] [within [$chip pair_leak 1 0] $figure 1e-6]
} -result {ok ok}

# a factor 2, the ratio turned over, the panels wholly inside the box grown by
# half the reach, and the panels reaching inside the box grown by the whole
# reach (every panel, so no leak) all fail the comparison of bottom-3.3
test bottom-3.4 {the comparison tells apart a doubled leak, a turned ratio and a wrong subset} -body {
    set wrong [list \
        [expr {2 * $figure}] \
        [expr {100.0 * abs($full / $cut - 1.0)}] \
        [leak_figure $chip [bottoms_within $chip $chip_box $chip_half 1] $full] \
        [leak_figure $chip [bottoms_within $chip $chip_box [expr {2 * $chip_half}]] $full]]
    list [format %.4f $figure] [lmap value $wrong {expr {[within $value [$chip pair_leak 0 1] 1e-6] ne "ok"}}]
} -result {0.0063 {1 1 1 1}}

rename $chip ""

# the leak limit in extract_substrate

# A 4 um chip with 2 um contacts 20 um apart leaks about 1.2 % at a span reach
# of one diagonal, the package's other parameters unchanged.
set leak_stack [scratch_file leak_t4.stack "stack leak_t4\nlayer bulk -thickness 4 -resistivity 10\nbottom insulating\n"]
::ubiety::define_stack $leak_stack
set leak_contacts {{a 0 0 2 2} {b 20 0 22 2}}
set leak_out [file join $::root build tests [pid] leak_out]
set saved_parameters [list $::ubiety::parameters::span_reach $::ubiety::parameters::leak_limit]

proc restore_parameters {} {
    lassign $::saved_parameters ::ubiety::parameters::span_reach ::ubiety::parameters::leak_limit
}

# pair leak of the leak case at a span reach, with the limit out of the way
proc case_leak {span} {
    set ::ubiety::parameters::span_reach $span
    set ::ubiety::parameters::leak_limit 100.0
    file delete -force $::leak_out
    set handle [::ubiety::extract_substrate -stack leak_t4 -contacts $::leak_contacts -out $::leak_out]
    lindex [dict get [::ubiety::result $handle] pair_leak] 0 2
}

test bottom-4.1 {a limit just under the pair's leak refuses it and writes nothing} -body {
    set measured [case_leak 1.0]
    set ::ubiety::parameters::leak_limit [expr {$measured * (1 - 1e-9)}]
    file delete -force $leak_out
    set message [refusal {::ubiety::extract_substrate -stack leak_t4 -contacts $leak_contacts -out $leak_out}]
    set expected [format "extract_substrate: pair a-b of block leaks %.4g %%, over the limit of %s %%" \
        $measured $::ubiety::parameters::leak_limit]
    list [expr {$measured > 1.0 && $measured < 5.0}] [string equal -length [string length $expected] $message $expected] \
        [file exists $leak_out]
} -cleanup {
    restore_parameters
} -result {1 1 0}

test bottom-4.2 {a limit just over the pair's leak accepts it} -body {
    set ::ubiety::parameters::span_reach 1.0
    set ::ubiety::parameters::leak_limit [expr {$measured * (1 + 1e-9)}]
    file delete -force $leak_out
    set handle [::ubiety::extract_substrate -stack leak_t4 -contacts $leak_contacts -out $leak_out]
    lassign [lindex [dict get [::ubiety::result $handle] pair_leak] 0] from to pct
    list $from $to [expr {$pct == $measured}] [file isdirectory $leak_out]
} -cleanup {
    restore_parameters
} -result {a b 1 1}

test bottom-4.3 {the table prints the pair leak} -body {
    set table [::ubiety::report_substrate $handle]
    regexp -line -- [format {^a\s+b\s+%.4g$} $measured] $table
} -result 1

test bottom-4.4 {a leak limit that is not a number is refused} -body {
    set answers {}
    foreach garbled {{} 1.0% one NaN} {
        set ::ubiety::parameters::leak_limit $garbled
        lappend answers [refusal {::ubiety::extract_substrate -stack leak_t4 -contacts $leak_contacts -out $leak_out}]
    }
    set answers
} -cleanup {
    restore_parameters
} -result [list \
    {extract_substrate: ::ubiety::parameters::leak_limit must be a number, got ""} \
    {extract_substrate: ::ubiety::parameters::leak_limit must be a number, got "1.0%"} \
    {extract_substrate: ::ubiety::parameters::leak_limit must be a number, got "one"} \
    {extract_substrate: ::ubiety::parameters::leak_limit must be a number, got "NaN"}]

test bottom-4.5 {the parameters are back as they were} -body {
    list $::ubiety::parameters::span_reach $::ubiety::parameters::leak_limit
} -result $saved_parameters

test bottom-5.1 {the pair leak falls strictly with the span reach} -body {
    set leaks [lmap span {2.0 4.0 8.0} {case_leak $span}]
    list [expr {[lindex $leaks 0] > [lindex $leaks 1]}] [expr {[lindex $leaks 1] > [lindex $leaks 2]}]
} -cleanup {
    restore_parameters
} -result {1 1}

file delete -force $leak_out
# findings 50 to 52 of the review of the frames

test bottom-6.1 {a far reach past what the image series holds is halved until it fits} -body {
    set substrate [::ubiety_kernel::Substrate]
    $substrate set_stack {7 3} {20 0.05} insulating
    $substrate set_discretisation 2 1.0 1.0
    $substrate set_bottom_discretisation 1.0 3.0 32.0 0.5
    $substrate add_contact a -55 -5 -45 5
    $substrate add_contact b 45 -5 55 5
    $substrate extract
    set far [$substrate far_reach]
    set leak [$substrate pair_leak 0 1]
    rename $substrate ""
    list [expr {$far > 30.0}] [expr {$far < 32.0 * hypot(110.0, 10.0) / 1.5}] [expr {$leak < 1.0}]
} -result {1 1 1}

test bottom-6.2 {a backside chip has no frames} -body {
    set counts {}
    foreach span {0.0 4.0} {
        set substrate [::ubiety_kernel::Substrate]
        $substrate set_stack {7 293} {15 0.05} backside
        $substrate set_discretisation 2 1.0 1.0
        $substrate set_bottom_discretisation 1.0 3.0 $span 0.5
        $substrate add_contact a -126 -1 -124 1
        $substrate add_contact b 124 -1 126 1
        $substrate extract
        lappend counts [$substrate bottom_count] [$substrate far_reach]
        rename $substrate ""
    }
    list [expr {[lindex $counts 0] == [lindex $counts 2]}] [lindex $counts 3]
} -result {1 0.0}

test bottom-6.3 {a far reach a thousandth past the near one gives no frame, not a sliver} -body {
    list [llength [::ubiety_kernel::bottom_frames 0 0 10 4 30 30.03 0.5 7.5]] \
        [expr {[llength [::ubiety_kernel::bottom_frames 0 0 10 4 30 30.03 0.5]] > 0}] \
        [expr {[llength [::ubiety_kernel::bottom_frames 0 0 10 4 30 40 0.5 7.5]] / 4}] \
        [catch {::ubiety_kernel::bottom_frames 0 0 10 4 30 40 0.5 -1}]
} -result {0 1 32 1}

cleanupTests
