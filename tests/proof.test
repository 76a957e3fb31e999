source [file join [file dirname [info script]] setup.tcl]
source [file join $::root proof lib.tcl]

set ::proof::workdir [file join $::root build proof_test [pid]]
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

# one hand-made mesh with a single terminal on the top face; each split is
# {x y z axis}, the box holding that point halved along that axis
proc hand_plan {xs ys zs ends layers box {splits {}}} {
    ::proof::tree::base $xs $ys $zs
    foreach split $splits {
        lassign $split x y z axis
        foreach id [::proof::tree::ids] {
            lassign [::proof::tree::corners $id] x0 y0 z0 x1 y1 z1
            if {$x > $x0 && $x < $x1 && $y > $y0 && $y < $y1 && $z > $z0 && $z < $z1} {
                ::proof::tree::split $id $axis
                break
            }
        }
    }
    set mesh [dict create prefix m mode whole law cos centre {0.0 0.0} layers $layers \
        tree [::proof::tree::save] ends $ends terminals [list [dict create name top box $box kind whole]]]
    return [dict create meshes [list $mesh] reduce {x 0 y 0} partners {} contacts top grading none divisions none]
}

proc solve_plan {label plan} {
    set deck [::proof::deck $plan "proof test $label"]
    set built [dict create $label [dict create plan $plan deck $deck]]
    return [dict get [::proof::solve_built $built 1] $label pairs]
}

# largest number of boxes on one face of a box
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
set slab_ends {xlo neumann xhi neumann ylo neumann yhi neumann zhi dirichlet}

test proof-slab-1 {a slab between two full-face contacts gives rho L / A with hanging faces inside} -body {
    set rho 10.0
    set layers [list [list 0.0 Inf [expr {1.0 / ($rho * 1e4)}]]]
    set splits {{1 1 1 0} {0.5 1 1 1} {0.5 0.5 1 0} {0.2 0.2 1 1} {3 3 4 0} {3.5 3 4 1} {3 1 2 1}}
    set plan [hand_plan {0 4} {0 4} {0 2.1 5.4} $slab_ends $layers {0 0 4 4} $splits]
    set faces [most_on_a_face]
    set value [dict get [solve_plan slab $plan] {top reference}]
    list [expr {$faces > 1}] [near_relative $value [expr {$rho * 1e4 * 5.4 / 16.0}] 1e-9]
} -result {1 1}

test proof-column-1 {two-layer column gives the series sum across the interface} -body {
    set layers [list [list 0.0 2.5 [expr {1.0 / 1e5}]] [list 2.5 Inf [expr {1.0 / 1e4}]]]
    set plan [hand_plan {0 1} {0 1} {0 2.5 4.5} $slab_ends $layers {0 0 1 1} {{0.5 0.5 1 2} {0.5 0.5 3 2} {0.5 0.5 4 2}}]
    set value [dict get [solve_plan column $plan] {top reference}]
    near_relative $value [expr {1e5 * 2.5 + 1e4 * 2.0}] 1e-9
} -result 1

test proof-column-2 {a box across a layer interface is refused} -body {
    set layers [list [list 0.0 2.0 1e-5] [list 2.0 Inf 1e-4]]
    message {::proof::deck [hand_plan {0 1} {0 1} {0 4.5} $slab_ends $layers {0 0 1 1}] bad}
} -result {mesh: box from z = 0 to 4.5 straddles the layer interface at z = 2.0}

test proof-balance-1 {neighbours differ by at most two along each axis of a face after refinement} -body {
    set stack [::proof::read_stack [unit two.stack]]
    set geometry [::proof::read_geometry [unit skew.geom]]
    set plan [::proof::plan $stack $geometry [dict replace $::proof::recipe reduce 0 budget 100000]]
    ::proof::tree::restore [dict get [lindex [dict get $plan meshes] 0] tree]
    list [expr {[llength [::proof::tree::ids]] > 1000}] [expr {[most_on_a_face] > 1}] [::proof::tree::unbalanced]
} -result {1 1 {}}

test proof-balance-2 {a face of ratio two passes the balance check and one of four fails} -body {
    ::proof::tree::base {0 1 2} {0 1} {0 1}
    ::proof::tree::split 0 1
    set two [::proof::tree::unbalanced]
    set unit [expr {1 << $::proof::tree::shift}]
    lset ::proof::tree::box(2) 4 [expr {$unit / 4}]
    set four [lmap row [::proof::tree::unbalanced] {lrange $row 2 3}]
    list $two $four
} -result {{} {{1 4.0}}}

