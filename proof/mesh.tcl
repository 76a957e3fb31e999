namespace eval ::proof {
    variable tolerance 1e-9
}

# step transforms of the check variants
proc ::proof::transform {variant step median} {
    switch -- $variant {
        base {return $step}
        full {return [expr {$step / 2.0}]}
        median {
            # steps under the median are halved; above it they shrink by half the median
            # so the grading stays continuous
            if {$step <= $median} {
                return [expr {$step / 2.0}]
            }
            return [expr {$step - $median / 2.0}]
        }
    }
    error "unknown mesh variant $variant"
}

proc ::proof::field_step {grading x a stepa b stepb} {
    set values {}
    if {$stepa ne ""} {lappend values [expr {$stepa + ($grading - 1.0) * ($x - $a)}]}
    if {$stepb ne ""} {lappend values [expr {$stepb + ($grading - 1.0) * ($b - $x)}]}
    return [tcl::mathfunc::min {*}$values]
}

# step field on [from, to] as linear pieces {x0 x1 step0 step1}
proc ::proof::step_pieces {from to a stepa b stepb grading variant median} {
    set slope [expr {$grading - 1.0}]
    set cuts [list $from $to]
    if {$stepa ne "" && $stepb ne ""} {
        lappend cuts [expr {($stepb - $stepa + $slope * ($a + $b)) / (2.0 * $slope)}]
    }
    if {$variant eq "median"} {
        if {$stepa ne ""} {
            lappend cuts [expr {$a + ($median - $stepa) / $slope}]
        }
        if {$stepb ne ""} {
            lappend cuts [expr {$b - ($median - $stepb) / $slope}]
        }
    }
    set inside {}
    foreach x $cuts {
        if {$x >= $from && $x <= $to} {
            lappend inside $x
        }
    }
    set inside [lsort -real -unique $inside]
    set pieces {}
    foreach x0 [lrange $inside 0 end-1] x1 [lrange $inside 1 end] {
        if {$x1 - $x0 <= 0} continue
        set s0 [transform $variant [field_step $grading $x0 $a $stepa $b $stepb] $median]
        set s1 [transform $variant [field_step $grading $x1 $a $stepa $b $stepb] $median]
        lappend pieces [list $x0 $x1 $s0 $s1]
    }
    return $pieces
}

# fill [from, to] with graded steps; both ends are nodes
proc ::proof::fill {from to a stepa b stepb grading variant median} {
    variable tolerance
    if {$to - $from < -$tolerance} {
        error "mesh: segment \[$a, $b\] is shorter than its end steps"
    }
    if {$to - $from <= $tolerance} {
        return [list $from]
    }
    set pieces [step_pieces $from $to $a $stepa $b $stepb $grading $variant $median]

    # the density makes a geometric series of the grading ratio
    set density [expr {($grading - 1.0) / log($grading)}]
    set counts {}
    set total 0.0
    foreach piece $pieces {
        lassign $piece x0 x1 s0 s1
        if {abs($s1 - $s0) < 1e-12 * $s0} {
            set count [expr {$density * ($x1 - $x0) / $s0}]
        } else {
            set count [expr {$density * ($x1 - $x0) * log($s1 / $s0) / ($s1 - $s0)}]
        }
        lappend counts $count
        set total [expr {$total + $count}]
    }
    set steps [expr {max(1, round($total))}]
    set nodes [list $from]
    set index 0
    set before 0.0
    for {set j 1} {$j < $steps} {incr j} {
        set target [expr {$j * $total / $steps}]
        while {$before + [lindex $counts $index] < $target && $index < [llength $counts] - 1} {
            set before [expr {$before + [lindex $counts $index]}]
            incr index
        }
        lassign [lindex $pieces $index] x0 x1 s0 s1
        set rest [expr {($target - $before) / $density}]
        set slope [expr {($s1 - $s0) / ($x1 - $x0)}]
        if {abs($slope) < 1e-12} {
            set x [expr {$x0 + $s0 * $rest}]
        } else {
            set x [expr {$x0 + $s0 * (exp($slope * $rest) - 1.0) / $slope}]
        }
        lappend nodes [expr {round($x * 1e6) / 1e6}]
    }
    lappend nodes $to
    return $nodes
}

