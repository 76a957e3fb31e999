namespace eval ::proof {}

proc ::proof::near {a b} {
    expr {abs($a - $b) <= $::proof::tolerance * max(1.0, abs($a), abs($b))}
}

# mirror symmetry of the contacts
proc ::proof::symmetry {contacts} {
    set ymirror 1
    dict for {name box} $contacts {
        lassign $box x1 y1 x2 y2
        if {![near $y1 [expr {-$y2}]]} {
            set ymirror 0
        }
    }
    set partners {}
    dict for {name box} $contacts {
        lassign $box x1 y1 x2 y2
        set partner ""
        dict for {other otherbox} $contacts {
            lassign $otherbox u1 v1 u2 v2
            if {[near $u1 [expr {-$x2}]] && [near $u2 [expr {-$x1}]] && [near $v1 $y1] && [near $v2 $y2]} {
                set partner $other
            }
        }
        if {$partner eq ""} {
            set partners {}
            break
        }
        dict set partners $name $partner
    }
    return [dict create y $ymirror x [expr {[dict size $partners] > 0}] partners $partners]
}

# layer table: {top bottom sigma} in um and S/um
proc ::proof::layers {stack} {
    set result {}
    set top 0.0
    foreach layer [dict get $stack layers] {
        set sigma [expr {1.0 / ([dict get $layer resistivity] * 1e4)}]
        set thickness [dict get $layer thickness]
        if {$thickness eq ""} {
            lappend result [list $top Inf $sigma]
        } else {
            set bottom [expr {$top + $thickness}]
            lappend result [list $top $bottom $sigma]
            set top $bottom
        }
    }
    return $result
}