test proof-median-1 {the median variant halves each box along the axes where it is at or under the median} -body {
    ::proof::tree::base {0 1 3 7} {0 1} {0 1}
    set saved [::proof::refine_variant [::proof::tree::save] median]
    ::proof::tree::restore $saved
    set widths {}
    foreach id [::proof::tree::ids] {
        lassign [::proof::tree::corners $id] x0 y0 z0 x1 y1 z1
        dict incr widths [expr {$x1 - $x0}]
    }
    list [llength [::proof::tree::ids]] [lsort -real -stride 2 $widths]
} -result {20 {0.5 8 1.0 8 4 4}}

test proof-extent-1 {the epi interface of a paper-scale geometry costs no refined sheet} -body {
    set stack [::proof::read_stack [::proof::family_stack epi7_p0p05]]
    set geometry [::proof::read_geometry [case_file proof heldout epi7_p0p05_open strips_d30.geom]]
    set near [::proof::plan $stack $geometry $::proof::recipe]
    set far [::proof::plan $stack $geometry $::proof::recipe base 2.0]
    list [expr {[dict get $near nodes] <= [dict get $::proof::recipe budget]}] \
        [expr {[dict get $far nodes] < 1.5 * [dict get $near nodes]}]
} -result {1 1}

test proof-worst-1 {worst pair by magnitude, larger first} -body {
    lindex [::proof::worst {{g {a b} 1 1 3.0 ok} {g {a reference} 1 1 -1.0 ok}}] 1
} -result {a b}

test proof-worst-2 {worst pair by magnitude, larger last} -body {
    lindex [::proof::worst {{g {a b} 1 1 1.0 ok} {g {a reference} 1 1 2.5 ok}}] 1
} -result {a reference}

test proof-worst-3 {a negative error counts by its magnitude} -body {
    lindex [::proof::worst {{g {a b} 1 1 4.0 ok} {g {b reference} 1 1 -4.5 ok} {g {a reference} 1 1 "" unreachable}}] 1
} -result {b reference}

test proof-worst-4 {worst pair of each family, larger first and larger last} -body {
    ::proof::worst_by_family {
        {f/g1 {a b} 1 1 2.0 ok} {e/g1 {a b} 1 1 0.5 ok} {f/g2 {a b} 1 1 1.5 ok}
        {e/g2 {a b} 1 1 -0.8 ok} {d/g1 {a b} Inf Inf "" ok}}
} -result {f {f/g1 {a b} 1 1 2.0 ok} e {e/g2 {a b} 1 1 -0.8 ok}}

test proof-worst-5 {the line of a worst pair names its family, geometry and pair} -body {
    ::proof::format_worst {f/g1 {a reference} 1234.5 1200.0 2.875 ok}
} -result {f/g1 a-reference, extractor 1234.5 ohm, mesh 1200 ohm, error +2.875%}

test proof-worst-6 {no rows give no family, a label without its family fails} -body {
    list [::proof::worst_by_family {}] \
        [catch {::proof::worst_by_family {{g1 {a b} 1 1 2.0 ok}}} message] $message \
        [catch {::proof::worst_by_family {{f/ {a b} 1 1 2.0 ok}}}]
} -result {{} 1 {worst by family: row label "g1" is not FAMILY/GEOMETRY} 1}

test proof-flag-1 {5.01 is flagged, 4.99 and -4.99 are not, -5.01 is} -body {
    list [::proof::flagged 5.01] [::proof::flagged 4.99] [::proof::flagged -4.99] [::proof::flagged -5.01]
} -result {1 0 0 1}

test proof-compare-1 {error is signed extractor minus mesh over mesh, inf is unreachable} -body {
    set rows [::proof::compare_pairs {{a b} 100.0 {a reference} 50.0 {b reference} 40.0} {{b a} 103.0 {a reference} Inf}]
    list [format %.3f [lindex $rows 0 3]] [lindex $rows 1 4] [lindex $rows 2 4]
} -result {3.000 unreachable unreachable}

test proof-compare-2 {on an insulating stack the mesh has contact pairs only, and the extractor's reference pairs are not compared} -body {
    set rows [::proof::compare_pairs {{a b} 100.0} {{a b} 102.0 {a reference} 50.0 {b reference} 60.0}]
    list [llength $rows] [lindex $rows 0 0] [format %.3f [lindex $rows 0 3]]
} -result {1 {a b} 2.000}

test proof-compare-3 {a backside pair is looked up in its own order only} -body {
    set rows [::proof::compare_pairs {{a backside} 50.0 {a b} 100.0} {{backside a} 49.0 {b a} 101.0}]
    list [lindex $rows 0 4] [lindex $rows 1 4]
} -result {unreachable ok}

