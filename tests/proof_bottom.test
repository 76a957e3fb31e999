source [file join [file dirname [info script]] setup.tcl]
source [file join $::root proof lib.tcl]

set ::proof::workdir [file join $::root build proof_bottom_test [pid]]
file mkdir $::proof::workdir

proc unit {name} {
    case_file proof_unit $name
}

proc message {script} {
    catch {uplevel 1 $script} result
    return $result
}

proc near_relative {a b limit} {
    expr {abs($a - $b) <= $limit * abs($b)}
}

proc inputs {stackname geometryname} {
    list [::proof::read_stack [unit $stackname]] [::proof::read_geometry [unit $geometryname]]
}

proc solve_build {label built} {
    dict get [::proof::solve_built [dict create $label $built] 1] $label pairs
}

# pairs of the reduced mesh that differ from the whole mesh by more than 1e-6
proc mirror_mismatch {label stack geometry recipe} {
    set reduced [solve_build $label/reduced [::proof::build $stack $geometry base $recipe]]
    set whole [solve_build $label/whole [::proof::build $stack $geometry base [dict replace $recipe reduce 0]]]
    set bad {}
    dict for {pair value} $whole {
        if {![dict exists $reduced $pair] || ![near_relative [dict get $reduced $pair] $value 1e-6]} {
            lappend bad $pair
        }
    }
    list [lsort [dict keys $whole]] $bad
}

# {a b} of every resistor line of a deck
proc resistor_ends {text} {
    set ends {}
    foreach line [split $text \n] {
        if {[string match R* $line]} {
            lappend ends [lrange $line 1 2]
        }
    }
    return $ends
}

# boxes of a mesh with a resistor to the node, sorted
proc boxes_to {text prefix node} {
    set found {}
    foreach pair [resistor_ends $text] {
        lassign $pair a b
        if {$b eq $node && [regexp "^$prefix\\d+\$" $a]} {
            lappend found [string range $a [string length $prefix] end]
        }
    }
    lsort -integer -unique $found
}

# boxes of the restored tree with no neighbour across any of the faces, sorted
proc boxes_on {args} {
    set found {}
    foreach id [::proof::tree::ids] {
        foreach face $args {
            if {![llength $::proof::tree::nb($id,$face)]} {
                lappend found $id
            }
        }
    }
    lsort -integer -unique $found
}

proc most_on_a_face {} {
    set most 0
    foreach id [::proof::tree::ids] {
        for {set face 0} {$face < 6} {incr face} {
            set most [expr {max($most, [llength $::proof::tree::nb($id,$face)])}]
        }
    }
    return $most
}

set tiny [dict create divisions {2} budget 100000 heldout_budget 100000 grading 2.0 extent 3 interface 0.5 law cos reduce 1]

# stack readers

test bottom-read-1 {a misspelt bottom word is refused} -body {
    message {::proof::read_stack [unit bottom_misspelt.stack]}
} -match glob -result {*bottom_misspelt.stack:4: bottom: unknown word backsde}

test bottom-read-2 {a backside bottom under a layer without thickness is refused} -body {
    message {::proof::read_stack [unit backside_open_layer.stack]}
} -match glob -result {*backside_open_layer.stack:3: layer bulk: no finite thickness, which bottom backside needs}

test bottom-read-3 {an insulating bottom under a layer without thickness is refused} -body {
    message {::proof::read_stack [unit insulating_open_layer.stack]}
} -match glob -result {*insulating_open_layer.stack:3: layer bulk: no finite thickness, which bottom insulating needs}

test bottom-read-4 {finite stacks read with every thickness} -body {
    lmap name {thin_insulating.stack thin_backside.stack} {
        set stack [::proof::read_stack [unit $name]]
        list [dict get $stack bottom] [lmap layer [dict get $stack layers] {dict get $layer thickness}]
    }
} -result {{insulating {1.0 2.0}} {backside {1.0 2.0}}}

# slabs between a whole-die contact and the backside

# The depth steps of these recipes are no finer than a layer, so every box spans
# its layer and a potential linear in depth solves the network exactly.
test bottom-slab-1 {one layer between a whole-die contact and the backside gives rho T / A} -body {
    lassign [inputs slab_backside.stack slab.geom] stack geometry
    set pairs [solve_build slab1 [::proof::build $stack $geometry base [dict replace $tiny divisions {4}]]]
    list [dict keys $pairs] [near_relative [dict get $pairs {c1 backside}] [expr {10.0 * 1e4 * 5.0 / 400.0}] 1e-6]
} -result {{{c1 backside}} 1}

