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

# key lines of one axis: the ends and every contact edge between them
proc ::proof::key_lines {from to edges} {
    set lines [list $from $to]
    foreach edge $edges {
        if {$edge > $from + $::proof::tolerance && $edge < $to - $::proof::tolerance} {
            lappend lines $edge
        }
    }
    set lines [lsort -real $lines]
    set result [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        if {![near $line [lindex $result end]]} {
            lappend result $line
        }
    }
    return $result
}

# target box sizes {x y z} at a box. Each contact edge is a segment on the
# surface; the size across an edge grows with the distance from it, while the
# size along it grows with the distance from its ends, so boxes are long beside
# a long edge. Depth follows every edge and, in addition, each layer interface.
proc ::proof::targets {slope edges interfaces corners} {
    lassign $corners x0 y0 z0 x1 y1 z1
    lassign $edges across along
    set lateralx Inf
    foreach {at from to step} $across {
        set d [expr {max($at - $x1, $x0 - $at, 0.0)}]
        if {$step + $slope * $d >= $lateralx} continue
        set e [expr {max($from - $y1, $y0 - $to, 0.0)}]
        set size [expr {$step + $slope * sqrt($d * $d + $e * $e + $z0 * $z0)}]
        if {$size < $lateralx} {
            set lateralx $size
        }
    }
    set lateraly Inf
    foreach {at from to step} $along {
        set d [expr {max($at - $y1, $y0 - $at, 0.0)}]
        if {$step + $slope * $d >= $lateraly} continue
        set e [expr {max($from - $x1, $x0 - $to, 0.0)}]
        set size [expr {$step + $slope * sqrt($d * $d + $e * $e + $z0 * $z0)}]
        if {$size < $lateraly} {
            set lateraly $size
        }
    }
    set depth [expr {min($lateralx, $lateraly)}]
    foreach {z step} $interfaces {
        set distance [expr {max($z0 - $z, $z - $z1, 0.0)}]
        set depth [expr {min($depth, $step + $slope * $distance)}]
    }
    return [list $lateralx $lateraly $depth]
}

# base grid and refinement of one mesh inside bounds {left right front back depth};
# returns the saved tree, or nothing when the mesh passes the box limit
proc ::proof::build_tree {contacts layers recipe divisions bounds {limit Inf}} {
    lassign $bounds left right front back depth
    set slope [expr {[dict get $recipe grading] - 1.0}]
    set across {}
    set along {}
    set xedges {}
    set yedges {}
    set finest Inf
    dict for {name box} $contacts {
        lassign $box x1 y1 x2 y2
        set step [expr {min($x2 - $x1, $y2 - $y1) / $divisions}]
        set finest [expr {min($finest, $step)}]
        lappend across $x1 $y1 $y2 $step $x2 $y1 $y2 $step
        lappend along $y1 $x1 $x2 $step $y2 $x1 $x2 $step
        lappend xedges $x1 $x2
        lappend yedges $y1 $y2
    }
    set axes [list [key_lines $left $right $xedges] [key_lines $front $back $yedges]]

    # depth: the surface, each interface and the bottom of the mesh
    set interfaces {}
    set zlines [list 0.0]
    foreach layer [lrange $layers 0 end-1] {
        lassign $layer top bottom
        if {$bottom >= $depth - $::proof::tolerance} {
            error "mesh: layer interface at z = $bottom is not above the mesh bottom at $depth"
        }
        lappend zlines $bottom
        lappend interfaces $bottom [expr {max($finest, ($bottom - $top) * [dict get $recipe interface])}]
    }
    lappend zlines $depth
    lappend axes $zlines

    ::proof::tree::base {*}$axes
    set count [::proof::tree::refine [list ::proof::targets $slope [list $across $along] $interfaces] $limit]
    if {$count > $limit} {
        return ""
    }
    return [::proof::tree::save]
}

proc ::proof::tree_nodes {saved} {
    expr {[llength [lindex $saved 1]] / 2}
}