test proof-same-1 {a sample just past 1e-6 relative fails} -body {
    message {::proof::check_same s {{a b} 100.000101} {{a b} 100.0}}
} -match glob -result {s pair a-b: fresh mesh 100.000101 differs*}

test proof-same-2 {a sample just under 1e-6 relative passes} -body {
    ::proof::check_same s {{a b} 100.000099} {{a b} 100.0}
} -result {}

test proof-read-1 {missing stack file} -body {
    message {::proof::read_stack [unit none.stack]}
} -match glob -result {*none.stack: no such file}

test proof-read-2 {garbled stack file} -body {
    message {::proof::read_stack [unit garbled.stack]}
} -match glob -result {*garbled.stack:2: unterminated command}

test proof-read-3 {missing geometry file} -body {
    message {::proof::read_geometry [unit none.geom]}
} -match glob -result {*none.geom: no such file}

test proof-read-4 {garbled geometry file} -body {
    message {::proof::read_geometry [unit garbled.geom]}
} -match glob -result {*garbled.geom:2: unterminated command}

test proof-read-5 {unknown word} -body {
    message {::proof::read_stack [unit unknown_word.stack]}
} -match glob -result {*unknown_word.stack:5: unknown word substrate}

test proof-read-6 {negative thickness} -body {
    message {::proof::read_stack [unit negative_thickness.stack]}
} -match glob -result {*negative_thickness.stack:2: layer: negative value for -thickness: -1}

test proof-read-7 {thickness on the last layer of an open bottom} -body {
    message {::proof::read_stack [unit open_thickness.stack]}
} -match glob -result {*open_thickness.stack:3: thickness on the last layer of an open bottom}

test proof-read-8 {overlapping contacts} -body {
    message {::proof::read_geometry [unit overlap.geom]}
} -match glob -result {*overlap.geom:3: contact b overlaps contact a}

test proof-read-11 {contacts sharing an edge are refused} -body {
    message {::proof::read_geometry [unit touch.geom]}
} -match glob -result {*touch.geom:3: contact b touches contact a}

test proof-read-12 {contacts sharing a corner are refused} -body {
    message {::proof::read_geometry [unit corner.geom]}
} -match glob -result {*corner.geom:3: contact b touches contact a}

test proof-read-9 {die not enclosing a contact} -body {
    message {::proof::read_geometry [unit die_short.geom]}
} -match glob -result {*die_short.geom:2: die does not enclose contact b}

test proof-read-10 {a good stack reads} -body {
    set stack [::proof::read_stack [unit two.stack]]
    list [dict get $stack name] [llength [dict get $stack layers]] [dict get $stack bottom]
} -result {two 2 open}

test proof-log-1 {missing ngspice log} -body {
    message {::proof::parse_log [unit none.out] vm1 1}
} -match glob -result {ngspice log *none.out: no such file}

test proof-log-2 {garbled ngspice log} -body {
    message {::proof::parse_log [unit garbled.out] vm1 1}
} -match glob -result {ngspice log *garbled.out:9: unparsed line: something nobody expected}

test proof-log-3 {an error line in the log} -body {
    message {::proof::parse_log [unit error.out] vm1 1}
} -match glob -result {ngspice log *error.out:4: Error: singular matrix}

test proof-log-4 {a missing value} -body {
    message {::proof::parse_log [unit short.out] {vm1 vm2} 1}
} -match glob -result {ngspice log *short.out: no value for i(vm2) in excitation 1}

test proof-extract-1 {garbled extractor output} -body {
    set channel [open [unit garbled.extract] r]
    set text [read $channel]
    close $channel
    message {::proof::parse_extractor $text}
} -result {extractor output line 7: unparsed line: extra line here}

test proof-extract-2 {extractor output with inf} -body {
    dict get [::proof::parse_extractor "geometry g\nstack s\ncontacts a b\nelements 4\nseconds 0.1\nmemory 5120\npair a b inf\npair a reference 10\n"] pairs
} -result {{a b} Inf {a reference} 10}

# list output of an insulating stack; extra lines go in before the pairs
proc extractor_text {{memory "memory 20480"} {extra {}}} {
    set lines [list "geometry g" "stack s" "contacts a b" "elements 4" "seconds 0.1"]
    if {$memory ne ""} {
        lappend lines $memory
    }
    lappend lines {*}$extra "leak a 0.25" "leak b 1.5" "pair a b 100" "pair a reference 60" "pair b reference 70"
    return [join $lines \n]\n
}