test bottom-slab-2 {two layers give the series sum, with hanging faces inside} -body {
    lassign [inputs slab_two_backside.stack slab.geom] stack geometry
    set built [::proof::build $stack $geometry base [dict replace $tiny divisions {6}]]
    ::proof::tree::restore [dict get [lindex [dict get $built plan meshes] 0] tree]
    set spans {}
    foreach id [::proof::tree::ids] {
        lassign [::proof::tree::corners $id] x0 y0 z0 x1 y1 z1
        dict incr spans "$z0 $z1"
    }
    set faces [most_on_a_face]
    set value [dict get [solve_build slab2 $built] {c1 backside}]
    list [lsort [dict keys $spans]] [expr {$faces > 1}] \
        [near_relative $value [expr {(10.0 * 1e4 * 2.0 + 1.0 * 1e4 * 3.0) / 400.0}] 1e-6]
} -result {{{0.0 2.0} {2.0 5.0}} 1 1}

# pairs by bottom

test bottom-insulating-1 {an insulating chip with one contact is refused before meshing} -body {
    lassign [inputs thin_insulating.stack single.geom] stack geometry
    message {::proof::build $stack $geometry base $tiny}
} -result {mesh: single has no contact pair: an insulating chip has no reference}

test bottom-insulating-2 {an insulating chip with two contacts gives the contact pair only} -body {
    lassign [inputs thin_insulating.stack skew.geom] stack geometry
    set pairs [solve_build skew_insulating [::proof::build $stack $geometry base $tiny]]
    list [dict keys $pairs] [expr {[dict get $pairs {a b}] > 0 && [dict get $pairs {a b}] < Inf}]
} -result {{{a b}} 1}

test bottom-backside-1 {backside pairs name the backside} -body {
    lassign [inputs thin_backside.stack skew.geom] stack geometry
    set pairs [solve_build skew_backside [::proof::build $stack $geometry base $tiny]]
    lsort [dict keys $pairs]
} -result {{a b} {a backside} {b backside}}

test bottom-pairs-1 {an unknown bottom has no pairs} -body {
    message {::proof::pair_resistances {a b} {a {a 1.0 b -1.0} b {a -1.0 b 1.0}} floating}
} -result {pairs: unknown bottom floating}

# extent and depth

test bottom-extent-1 {a finite chip ends at its bottom and reaches at least its thickness sideways} -body {
    lassign [inputs deep_backside.stack skew.geom] stack geometry
    set plan [::proof::plan $stack $geometry $tiny]
    ::proof::tree::restore [dict get [lindex [dict get $plan meshes] 0] tree]
    set near [list [dict get $plan extent] [dict get $plan depth] \
        [lindex $::proof::tree::lines(0) 0] [lindex $::proof::tree::lines(0) end] [lindex $::proof::tree::lines(2) end]]
    set plan [::proof::plan $stack $geometry $tiny base 2.0]
    ::proof::tree::restore [dict get [lindex [dict get $plan meshes] 0] tree]
    set far [list [dict get $plan extent] [dict get $plan depth] [lindex $::proof::tree::lines(2) end]]
    list $near $far
} -result {{41.0 41.0 -41.0 41.0 41.0} {82.0 41.0 41.0}}

# deck text

test bottom-deck-1 {in an insulating whole mesh only the sources reach node 0} -body {
    lassign [inputs thin_insulating.stack trio.geom] stack geometry
    set text [dict get [::proof::build $stack $geometry base [dict replace $tiny reduce 0]] deck text]
    set grounded 0
    set far 0
    foreach pair [resistor_ends $text] {
        if {"0" in $pair} {incr grounded}
        if {"mfar" in $pair} {incr far}
    }
    set sources [regexp -all -line {^vm\d+ mt\d+ 0 dc 0$} $text]
    list $grounded [expr {$far > 0}] $sources
} -result {0 1 3}

test bottom-deck-2 {the far sides of an insulating odd mesh reach node 0, those of the even mesh the floating node} -body {
    lassign [inputs thin_insulating.stack trio.geom] stack geometry
    set built [::proof::build $stack $geometry base $tiny]
    set text [dict get $built deck text]
    lassign [dict get $built plan meshes] even odd
    ::proof::tree::restore [dict get $odd tree]
    set oddground [boxes_on 0 1 3]
    ::proof::tree::restore [dict get $even tree]
    set evenfar [boxes_on 1 3]
    list [dict get $even mode] [dict get $odd mode] [expr {$oddground eq [boxes_to $text o 0]}] \
        [string match *ofar* $text] [expr {$evenfar eq [boxes_to $text e efar]}] [boxes_to $text e 0]
} -result {even odd 1 0 1 {}}

# mirror planes

test bottom-symmetry-1 {the even and odd meshes of a mirrored insulating geometry equal the whole mesh} -body {
    lassign [inputs thin_insulating.stack trio.geom] stack geometry
    mirror_mismatch trio_insulating $stack $geometry $tiny
} -result {{{a b} {a m} {b m}} {}}

test bottom-symmetry-2 {the even and odd meshes of a mirrored backside geometry equal the whole mesh} -body {
    lassign [inputs thin_backside.stack trio.geom] stack geometry
    mirror_mismatch trio_backside $stack $geometry $tiny
} -result {{{a b} {a backside} {a m} {b backside} {b m} {m backside}} {}}

# die walls