# check variants on a built tree: median halves each box along every axis where
# it is at or under the median size of that axis, full halves every box
proc ::proof::refine_variant {saved variant} {
    ::proof::tree::restore $saved
    if {$variant eq "base"} {
        return $saved
    }
    set ids [::proof::tree::ids]
    set sizes {0 {} 1 {} 2 {}}
    foreach id $ids {
        lassign [::proof::tree::corners $id] x0 y0 z0 x1 y1 z1
        dict lappend sizes 0 [expr {$x1 - $x0}]
        dict lappend sizes 1 [expr {$y1 - $y0}]
        dict lappend sizes 2 [expr {$z1 - $z0}]
    }
    set list {}
    switch -- $variant {
        median {
            set medians [lmap axis {0 1 2} {median [dict get $sizes $axis]}]
            set position 0
            foreach id $ids {
                set axes {}
                foreach axis {0 1 2} {
                    if {[lindex [dict get $sizes $axis] $position] <= [lindex $medians $axis] * (1.0 + $::proof::tolerance)} {
                        lappend axes $axis
                    }
                }
                lappend list $id $axes
                incr position
            }
        }
        full {
            foreach id $ids {
                lappend list $id {0 1 2}
            }
        }
        default {
            error "unknown mesh variant $variant"
        }
    }
    ::proof::tree::halve $list
    return [::proof::tree::save]
}