test proof-extract-3 {memory and leak lines read} -body {
    set result [::proof::parse_extractor [extractor_text]]
    list [dict get $result memory] [dict get $result leaks]
} -result {20480 {a 0.25 b 1.5}}

test proof-extract-4 {a memory line that is not a whole number of KB fails} -body {
    list [message {::proof::parse_extractor [extractor_text "memory 20.5"]}] \
        [message {::proof::parse_extractor [extractor_text "memory lots"]}] \
        [message {::proof::parse_extractor [extractor_text "memory 20480 KB"]}]
} -result {{extractor output line 6: memory is not a positive whole number of KB: memory 20.5} {extractor output line 6: memory is not a positive whole number of KB: memory lots} {extractor output line 6: memory is not a positive whole number of KB: memory 20480 KB}}

test proof-extract-8 {the ring count of a die is read, and a garbled one fails} -body {
    list [dict get [::proof::parse_extractor [extractor_text "memory 20480" {"wall_rings 14"}]] wall_rings] \
        [message {::proof::parse_extractor [extractor_text "memory 20480" {"wall_rings 0"}]}] \
        [message {::proof::parse_extractor [extractor_text "memory 20480" {"wall_rings 2.5"}]}] \
        [message {::proof::parse_extractor [extractor_text "memory 20480" {"wall_rings"}]}]
} -result {14 {extractor output line 7: wall_rings is not a positive whole number: wall_rings 0} {extractor output line 7: wall_rings is not a positive whole number: wall_rings 2.5} {extractor output line 7: wall_rings is not a positive whole number: wall_rings}}

test proof-extract-9 {the band lines of the list format are passed over} -body {
    set band {"network full" "band 2" "band_checked 0" "band_residual none" "window_elements 4" "resistors 3" "scanline a b"}
    list [dict get [::proof::parse_extractor [extractor_text "memory 20480" $band]] pairs] \
        [message {::proof::parse_extractor [extractor_text "memory 20480" {"network"}]}]
} -result {{{a b} 100 {a reference} 60 {b reference} 70} {extractor output line 7: unparsed line: network}}

test proof-extract-5 {output without a memory line fails} -body {
    message {::proof::parse_extractor [extractor_text ""]}
} -result {extractor output: no memory line}

test proof-extract-6 {a leak of an unknown contact fails} -body {
    message {::proof::parse_extractor [extractor_text "memory 20480" {"leak c 0.5"}]}
} -result {extractor output line 7: leak of c, which is not a contact}

test proof-extract-7 {a garbled or repeated leak fails} -body {
    list [message {::proof::parse_extractor [extractor_text "memory 20480" {"leak a some"}]}] \
        [message {::proof::parse_extractor [extractor_text "memory 20480" {"leak a nan"}]}] \
        [message {::proof::parse_extractor [extractor_text "memory 20480" {"leak a inf"}]}] \
        [message {::proof::parse_extractor [extractor_text "memory 20480" {"leak a 0.5 %"}]}] \
        [message {::proof::parse_extractor [extractor_text "memory 20480" {"leak a 0.5"}]}]
} -result {{extractor output line 7: leak is not a finite percentage: leak a some} {extractor output line 7: leak is not a finite percentage: leak a nan} {extractor output line 7: leak is not a finite percentage: leak a inf} {extractor output line 7: unparsed line: leak a 0.5 %} {extractor output line 8: leak of a given twice}}

test proof-bottom-1 {an insulating stack needs a leak of every contact} -body {
    set extracted [::proof::parse_extractor [string map {"leak b 1.5\n" ""} [extractor_text]]]
    message {::proof::check_bottom $extracted insulating}
} -result {extractor reports no leak of contact b on an insulating stack}

test proof-bottom-2 {leaks on an open stack fail} -body {
    message {::proof::check_bottom [::proof::parse_extractor [extractor_text]] open}
} -result {extractor reports leaks of a, b on a stack with a open bottom}

test proof-bottom-3 {a backside stack names its far node backside} -body {
    set text "geometry g\nstack s\ncontacts a b\nelements 4\nseconds 0.1\nmemory 100\npair a b 100\npair a backside 60\n"
    set good [::proof::check_bottom [::proof::parse_extractor $text] backside]
    set bad [message {::proof::check_bottom [::proof::parse_extractor [string map {backside reference} $text]] backside}]
    list $good $bad
} -result {{} {extractor reports pair a-reference on a stack with a backside bottom, whose far node is backside}}