# node positions of one axis
# ends are {plane POS STEP} (a dual face) or {node POS STEP} (a node); STEP may be empty
# anchors are {POS STEP} dual faces (contact edges, layer interfaces)
proc ::proof::axis {lo anchors hi grading {variant base} {median 0}} {
    set points [list [list {*}$lo]]
    foreach anchor [lsort -real -index 0 $anchors] {
        lassign $anchor position step
        set last [lindex $points end]
        if {abs([lindex $last 1] - $position) <= $::proof::tolerance} {
            if {[lindex $last 2] eq "" || $step < [lindex $last 2]} {
                lset points end 2 $step
            }
            continue
        }
        lappend points [list face $position $step]
    }
    if {abs([lindex $points end 1] - [lindex $hi 1]) <= $::proof::tolerance} {
        error "mesh: anchor at the far end [lindex $hi 1]"
    }
    lappend points [list {*}$hi]

    # cap each step by the gaps beside it
    set count [llength $points]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $points $i] kind position step
        if {$step eq ""} continue
        if {$i > 0} {
            set step [expr {min($step, $position - [lindex $points $i-1 1])}]
        }
        if {$i < $count - 1} {
            set step [expr {min($step, [lindex $points $i+1 1] - $position)}]
        }
        lset points $i 2 $step
    }

    # free planes take the field of their neighbour
    foreach i [list 0 [expr {$count - 1}]] neighbour [list 1 [expr {$count - 2}]] {
        lassign [lindex $points $i] kind position step
        if {$kind ne "plane" || $step ne ""} continue
        lassign [lindex $points $neighbour] - other otherstep
        set gap [expr {abs($other - $position)}]
        if {$otherstep eq ""} {
            error "mesh: no step to grade from"
        }
        lset points $i 2 [expr {min($gap, $otherstep + ($grading - 1.0) * $gap)}]
    }

    set nodes {}
    foreach left [lrange $points 0 end-1] right [lrange $points 1 end] {
        lassign $left kinda a stepa
        lassign $right kindb b stepb
        set from $a
        if {$kinda ne "node"} {
            set from [expr {$a + [transform $variant $stepa $median] / 2.0}]
        }
        set to $b
        if {$kindb ne "node"} {
            set to [expr {$b - [transform $variant $stepb $median] / 2.0}]
        }
        lappend nodes {*}[fill $from $to $a $stepa $b $stepb $grading $variant $median]
    }
    return $nodes
}

proc ::proof::median_step {nodes} {
    set steps {}
    foreach a [lrange $nodes 0 end-1] b [lrange $nodes 1 end] {
        lappend steps [expr {$b - $a}]
    }
    set steps [lsort -real $steps]
    set count [llength $steps]
    if {$count % 2} {
        return [lindex $steps [expr {$count / 2}]]
    }
    return [expr {([lindex $steps [expr {$count / 2 - 1}]] + [lindex $steps [expr {$count / 2}]]) / 2.0}]
}

proc ::proof::mirror_axis {nodes} {
    set result {}
    foreach x [lreverse $nodes] {
        lappend result [expr {-$x}]
    }
    return [concat $result $nodes]
}

# every face must be the midpoint of two neighbouring nodes
proc ::proof::check_axis {name nodes faces {ends {}}} {
    variable tolerance
    foreach a [lrange $nodes 0 end-1] b [lrange $nodes 1 end] {
        if {$b <= $a} {
            error "mesh: $name nodes not increasing at $a"
        }
    }
    foreach {what position} $faces {
        set found 0
        foreach a [lrange $nodes 0 end-1] b [lrange $nodes 1 end] {
            if {$a < $position && $b > $position} {
                set found [expr {abs(($a + $b) / 2.0 - $position) <= $tolerance * max(1.0, abs($position))}]
                break
            }
        }
        if {!$found} {
            foreach a $nodes {
                if {abs($a - $position) <= $tolerance * max(1.0, abs($position))} {
                    error "mesh: $what at $name = $position lies on a node line"
                }
            }
            error "mesh: $what at $name = $position is not on a dual face"
        }
    }
    foreach {what position} $ends {
        if {$what eq "plane"} {
            if {!($position < [lindex $nodes 0] || $position > [lindex $nodes end])} {
                error "mesh: plane at $name = $position is inside the mesh"
            }
        } elseif {abs($position - [lindex $nodes 0]) > $tolerance && abs($position - [lindex $nodes end]) > $tolerance} {
            error "mesh: no $name node on the boundary at $position"
        }
    }
}

# dual widths; an end is {far POS}, {neumann POS} or {dirichlet POS}
proc ::proof::widths {nodes lo hi} {
    set count [llength $nodes]
    set widths {}
    for {set i 0} {$i < $count} {incr i} {
        set x [lindex $nodes $i]
        if {$i == 0} {
            set left [expr {[lindex $lo 0] eq "far" ? $x : [lindex $lo 1]}]
        } else {
            set left [expr {($x + [lindex $nodes $i-1]) / 2.0}]
        }
        if {$i == $count - 1} {
            set right [expr {[lindex $hi 0] eq "far" ? $x : [lindex $hi 1]}]
        } else {
            set right [expr {($x + [lindex $nodes $i+1]) / 2.0}]
        }
        lappend widths [expr {$right - $left}]
    }
    return $widths
}