# node positions along x, y and z
proc ::proof::grid {contacts symmetry reduce layers recipe divisions variant extent} {
    set grading [dict get $recipe grading]
    set xs {}
    set ys {}
    dict for {name box} $contacts {
        lassign $box x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set cx [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set cy [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]

    # edge steps from each contact's smaller side
    set xanchors {}
    set yanchors {}
    set finest Inf
    dict for {name box} $contacts {
        lassign $box x1 y1 x2 y2
        set step [expr {min($x2 - $x1, $y2 - $y1) / $divisions}]
        set finest [expr {min($finest, $step)}]
        lappend xanchors [list $x1 $step] [list $x2 $step]
        lappend yanchors [list $y1 $step] [list $y2 $step]
    }

    set axes {}
    foreach axis {x y} anchors [list $xanchors $yanchors] centre [list $cx $cy] {
        if {[dict get $symmetry $axis]} {
            set half {}
            foreach anchor $anchors {
                if {[lindex $anchor 0] > -$::proof::tolerance} {
                    lappend half [list [expr {max(0.0, [lindex $anchor 0])}] [lindex $anchor 1]]
                }
            }
            set nodes [axis {plane 0.0 {}} $half [list node $extent {}] $grading]
            if {$variant ne "base"} {
                set nodes [axis {plane 0.0 {}} $half [list node $extent {}] $grading $variant [median_step $nodes]]
            }
            if {![dict get $reduce $axis]} {
                set nodes [mirror_axis $nodes]
            }
        } else {
            set lo [list node [expr {$centre - $extent}] {}]
            set hi [list node [expr {$centre + $extent}] {}]
            set nodes [axis $lo $anchors $hi $grading]
            if {$variant ne "base"} {
                set nodes [axis $lo $anchors $hi $grading $variant [median_step $nodes]]
            }
        }
        dict set axes $axis $nodes
    }

    # depth: fine at the surface and at each interface
    set zanchors {}
    foreach layer [lrange $layers 0 end-1] {
        lassign $layer top bottom
        lappend zanchors [list $bottom [expr {max($finest, ($bottom - $top) * [dict get $recipe interface])}]]
    }
    set lo [list node 0.0 $finest]
    set hi [list node $extent {}]
    set nodes [axis $lo $zanchors $hi $grading]
    if {$variant ne "base"} {
        set nodes [axis $lo $zanchors $hi $grading $variant [median_step $nodes]]
    }
    dict set axes z $nodes
    return $axes
}

# mesh plan of a geometry: one or two meshes and how to rebuild the full admittance
proc ::proof::plan {stack geometry recipe {variant base} {extent_scale 1.0}} {
    set contacts [dict get $geometry contacts]
    if {[dict get $geometry die] ne ""} {
        error "mesh: die side walls not built"
    }
    if {[dict get $stack bottom] ne "open"} {
        error "mesh: bottom [dict get $stack bottom] not built"
    }
    set layers [layers $stack]
    set symmetry [symmetry $contacts]
    if {![dict get $recipe reduce]} {
        set reduce {x 0 y 0}
    } else {
        set reduce [dict create x [dict get $symmetry x] y [dict get $symmetry y]]
    }

    # centre and extent
    set xs {}
    set ys {}
    dict for {name box} $contacts {
        lassign $box x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set cx [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set cy [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    if {[dict get $symmetry x]} {set cx 0.0}
    if {[dict get $symmetry y]} {set cy 0.0}
    set size 0.0
    foreach x $xs {
        foreach y $ys {
            set size [expr {max($size, hypot($x - $cx, $y - $cy))}]
        }
    }
    set extent [expr {[dict get $recipe extent] * $size}]

    # the first edge division and grading ratio, finest first and the division
    # outermost, whose mesh stays within the node budget; a geometry that no pair
    # fits is refused
    set chosen ""
    foreach divisions [dict get $recipe divisions] {
        foreach grading [dict get $recipe grading] {
            set trial [dict replace $recipe grading $grading]
            set axes [grid $contacts $symmetry $reduce $layers $trial $divisions base $extent]
            set count 1
            foreach axis {x y z} {
                set count [expr {$count * [llength [dict get $axes $axis]]}]
            }
            if {$count <= [dict get $recipe budget]} {
                set chosen [list $grading $divisions]
                break
            }
        }
        if {$chosen ne ""} break
    }
    if {$chosen eq ""} {
        error "mesh: [dict get $geometry name] needs $count base nodes at the coarsest grading and division, over the budget of [dict get $recipe budget]"
    }
    lassign $chosen grading divisions
    set recipe [dict replace $recipe grading $grading]
    if {$variant ne "base" || $extent_scale != 1.0} {
        set extent [expr {$extent_scale * $extent}]
        set axes [grid $contacts $symmetry $reduce $layers $recipe $divisions $variant $extent]
    }

    # meshes
    set terminals {}
    dict for {name box} $contacts {
        lassign $box x1 y1 x2 y2
        set kind whole
        if {[dict get $reduce x]} {
            if {$x2 <= $::proof::tolerance} continue
            if {$x1 < -$::proof::tolerance} {
                set kind self
                set x1 0.0
            }
        }
        if {[dict get $reduce y]} {
            set y1 0.0
        }
        lappend terminals [dict create name $name box [list $x1 $y1 $x2 $y2] kind $kind]
    }
    set ends [dict create \
        xlo [list far [lindex [dict get $axes x] 0]] xhi [list far [lindex [dict get $axes x] end]] \
        ylo [list far [lindex [dict get $axes y] 0]] yhi [list far [lindex [dict get $axes y] end]] \
        zhi [list far [lindex [dict get $axes z] end]]]
    if {[dict get $reduce y]} {
        dict set ends ylo {neumann 0.0}
    }
    set base [dict create axes $axes layers $layers centre [list $cx $cy] \
        law [dict get $recipe law] terminals $terminals]
    set meshes {}
    if {[dict get $reduce x]} {
        dict set ends xlo {neumann 0.0}
        lappend meshes [dict merge $base [dict create prefix e mode even ends $ends]]
        set pairs 0
        foreach terminal $terminals {
            if {[dict get $terminal kind] ne "self"} {incr pairs}
        }
        if {$pairs} {
            dict set ends xlo {dirichlet 0.0}
            lappend meshes [dict merge $base [dict create prefix o mode odd ends $ends]]
        }
    } else {
        lappend meshes [dict merge $base [dict create prefix m mode whole ends $ends]]
    }
    return [dict create meshes $meshes reduce $reduce partners [dict get $symmetry partners] \
        contacts [dict keys $contacts] extent $extent divisions $divisions grading $grading]
}

proc ::proof::layer_at {layers z} {
    foreach layer $layers {
        lassign $layer top bottom sigma
        if {$z >= $top && $z < $bottom} {
            return $sigma
        }
    }
    return [lindex $layers end 2]
}

# integral of resistivity along a vertical link
proc ::proof::depth_resistivity {layers z0 z1} {
    set sum 0.0
    foreach layer $layers {
        lassign $layer top bottom sigma
        set length [expr {min($z1, $bottom) - max($z0, $top)}]
        if {$length > 0} {
            set sum [expr {$sum + $length / $sigma}]
        }
    }
    return $sum
}

# resistor network of one mesh; appends deck lines, returns node count and sources
proc ::proof::network {mesh linesvar} {
    upvar 1 $linesvar lines
    set prefix [dict get $mesh prefix]
    set axes [dict get $mesh axes]
    set ends [dict get $mesh ends]
    set layers [dict get $mesh layers]
    lassign [dict get $mesh centre] cx cy
    set law [dict get $mesh law]
    set xs [dict get $axes x]
    set ys [dict get $axes y]
    set zs [dict get $axes z]

    # grid check
    set terminalfaces {}
    foreach terminal [dict get $mesh terminals] {
        lassign [dict get $terminal box] x1 y1 x2 y2
        foreach {axis position} [list x $x1 x $x2 y $y1 y $y2] {
            dict lappend terminalfaces $axis "contact edge" $position
        }
    }
    foreach axis {x y} lo {xlo ylo} hi {xhi yhi} {
        set planes {}
        set faces {}
        foreach end [list [dict get $ends $lo] [dict get $ends $hi]] {
            lassign $end kind position
            if {$kind eq "far"} {
                lappend planes node $position
            } else {
                lappend planes plane $position
            }
        }
        foreach {what position} [dict get $terminalfaces $axis] {
            set onplane 0
            foreach {kind end} $planes {
                if {$kind eq "plane" && [near $end $position]} {
                    set onplane 1
                }
            }
            if {!$onplane} {
                lappend faces $what $position
            }
        }
        check_axis $axis [dict get $axes $axis] $faces $planes
    }
    set zfaces {}
    foreach layer [lrange $layers 0 end-1] {
        lappend zfaces "layer interface" [lindex $layer 1]
    }
    lassign [dict get $ends zhi] kind position
    set zends [list node 0.0]
    if {$kind eq "far"} {
        lappend zends node $position
    } else {
        lappend zends plane $position
    }
    if {[lindex $zs 0] != 0.0} {
        error "mesh: no node on the surface"
    }
    check_axis z $zs $zfaces $zends

    set wx [widths $xs [dict get $ends xlo] [dict get $ends xhi]]
    set wy [widths $ys [dict get $ends ylo] [dict get $ends yhi]]
    set wz [widths $zs {far 0.0} [dict get $ends zhi]]
    set nx [llength $xs]
    set ny [llength $ys]
    set nz [llength $zs]

    # surface nodes inside a contact are its terminal
    set names {}
    set sources {}
    set index 0
    foreach terminal [dict get $mesh terminals] {
        incr index
        set node ${prefix}t$index
        lassign [dict get $terminal box] x1 y1 x2 y2
        set covered 0
        for {set j 0} {$j < $ny} {incr j} {
            set y [lindex $ys $j]
            if {$y < $y1 || $y > $y2} continue
            for {set i 0} {$i < $nx} {incr i} {
                set x [lindex $xs $i]
                if {$x < $x1 || $x > $x2} continue
                dict set names [expr {$j * $nx + $i}] $node
                incr covered
            }
        }
        if {!$covered} {
            error "mesh: contact [dict get $terminal name] covers no node"
        }
        lappend sources [list v$prefix$index $node [dict get $terminal name] [dict get $terminal kind]]
    }

    set sigmas {}
    foreach z $zs {
        lappend sigmas [layer_at $layers $z]
    }
    set count [llength $lines]
    set nodes [llength [lsort -unique [dict values $names]]]
    for {set k 0} {$k < $nz} {incr k} {
        set z [lindex $zs $k]
        set sigma [lindex $sigmas $k]
        set depth [lindex $wz $k]
        if {$k < $nz - 1} {
            set vertical [depth_resistivity $layers $z [lindex $zs $k+1]]
        }
        for {set j 0} {$j < $ny} {incr j} {
            set y [lindex $ys $j]
            set width [lindex $wy $j]
            for {set i 0} {$i < $nx} {incr i} {
                set flat [expr {$j * $nx + $i}]
                set id [expr {$k * $nx * $ny + $flat}]
                if {$k == 0 && [dict exists $names $flat]} {
                    set here [dict get $names $flat]
                } else {
                    set here $prefix$id
                    incr nodes
                }
                set x [lindex $xs $i]
                set length [lindex $wx $i]

                # links to the next node along x, y and z
                if {$i < $nx - 1} {
                    set there $prefix[expr {$id + 1}]
                    if {$k == 0 && [dict exists $names [expr {$flat + 1}]]} {
                        set there [dict get $names [expr {$flat + 1}]]
                    }
                    if {$there ne $here} {
                        set g [expr {$sigma * $width * $depth / ([lindex $xs $i+1] - $x)}]
                        lappend lines [format "R%d %s %s %.10g" [incr count] $here $there [expr {1.0 / $g}]]
                    }
                }
                if {$j < $ny - 1} {
                    set there $prefix[expr {$id + $nx}]
                    if {$k == 0 && [dict exists $names [expr {$flat + $nx}]]} {
                        set there [dict get $names [expr {$flat + $nx}]]
                    }
                    if {$there ne $here} {
                        set g [expr {$sigma * $length * $depth / ([lindex $ys $j+1] - $y)}]
                        lappend lines [format "R%d %s %s %.10g" [incr count] $here $there [expr {1.0 / $g}]]
                    }
                }
                if {$k < $nz - 1} {
                    set there $prefix[expr {$id + $nx * $ny}]
                    lappend lines [format "R%d %s %s %.10g" [incr count] $here $there \
                        [expr {$vertical / ($length * $width)}]]
                }

                # boundary links to the reference
                set g 0.0
                set r [expr {sqrt(($x - $cx) ** 2 + ($y - $cy) ** 2 + $z ** 2)}]
                foreach {end at offset area} [list \
                        xlo [expr {$i == 0}] [expr {$x - $cx}] [expr {$width * $depth}] \
                        xhi [expr {$i == $nx - 1}] [expr {$x - $cx}] [expr {$width * $depth}] \
                        ylo [expr {$j == 0}] [expr {$y - $cy}] [expr {$length * $depth}] \
                        yhi [expr {$j == $ny - 1}] [expr {$y - $cy}] [expr {$length * $depth}] \
                        zhi [expr {$k == $nz - 1}] $z [expr {$length * $width}]] {
                    if {!$at} continue
                    lassign [dict get $ends $end] kind position
                    switch -- $kind {
                        far {
                            if {$law eq "cos"} {
                                set g [expr {$g + $sigma * $area * abs($offset) / ($r * $r)}]
                            } else {
                                set g [expr {$g + $sigma * $area / $r}]
                            }
                        }
                        dirichlet {
                            set coordinate [dict get {xlo x xhi x ylo y yhi y zhi z} $end]
                            set g [expr {$g + $sigma * $area / abs([set $coordinate] - $position)}]
                        }
                    }
                }
                if {$g > 0} {
                    lappend lines [format "R%d %s 0 %.10g" [incr count] $here [expr {1.0 / $g}]]
                }
            }
        }
    }
    return [dict create nodes $nodes sources $sources]
}