test proof-bottom-4 {an insulating stack with its leaks and reference pairs passes} -body {
    ::proof::check_bottom [::proof::parse_extractor [extractor_text]] insulating
} -result {}

test proof-leak-1 {the largest leak, larger first} -body {
    ::proof::largest_leak {{f/g a 2.5} {f/g b 0.5} {f/h a 1.0}}
} -result {f/g a 2.5}

test proof-leak-2 {the largest leak, larger last} -body {
    ::proof::largest_leak {{f/g a 0.5} {f/g b 1.0} {f/h a 2.5}}
} -result {f/h a 2.5}

test proof-leak-3 {no leak gives no row} -body {
    ::proof::largest_leak {}
} -result {}

test proof-result-1 {a garbled mesh result fails} -body {
    set path [scratch_file result.txt "# generated by proof/run_set.tcl (x) on 2000-01-01\ngeometry g\nwhatever 1\n"]
    message {::proof::read_result $path}
} -match glob -result {mesh result *result.txt:3: unparsed line: whatever 1}

proc result_text {nodes seconds} {
    return "# generated by proof/run_set.tcl (x) on 2000-01-01\ngeometry g\nstack s\nfamily f\ndeck_sha256 0\nnodes $nodes\ngrading 1.3\ndivisions 20\nsolve_seconds $seconds\nngspice ngspice-45\ncontacts a b\npair a b 10\n"
}

test proof-result-2 {a well-formed mesh result reads} -body {
    set result [::proof::read_result [scratch_file good.txt [result_text 100 0.01]]]
    list [dict get $result nodes] [dict get $result solve_seconds] [dict get $result pairs]
} -result {100 0.01 {{a b} 10}}

test proof-result-3 {a solve time of zero fails} -body {
    message {::proof::read_result [scratch_file zero.txt [result_text 100 0.00]]}
} -match glob -result {mesh result *zero.txt:9: solve_seconds is not a positive number: solve_seconds 0.00}

test proof-result-4 {a garbled solve time fails} -body {
    message {::proof::read_result [scratch_file word.txt [result_text 100 fast]]}
} -match glob -result {mesh result *word.txt:9: solve_seconds is not a positive number: solve_seconds fast}

test proof-result-5 {a garbled node count fails} -body {
    message {::proof::read_result [scratch_file nodes.txt [result_text 1e3 0.5]]}
} -match glob -result {mesh result *nodes.txt:6: nodes is not a positive number: nodes 1e3}

test proof-result-6 {a missing mesh result fails} -body {
    message {::proof::read_result [case_file proof_unit none.txt]}
} -match glob -result {mesh result *none.txt: no such file}

test proof-symmetry-1 {even and odd quarter meshes equal the full mesh} -body {
    set stack [::proof::read_stack [unit two.stack]]
    set geometry [::proof::read_geometry [unit trio.geom]]
    set reduced [solve_plan trio_reduced [dict get [::proof::build $stack $geometry base $tiny] plan]]
    set full [solve_plan trio_full [dict get [::proof::build $stack $geometry base [dict replace $tiny reduce 0]] plan]]
    set bad {}
    dict for {pair value} $full {
        if {![near_relative [dict get $reduced $pair] $value 1e-9]} {
            lappend bad $pair
        }
    }
    list [dict size $full] $bad
} -result {6 {}}

test proof-symmetry-2 {a Neumann half mesh equals the full mesh} -body {
    set stack [::proof::read_stack [unit two.stack]]
    set geometry [::proof::read_geometry [unit skew.geom]]
    set plan [dict get [::proof::build $stack $geometry base $tiny] plan]
    set reduced [solve_plan skew_reduced $plan]
    set full [solve_plan skew_full [dict get [::proof::build $stack $geometry base [dict replace $tiny reduce 0]] plan]]
    set bad {}
    dict for {pair value} $full {
        if {![near_relative [dict get $reduced $pair] $value 1e-9]} {
            lappend bad $pair
        }
    }
    list [dict get $plan reduce] [llength [dict get $plan meshes]] $bad
} -result {{x 0 y 1} 1 {}}

test proof-laplacian-1 {two-terminal resistances of a hand-checked triangle} -body {
    # a-b 1 ohm, a-reference 2 ohm, b-reference 3 ohm
    set y [dict create a [dict create a 1.5 b -1.0] b [dict create a -1.0 b [expr {1.0 + 1.0 / 3.0}]]]
    set pairs [::proof::pair_resistances {a b} $y]
    lmap value [dict values $pairs] {format %.9f $value}
} -result {0.833333333 1.333333333 1.500000000}