# mesh plan of a geometry: one or two meshes and how to rebuild the full admittance
proc ::proof::plan {stack geometry recipe {variant base} {extent_scale 1.0}} {
    set contacts [dict get $geometry contacts]
    set bottom [dict get $stack bottom]
    if {$bottom ni {open insulating backside}} {
        error "mesh: unknown bottom $bottom"
    }
    if {$bottom eq "insulating" && [dict size $contacts] < 2} {
        error "mesh: [dict get $geometry name] has no contact pair: an insulating chip has no reference"
    }
    if {$bottom eq "open" && [dict get $geometry die] ne ""} {
        error "mesh: [dict get $geometry name] has a die line on an open bottom: the column under a die has no potential at infinity, so the mesh cannot stand for it"
    }
    if {$variant ni {base median full}} {
        error "unknown mesh variant $variant"
    }
    set layers [layers $stack]
    set symmetry [symmetry $contacts]

    # a mirror plane of the contacts is kept only where the die is symmetric too
    set die ""
    if {[dict get $geometry die] ne ""} {
        set die [dict get $geometry die box]
        lassign $die dx1 dy1 dx2 dy2
        if {![near $dx1 [expr {-$dx2}]]} {
            dict set symmetry x 0
            dict set symmetry partners {}
        }
        if {![near $dy1 [expr {-$dy2}]]} {
            dict set symmetry y 0
        }
    }

    # a mesh kept whole across a mirror plane is built as the mirror image of its
    # half, so that it repeats the reduced mesh exactly
    set half [dict create x [dict get $symmetry x] y [dict get $symmetry y]]
    set reduce $half
    if {![dict get $recipe reduce]} {
        set reduce {x 0 y 0}
    }

    # centre and extent
    set xs {}
    set ys {}
    dict for {name box} $contacts {
        lassign $box x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    if {$die ne ""} {
        set cx [expr {($dx1 + $dx2) / 2.0}]
        set cy [expr {($dy1 + $dy2) / 2.0}]
    } else {
        set cx [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set cy [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    }
    if {[dict get $symmetry x]} {set cx 0.0}
    if {[dict get $symmetry y]} {set cy 0.0}
    set size 0.0
    foreach x $xs {
        foreach y $ys {
            set size [expr {max($size, hypot($x - $cx, $y - $cy))}]
        }
    }
    set extent [expr {[dict get $recipe extent] * $size}]

    # a small geometry on a layered stack still reaches well below its deepest
    # interface, so that the stack under it is meshed
    foreach layer [lrange $layers 0 end-1] {
        set extent [expr {max($extent, 2.0 * [lindex $layer 1])}]
    }

    # a finite chip ends at its own bottom and reaches at least as far sideways
    if {$bottom eq "open"} {
        set depth $extent
    } else {
        set depth [lindex $layers end 1]
        set extent [expr {max($extent, $depth)}]
    }
    if {$die ne ""} {
        set extent [expr {max($dx2 - $cx, $cx - $dx1, $dy2 - $cy, $cy - $dy1)}]
    }

    # far sides and bottom
    if {$die ne ""} {
        set side neumann
    } elseif {$bottom eq "insulating"} {
        set side dipole
    } else {
        set side far
    }
    set floating [expr {$side eq "dipole"}]
    set ends [dict create xlo $side xhi $side ylo $side yhi $side \
        zhi [dict get {open far backside dirichlet insulating neumann} $bottom]]

    # the finest edge division whose base mesh keeps within the node budget; a
    # trial stops as soon as it passes the budget
    set terminals [terminals $contacts $reduce]
    set budget [expr {[dict get $recipe budget] - [llength $terminals] - $floating}]
    set bounds [mesh_bounds $half [list $cx $cy] $die $extent $depth]
    set chosen ""
    # a finite chip's base mesh sits far under the budget at the open list's
    # finest division, so its list starts finer
    set list [dict get $recipe divisions]
    if {$bottom ne "open" && [dict exists $recipe finite_divisions]} {
        set list [dict get $recipe finite_divisions]
    }
    foreach divisions $list {
        set tree [build_tree $contacts $layers $recipe $divisions $bounds $budget]
        if {$tree ne ""} {
            set chosen $divisions
            break
        }
    }
    if {$chosen eq ""} {
        set tree [build_tree $contacts $layers $recipe $divisions $bounds]
        set count [expr {[tree_nodes $tree] + [llength $terminals] + $floating}]
        error "mesh: [dict get $geometry name] needs $count base nodes at the coarsest edge division, over the budget of [dict get $recipe budget]"
    }
    set divisions $chosen
    set grading [dict get $recipe grading]

    # the extent check moves only the boundaries that stand for more chip: the
    # far sides where there is no die, and an open bottom
    if {$extent_scale != 1.0} {
        if {$die eq ""} {
            set extent [expr {$extent_scale * $extent}]
        }
        if {$bottom eq "open"} {
            set depth [expr {$extent_scale * $depth}]
        }
        set bounds [mesh_bounds $half [list $cx $cy] $die $extent $depth]
        set tree [build_tree $contacts $layers $recipe $divisions $bounds]
    }
    set tree [refine_variant $tree $variant]
    foreach axis {x y} number {0 1} {
        if {[dict get $half $axis] && ![dict get $reduce $axis]} {
            ::proof::tree::restore $tree
            ::proof::tree::mirror $number
            set tree [::proof::tree::save]
        }
    }

    if {[dict get $reduce y]} {
        dict set ends ylo neumann
    }
    set base [dict create tree $tree layers $layers centre [list $cx $cy] \
        law [dict get $recipe law] terminals $terminals]

    # The far sides of an insulating chip end on a floating node of the mesh: a
    # pair excitation has no net current, and the far field of a thin slab is a
    # two-dimensional dipole's. The odd mesh ties that node to 0, where the odd
    # solution vanishes by antisymmetry.
    set meshes {}
    if {[dict get $reduce x]} {
        dict set ends xlo neumann
        lappend meshes [dict merge $base [dict create prefix e mode even ends $ends far efar]]
        set pairs 0
        foreach terminal $terminals {
            if {[dict get $terminal kind] ne "self"} {incr pairs}
        }
        if {$pairs} {
            dict set ends xlo dirichlet
            lappend meshes [dict merge $base [dict create prefix o mode odd ends $ends far 0]]
        }
    } else {
        lappend meshes [dict merge $base [dict create prefix m mode whole ends $ends far mfar]]
    }
    return [dict create meshes $meshes reduce $reduce partners [dict get $symmetry partners] \
        contacts [dict keys $contacts] bottom $bottom extent $extent depth $depth \
        divisions $divisions grading $grading \
        nodes [expr {[tree_nodes $tree] + [llength $terminals] + $floating}]]
}

# mesh bounds {left right front back depth}: the die box, or the extent about the centre;
# an axis meshed in half starts at its mirror plane
proc ::proof::mesh_bounds {half centre die extent depth} {
    set bounds {}
    foreach axis {x y} middle $centre low {0 1} {
        if {$die ne ""} {
            set from [lindex $die $low]
            set to [lindex $die [expr {$low + 2}]]
        } else {
            set from [expr {$middle - $extent}]
            set to [expr {$middle + $extent}]
        }
        if {[dict get $half $axis]} {
            set from 0.0
        }
        lappend bounds $from $to
    }
    lappend bounds $depth
    return $bounds
}

# contacts in the meshed part; a contact across the x mirror plane is cut there
proc ::proof::terminals {contacts reduce} {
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
    return $terminals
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

# resistor network of one mesh; appends deck lines, returns node count and sources
proc ::proof::network {mesh linesvar} {
    upvar 1 $linesvar lines
    set prefix [dict get $mesh prefix]
    set ends [dict get $mesh ends]
    set layers [dict get $mesh layers]
    lassign [dict get $mesh centre] cx cy
    set law [dict get $mesh law]
    ::proof::tree::restore [dict get $mesh tree]
    upvar #0 ::proof::tree::nb nb ::proof::tree::box box ::proof::tree::lines keys
    set ids [::proof::tree::ids]

    # box corners and conductivity; no box may straddle an interface
    set interfaces {}
    foreach layer [lrange $layers 0 end-1] {
        lappend interfaces [lindex $layer 1]
    }
    foreach id $ids {
        set corners [::proof::tree::corners $id]
        set at($id) $corners
        lassign $corners x0 y0 z0 x1 y1 z1
        foreach z $interfaces {
            if {$z > $z0 + $::proof::tolerance && $z < $z1 - $::proof::tolerance} {
                error "mesh: box from z = $z0 to $z1 straddles the layer interface at z = $z"
            }
        }
        set sigma($id) [layer_at $layers [expr {($z0 + $z1) / 2.0}]]
    }

    set terminals [dict get $mesh terminals]
    set sources {}
    set index 0
    foreach terminal $terminals {
        incr index
        lappend sources [list v$prefix$index ${prefix}t$index [dict get $terminal name] [dict get $terminal kind]]
    }
    set covered {}
    set floating 0

    set count [llength $lines]
    set lows [list [lindex $keys(0) 0] [lindex $keys(1) 0] [lindex $keys(2) 0]]
    set highs [list [lindex $keys(0) end] [lindex $keys(1) end] [lindex $keys(2) end]]
    set names {xlo xhi ylo yhi zlo zhi}
    foreach id $ids {
        set corners $at($id)
        lassign $corners x0 y0 z0 x1 y1 z1
        set here $prefix$id
        set own $sigma($id)

        # faces shared with the next boxes along x, y and z
        foreach normal {0 1 2} {
            set u [expr {($normal + 1) % 3}]
            set v [expr {($normal + 2) % 3}]
            set half [expr {([lindex $corners [expr {$normal + 3}]] - [lindex $corners $normal]) / 2.0}]
            foreach other $nb($id,[expr {2 * $normal + 1}]) {
                set them $at($other)
                set area [expr {(min([lindex $corners [expr {$u + 3}]], [lindex $them [expr {$u + 3}]]) \
                        - max([lindex $corners $u], [lindex $them $u])) \
                    * (min([lindex $corners [expr {$v + 3}]], [lindex $them [expr {$v + 3}]]) \
                        - max([lindex $corners $v], [lindex $them $v]))}]
                set far [expr {([lindex $them [expr {$normal + 3}]] - [lindex $them $normal]) / 2.0}]
                set g [expr {$area / ($half / $own + $far / $sigma($other))}]
                lappend lines [format "R%d %s %s%d %.10g" [incr count] $here $prefix $other [expr {1.0 / $g}]]
            }
        }

        # faces on the mesh boundary
        set g 0.0
        set gfar 0.0
        for {set face 0} {$face < 6} {incr face} {
            if {[llength $nb($id,$face)]} continue
            set normal [expr {$face / 2}]
            set position [lindex $corners [expr {$face % 2 ? $normal + 3 : $normal}]]
            set end [expr {$face % 2 ? [lindex $highs $normal] : [lindex $lows $normal]}]
            if {![near $position $end]} {
                error "mesh: box $id has no neighbour across an inner face at [lindex $names $face] = $position"
            }
            set u [expr {($normal + 1) % 3}]
            set v [expr {($normal + 2) % 3}]
            set area [expr {([lindex $corners [expr {$u + 3}]] - [lindex $corners $u]) \
                * ([lindex $corners [expr {$v + 3}]] - [lindex $corners $v])}]
            set half [expr {([lindex $corners [expr {$normal + 3}]] - [lindex $corners $normal]) / 2.0}]
            set kind [expr {$face == 4 ? "surface" : [dict get $ends [lindex $names $face]]}]
            switch -- $kind {
                surface {
                    set index 0
                    foreach terminal $terminals {
                        incr index
                        lassign [dict get $terminal box] tx0 ty0 tx1 ty1
                        if {$x0 >= $tx0 - $::proof::tolerance && $x1 <= $tx1 + $::proof::tolerance
                                && $y0 >= $ty0 - $::proof::tolerance && $y1 <= $ty1 + $::proof::tolerance} {
                            lappend lines [format "R%d %s %st%d %.10g" [incr count] $here $prefix $index \
                                [expr {$half / ($own * $area)}]]
                            dict incr covered $index
                            break
                        }
                    }
                }
                far - dipole {
                    set fx [expr {$face < 2 ? $position : ($x0 + $x1) / 2.0}]
                    set fy [expr {$face == 2 || $face == 3 ? $position : ($y0 + $y1) / 2.0}]
                    set fz [expr {$face == 5 ? $position : ($z0 + $z1) / 2.0}]
                    set offset [expr {abs([lindex [list [expr {$fx - $cx}] [expr {$fy - $cy}] $fz] $normal])}]
                    set r2 [expr {($fx - $cx) ** 2 + ($fy - $cy) ** 2 + $fz ** 2}]
                    if {$kind eq "dipole"} {
                        set outer [expr {sqrt($r2) / ($own * $area)}]
                        set gfar [expr {$gfar + 1.0 / ($half / ($own * $area) + $outer)}]
                    } else {
                        if {$law eq "cos"} {
                            set outer [expr {$r2 / ($own * $area * $offset)}]
                        } else {
                            set outer [expr {sqrt($r2) / ($own * $area)}]
                        }
                        set g [expr {$g + 1.0 / ($half / ($own * $area) + $outer)}]
                    }
                }
                dirichlet {
                    set g [expr {$g + $own * $area / $half}]
                }
                neumann {}
                default {
                    error "mesh: unknown boundary $kind"
                }
            }
        }
        if {$g > 0} {
            lappend lines [format "R%d %s 0 %.10g" [incr count] $here [expr {1.0 / $g}]]
        }
        if {$gfar > 0} {
            set far [dict get $mesh far]
            lappend lines [format "R%d %s %s %.10g" [incr count] $here $far [expr {1.0 / $gfar}]]
            if {$far ne "0"} {
                set floating 1
            }
        }
    }
    set index 0
    foreach terminal $terminals {
        incr index
        if {![dict exists $covered $index]} {
            error "mesh: contact [dict get $terminal name] covers no box"
        }
    }
    return [dict create nodes [expr {[llength $ids] + [llength $terminals] + $floating}] sources $sources]
}