test bottom-die-1 {a die keeps a mirror plane only where it is symmetric about it} -body {
    set stack [::proof::read_stack [unit thin_backside.stack]]
    lmap name {trio_die.geom trio_offset_die.geom} {
        set plan [::proof::plan $stack [::proof::read_geometry [unit $name]] $tiny]
        ::proof::tree::restore [dict get [lindex [dict get $plan meshes] 0] tree]
        list [dict get $plan reduce] [lindex $::proof::tree::lines(0) 0] [lindex $::proof::tree::lines(0) end] \
            [lindex $::proof::tree::lines(1) end]
    }
} -result {{{x 1 y 1} 0.0 5.0 4.0} {{x 0 y 1} -5.0 7.0 4.0}}

test bottom-die-2 {the die walls carry no resistor, so only the bottom reaches the backside} -body {
    lassign [inputs thin_backside.stack trio_offset_die.geom] stack geometry
    set built [::proof::build $stack $geometry base $tiny]
    ::proof::tree::restore [dict get [lindex [dict get $built plan meshes] 0] tree]
    set bottom [boxes_on 5]
    list [expr {[llength $bottom] > 0}] [expr {$bottom eq [boxes_to [dict get $built deck text] m 0]}]
} -result {1 1}

test bottom-die-3 {a die over an open bottom is refused before meshing} -body {
    lassign [inputs two.stack trio_offset_die.geom] stack geometry
    message {::proof::plan $stack $geometry $tiny}
} -result {mesh: trio_offset has a die line on an open bottom: the column under a die has no potential at infinity, so the mesh cannot stand for it}

test bottom-die-4 {a mirrored die on an insulating chip equals its whole mesh} -body {
    lassign [inputs thin_insulating.stack trio_die.geom] stack geometry
    mirror_mismatch trio_die_insulating $stack $geometry $tiny
} -result {{{a b} {a m} {b m}} {}}

# top area of the boxes joined to each terminal of a deck, by terminal index
proc covered_area {text prefix} {
    set area {}
    foreach pair [resistor_ends $text] {
        lassign $pair box terminal
        if {[regexp "^$prefix\\d+\$" $box] && [regexp "^${prefix}t(\\d+)\$" $terminal -> index]} {
            lassign [::proof::tree::corners [string range $box [string length $prefix] end]] x0 y0 z0 x1 y1 z1
            if {![dict exists $area $index]} {
                dict set area $index 0.0
            }
            dict set area $index [expr {[dict get $area $index] + ($x1 - $x0) * ($y1 - $y0)}]
        }
    }
    lsort -stride 2 -integer $area
}

test bottom-die-5 {a contact on two die walls ends on the mesh boundary and its boxes cover exactly its area} -body {
    lassign [inputs thin_insulating.stack wall_die.geom] stack geometry
    set built [::proof::build $stack $geometry base $tiny]
    set plan [dict get $built plan]
    ::proof::tree::restore [dict get [lindex [dict get $plan meshes] 0] tree]
    list [dict get $plan reduce] [lrange $::proof::tree::lines(0) 0 1] [lrange $::proof::tree::lines(1) 0 1] \
        [lmap {index area} [covered_area [dict get $built deck text] m] {list $index [format %.9g $area]}]
} -result {{x 0 y 0} {-5.0 -3.0} {-4.0 -2.0} {{1 4} {2 4}}}

# result files

proc result_text {pairs} {
    set lines [list "# generated by proof/run_set.tcl (x) on 2000-01-01" "geometry g" "stack s" "family f" \
        "deck_sha256 0" "nodes 100" "grading 1.3" "divisions 20" "solve_seconds 0.5" "ngspice ngspice-45" "contacts a b"]
    foreach pair $pairs {
        lappend lines "pair $pair 10"
    }
    return [join $lines \n]\n
}

test bottom-result-1 {results with backside pairs and with contact pairs only read} -body {
    set backside [::proof::read_result [scratch_file backside.txt [result_text {{a b} {a backside} {b backside}}]]]
    set insulating [::proof::read_result [scratch_file insulating.txt [result_text {{a b}}]]]
    list [dict keys [dict get $backside pairs]] [dict keys [dict get $insulating pairs]]
} -result {{{a b} {a backside} {b backside}} {{a b}}}

test bottom-result-2 {a result with pairs to both the reference and the backside fails} -body {
    message {::proof::read_result [scratch_file mixed.txt [result_text {{a b} {a reference} {b backside}}]]}
} -match glob -result {mesh result *mixed.txt: pairs to both reference and backside}

test bottom-result-3 {a pair naming no contact fails} -body {
    list [message {::proof::read_result [scratch_file stray.txt [result_text {{a c}}]]}] \
        [message {::proof::read_result [scratch_file stray_first.txt [result_text {{c reference}}]]}]
} -match glob -result {{mesh result *stray.txt: pair a c names no contact c} {mesh result *stray_first.txt: pair c reference names no contact c}}

file delete -force $::proof::workdir
cleanupTests