proc base_nodes {stack geometry recipe} {
    dict get [::proof::plan $stack $geometry $recipe] nodes
}

test proof-budget-1 {a geometry just past the node budget is refused with its count, one just within is meshed} -body {
    set stack [::proof::read_stack [unit two.stack]]
    set geometry [::proof::read_geometry [unit skew.geom]]
    set count [base_nodes $stack $geometry $tiny]
    set within [dict get [::proof::plan $stack $geometry [dict replace $tiny budget $count]] divisions]
    set past [message {::proof::plan $stack $geometry [dict replace $tiny budget [expr {$count - 1}]]}]
    list $within [expr {$past eq "mesh: skew needs $count base nodes at the coarsest edge division, over the budget of [expr {$count - 1}]"}]
} -result {2 1}

test proof-budget-2 {the edge division steps down just past the node budget} -body {
    set stack [::proof::read_stack [unit two.stack]]
    set geometry [::proof::read_geometry [unit skew.geom]]
    set recipe [dict replace $tiny divisions {4 2}]
    set fine [base_nodes $stack $geometry [dict replace $recipe divisions 4]]
    set fits [dict get [::proof::plan $stack $geometry [dict replace $recipe budget $fine]] divisions]
    set past [dict get [::proof::plan $stack $geometry [dict replace $recipe budget [expr {$fine - 1}]]] divisions]
    list $fits $past
} -result {4 2}

test proof-group-1 {an unknown group is refused} -body {
    message {::proof::group epi20}
} -result {unknown group epi20 (known: uniform15, epi7_p0p05, epi7_p0p05_backside, epi20_7um_open, epi20_7um_t10, epi20_7um_t300, epi22_bulk3p5)}

test proof-group-2 {every family is in exactly one group, and every member of a group is a family} -body {
    set seen {}
    dict for {group members} $::proof::groups {
        foreach family $members {
            ::proof::family $family
            dict lappend seen $family $group
        }
    }
    list [lsort [dict keys $seen]] [dict filter $seen script {family groups} {expr {[llength $groups] != 1}}]
} -result [list [lsort [dict keys $::proof::families]] {}]

test proof-group-3 {a new family is keyed by the name on its stack line} -body {
    set bad {}
    dict for {family config} $::proof::families {
        set channel [open [::proof::family_stack $family] r]
        set text [read $channel]
        close $channel
        if {$family ni {uniform15 epi7_p0p05} && ![regexp -line "^stack $family\$" $text]} {
            lappend bad $family
        }
    }
    set bad
} -result {}

test proof-group-4 {-family and -group choose families, an unknown one is refused} -body {
    list [::proof::chosen_families -group epi20_7um_t10] [::proof::chosen_families -family uniform15] \
        [message {::proof::chosen_families -family epi20}] [llength [::proof::chosen_families]]
} -match glob -result [list {epi20_7um_b0p05_t10 epi20_7um_b1_t10 epi20_7um_b100_t10} uniform15 {unknown family epi20 *} [dict size $::proof::families]]

test proof-budget-3 {held-out geometries outside the CI sample have the larger budget} -body {
    list [::proof::budget_of uniform15 heldout placed_six] [::proof::budget_of uniform15 heldout cell_pair_unequal] \
        [::proof::budget_of uniform15 tuning square10]
} -result {60000 25000 25000}

test proof-deck-1 {the deck text repeats exactly} -body {
    set stack [::proof::read_stack [unit two.stack]]
    set geometry [::proof::read_geometry [unit trio.geom]]
    set first [::proof::sha256 [dict get [::proof::build $stack $geometry base $tiny] deck text]]
    set second [::proof::sha256 [dict get [::proof::build $stack $geometry base $tiny] deck text]]
    expr {$first eq $second && [string length $first] == 64}
} -result 1

test proof-estimate-1 {refinement estimate larger than the extent one} -body {
    set estimate [::proof::refinement_estimate {p 100.0} {p 99.6} {p 100.3}]
    lmap key {estimate_a estimate_b mesh_refinement_pct} {format %.3f [dict get $estimate $key]}
} -result {0.800 0.300 0.800}

test proof-estimate-2 {extent estimate larger than the refinement one} -body {
    set estimate [::proof::refinement_estimate {p 100.0 q 50.0} {p 99.9 q 50.0} {p 100.1 q 50.25}]
    lmap key {estimate_a estimate_b mesh_refinement_pct} {format %.3f [dict get $estimate $key]}
} -result {0.200 0.500 0.500}

# every line gets a deck hash as the tuning run writes it
proc estimates_text {lines} {
    set sha [string repeat 0a 32]
    set lines [lmap line $lines {string cat $line " deck_sha256 " $sha}]
    return "# generated by proof/tune.tcl (x) on 2000-01-01\n[join $lines \n]\n"
}

test proof-hardest-1 {the hardest tuning geometry is the larger estimate, larger first} -body {
    set estimates [::proof::read_estimates [scratch_file hard1.txt [estimates_text {
        "estimate f a nodes 10 mesh_refinement_pct 0.90" "estimate f b nodes 10 mesh_refinement_pct 0.30"
        "estimate g c nodes 10 mesh_refinement_pct 0.10"}]]]
    list [::proof::hardest $estimates f] [::proof::hardest $estimates g]
} -result {a c}

test proof-hardest-2 {the hardest tuning geometry is the larger estimate, larger last} -body {
    set estimates [::proof::read_estimates [scratch_file hard2.txt [estimates_text {
        "estimate f a nodes 10 mesh_refinement_pct 0.30" "estimate f b nodes 10 mesh_refinement_pct 0.90"}]]]
    ::proof::hardest $estimates f
} -result b

test proof-hardest-4 {the hardest over a group is the larger estimate, larger in the first family} -body {
    set estimates [::proof::read_estimates [scratch_file hard4.txt [estimates_text {
        "estimate f a nodes 10 mesh_refinement_pct 0.80" "estimate f b nodes 10 mesh_refinement_pct 0.30"
        "estimate g c nodes 10 mesh_refinement_pct 0.70" "estimate g d nodes 10 mesh_refinement_pct 0.20"}]]]
    list [::proof::hardest_of $estimates {f g}] [::proof::hardest_of $estimates {g f}]
} -result {{f a} {f a}}

test proof-hardest-5 {the hardest over a group is the larger estimate, larger in the last family} -body {
    set estimates [::proof::read_estimates [scratch_file hard5.txt [estimates_text {
        "estimate f a nodes 10 mesh_refinement_pct 0.40" "estimate f b nodes 10 mesh_refinement_pct 0.30"
        "estimate g c nodes 10 mesh_refinement_pct 0.20" "estimate g d nodes 10 mesh_refinement_pct 0.90"}]]]
    list [::proof::hardest_of $estimates {f g}] [::proof::hardest_of $estimates {g f}]
} -result {{g d} {g d}}

test proof-hardest-6 {a group with a family without estimates fails} -body {
    set estimates [::proof::read_estimates [scratch_file hard6.txt [estimates_text {"estimate f a nodes 10 mesh_refinement_pct 0.3"}]]]
    message {::proof::hardest_of $estimates {f g}}
} -result {tuning estimates: no geometry of family g}

test proof-hardest-3 {a family with no estimate fails} -body {
    set estimates [::proof::read_estimates [scratch_file hard3.txt [estimates_text {"estimate f a nodes 10 mesh_refinement_pct 0.3"}]]]
    message {::proof::hardest $estimates g}
} -result {tuning estimates: no geometry of family g}

test proof-estimates-1 {a missing tuning estimates file fails} -body {
    message {::proof::read_estimates [case_file proof_unit none.txt]}
} -match glob -result {tuning estimates *none.txt: no such file (run tclsh proof/tune.tcl)}

test proof-estimates-2 {a garbled tuning estimates line fails} -body {
    message {::proof::read_estimates [scratch_file garbled_estimates.txt [estimates_text {
        "estimate f a nodes 10 mesh_refinement_pct 0.3" "estimate f b nodes 10 mesh_refinement_pct lots"}]]}
} -match glob -result {tuning estimates *garbled_estimates.txt:3: unparsed line: estimate f b nodes 10 mesh_refinement_pct lots deck_sha256 *}

test proof-estimates-3 {a tuning estimates file from another generator fails} -body {
    message {::proof::read_estimates [scratch_file other_estimates.txt "# written elsewhere\nestimate f a nodes 10 mesh_refinement_pct 0.3 deck_sha256 [string repeat 0a 32]\n"]}
} -match glob -result {tuning estimates *other_estimates.txt:1: no generator line}

test proof-estimates-4 {a geometry given twice fails} -body {
    message {::proof::read_estimates [scratch_file twice_estimates.txt [estimates_text {
        "estimate f a nodes 10 mesh_refinement_pct 0.3" "estimate f a nodes 12 mesh_refinement_pct 0.4"}]]}
} -match glob -result {tuning estimates *twice_estimates.txt:3: f a given twice}

test proof-estimates-6 {a line without its deck hash fails} -body {
    message {::proof::read_estimates [scratch_file unhashed_estimates.txt "# generated by proof/tune.tcl (x) on 2000-01-01\nestimate f a nodes 10 mesh_refinement_pct 0.3\n"]}
} -match glob -result {tuning estimates *unhashed_estimates.txt:2: unparsed line: estimate f a nodes 10 mesh_refinement_pct 0.3}

test proof-estimates-5 {the committed tuning estimates read, with every tuning geometry of every family} -body {
    set estimates [::proof::read_estimates [::proof::estimates_file]]
    set missing {}
    foreach family [dict keys $::proof::families] {
        foreach file [::proof::geometry_files $family tuning] {
            set name [file rootname [file tail $file]]
            if {![dict exists $estimates $family $name]} {
                lappend missing $family/$name
            }
        }
    }
    set missing
} -result {}

# error of square10 against the closed form of a square plate, 0.433914 rho / a,
# and its mesh error estimate, both in per cent
proc square_against_closed_form {recipe} {
    set stack [::proof::read_stack [::proof::family_stack uniform15]]
    set geometry [::proof::read_geometry [case_file proof tuning uniform15 square10.geom]]
    set builds {}
    foreach variant {base median extent} {
        dict set builds closed/[dict get $recipe divisions]/$variant [::proof::build $stack $geometry $variant $recipe]
    }
    set solved [::proof::solve_built $builds 1]
    set pairs {}
    foreach variant {base median extent} {
        lappend pairs [dict get $solved closed/[dict get $recipe divisions]/$variant pairs]
    }
    set estimate [dict get [::proof::refinement_estimate {*}$pairs] mesh_refinement_pct]
    set exact [expr {0.433914 * 15.0 * 1e4 / 10.0}]
    set error [expr {([dict get [lindex $pairs 0] {c1 reference}] - $exact) / $exact * 100.0}]
    return [list $error $estimate]
}

test proof-closed-1 {at the recipe the square's mesh error estimate covers its error against the closed form} -body {
    lassign [square_against_closed_form $::proof::recipe] error estimate
    list [expr {abs($error) <= $estimate}] [expr {$estimate <= 1.0}]
} -result {1 1}

test proof-closed-2 {at division 80 the square's mesh error estimate covers its error against the closed form} -constraints knownMiss -body {
    lassign [square_against_closed_form [dict replace $::proof::recipe divisions 80]] error estimate
    format "error %.3f %%, estimate %.3f %%, covered %d" $error $estimate [expr {abs($error) <= $estimate}]
} -match glob -result {*covered 1}

test proof-results-1 {every held-out and tuning geometry has a committed mesh result that reads} -body {
    set missing {}
    foreach family [dict keys $::proof::families] {
        foreach set {heldout tuning} {
            foreach file [::proof::geometry_files $family $set] {
                set name [file rootname [file tail $file]]
                if {[catch {::proof::read_result [::proof::result_file $family $set $name]} message]} {
                    lappend missing $message
                }
            }
        }
    }
    set missing
} -result {}

test proof-depth-1 {a contact far smaller than the epi depth is meshed below the interface} -body {
    set stack [::proof::read_stack [::proof::family_stack epi7_p0p05]]
    set geometry [::proof::read_geometry [unit tap_alone.geom]]
    set plan [::proof::plan $stack $geometry $::proof::recipe]
    ::proof::tree::restore [dict get [lindex [dict get $plan meshes] 0] tree]
    list [dict get $plan extent] [lindex $::proof::tree::lines(2) end]
} -result {14.0 14.0}

test proof-histogram-1 {half-percent bins} -body {
    ::proof::histogram {-0.7 -0.2 0.1 0.49 0.5 1.2}
} -result {-1.0 1 -0.5 1 0.0 2 0.5 1 1.0 1}

file delete -force $::proof::workdir
test proof-extraction-1 {extraction limits of 10 s and 4 GB, and the case just past each} -body {
    list [::proof::extraction_over 10.0 4194304] [::proof::extraction_over 10.001 4194304] \
        [::proof::extraction_over 10.0 4194305] [llength [::proof::extraction_over 11 4194305]]
} -result {{} {{10.001 s over 10 s}} {{4096.0 MB over 4 GB}} 2}

test proof-extraction-2 {garbled and missing extraction figures fail} -body {
    list [catch {::proof::extraction_over nan 100}] [catch {::proof::extraction_over 1.0 ""}] \
        [catch {::proof::extraction_over "" 100}] [catch {::proof::extraction_over 1.0 0}]
} -result {1 1 1 1}

cleanupTests
