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

# one hand-made mesh with a single terminal on the top face
proc hand_plan {xs ys zs ends layers box} {
    set mesh [dict create prefix m mode whole law cos centre {0.0 0.0} layers $layers \
        axes [dict create x $xs y $ys z $zs] ends $ends \
        terminals [list [dict create name top box $box kind whole]]]
    return [dict create meshes [list $mesh] reduce {x 0 y 0} partners {} contacts top grading none divisions none]
}

proc solve_plan {label plan} {
    set deck [::proof::deck $plan "proof test $label"]
    set built [dict create $label [dict create plan $plan deck $deck]]
    return [dict get [::proof::solve_built $built 1] $label pairs]
}

set tiny [dict create divisions {2} budget 100000 grading 2.0 extent 3 interface 0.5 law cos reduce 1]

test proof-slab-1 {uniform slab under a full-face contact gives rho L / A} -body {
    set rho 10.0
    set ends {xlo {neumann 0.0} xhi {neumann 4.0} ylo {neumann 0.0} yhi {neumann 4.0} zhi {dirichlet 5.4}}
    set layers [list [list 0.0 Inf [expr {1.0 / ($rho * 1e4)}]]]
    set plan [hand_plan {0.5 1.5 2.5 3.5} {0.5 1.5 2.5 3.5} {0.0 0.7 2.0 3.1 5.0} $ends $layers {0 0 4 4}]
    set value [dict get [solve_plan slab $plan] {top reference}]
    near_relative $value [expr {$rho * 1e4 * 5.4 / 16.0}] 1e-9
} -result 1

test proof-column-1 {two-layer column gives the series sum} -body {
    set ends {xlo {neumann 0.0} xhi {neumann 1.0} ylo {neumann 0.0} yhi {neumann 1.0} zhi {dirichlet 4.5}}
    set layers [list [list 0.0 2.5 [expr {1.0 / 1e5}]] [list 2.5 Inf [expr {1.0 / 1e4}]]]
    set plan [hand_plan {0.5} {0.5} {0.0 1.0 2.0 3.0 4.0} $ends $layers {0 0 1 1}]
    set value [dict get [solve_plan column $plan] {top reference}]
    near_relative $value [expr {1e5 * 2.5 + 1e4 * 2.0}] 1e-9
} -result 1

test proof-column-2 {an interface on a node line is refused} -body {
    set ends {xlo {neumann 0.0} xhi {neumann 1.0} ylo {neumann 0.0} yhi {neumann 1.0} zhi {dirichlet 4.5}}
    set layers [list [list 0.0 2.0 1e-5] [list 2.0 Inf 1e-4]]
    message {::proof::deck [hand_plan {0.5} {0.5} {0.0 1.0 2.0 3.0 4.0} $ends $layers {0 0 1 1}] bad}
} -result {mesh: layer interface at z = 2.0 lies on a node line}

test proof-worst-1 {worst pair by magnitude, larger first} -body {
    lindex [::proof::worst {{g {a b} 1 1 3.0 ok} {g {a reference} 1 1 -1.0 ok}}] 1
} -result {a b}

test proof-worst-2 {worst pair by magnitude, larger last} -body {
    lindex [::proof::worst {{g {a b} 1 1 1.0 ok} {g {a reference} 1 1 2.5 ok}}] 1
} -result {a reference}

test proof-worst-3 {a negative error counts by its magnitude} -body {
    lindex [::proof::worst {{g {a b} 1 1 4.0 ok} {g {b reference} 1 1 -4.5 ok} {g {a reference} 1 1 "" unreachable}}] 1
} -result {b reference}

test proof-flag-1 {5.01 is flagged, 4.99 and -4.99 are not, -5.01 is} -body {
    list [::proof::flagged 5.01] [::proof::flagged 4.99] [::proof::flagged -4.99] [::proof::flagged -5.01]
} -result {1 0 0 1}

test proof-compare-1 {error is signed extractor minus mesh over mesh, inf is unreachable} -body {
    set rows [::proof::compare_pairs {{a b} 100.0 {a reference} 50.0 {b reference} 40.0} {{b a} 103.0 {a reference} Inf}]
    list [format %.3f [lindex $rows 0 3]] [lindex $rows 1 4] [lindex $rows 2 4]
} -result {3.000 unreachable unreachable}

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
    dict get [::proof::parse_extractor "geometry g\nstack s\ncontacts a b\nelements 4\nseconds 0.1\npair a b inf\npair a reference 10\n"] pairs
} -result {{a b} Inf {a reference} 10}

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

test proof-grid-1 {a contact edge on a node line is refused} -body {
    message {::proof::check_axis x {0.0 1.0 2.0 3.0} {"contact edge" 2.0}}
} -result {mesh: contact edge at x = 2.0 lies on a node line}

test proof-grid-2 {a contact edge off the dual face is refused} -body {
    message {::proof::check_axis x {0.0 1.0 3.0} {"contact edge" 1.8}}
} -result {mesh: contact edge at x = 1.8 is not on a dual face}

test proof-grid-3 {the writer puts every edge on a dual face} -body {
    set nodes [::proof::axis {plane 0.0 {}} {{0.5 0.1} {2.0 0.25}} {node 30.0 {}} 1.3]
    ::proof::check_axis x $nodes {"contact edge" 0.5 "contact edge" 2.0} {plane 0.0 node 30.0}
} -result {}

test proof-budget-1 {the edge division steps down just past the node budget} -body {
    set stack [::proof::read_stack [unit two.stack]]
    set geometry [::proof::read_geometry [unit skew.geom]]
    set recipe [dict replace $tiny divisions {4 2}]
    set plan [::proof::plan $stack $geometry $recipe]
    set count 1
    foreach axis {x y z} {
        set count [expr {$count * [llength [dict get [lindex [dict get $plan meshes] 0] axes $axis]]}]
    }
    set fits [dict get [::proof::plan $stack $geometry [dict replace $recipe budget $count]] divisions]
    set past [dict get [::proof::plan $stack $geometry [dict replace $recipe budget [expr {$count - 1}]]] divisions]
    list [dict get $plan divisions] $fits $past
} -result {4 4 2}

proc base_count {plan} {
    set count 1
    foreach axis {x y z} {
        set count [expr {$count * [llength [dict get [lindex [dict get $plan meshes] 0] axes $axis]]}]
    }
    return $count
}

test proof-budget-2 {at a division the grading ratio steps up before the division coarsens} -body {
    set stack [::proof::read_stack [unit two.stack]]
    set geometry [::proof::read_geometry [unit skew.geom]]
    set recipe [dict replace $tiny divisions {4 2} grading {1.5 3.0}]
    set steep [base_count [::proof::plan $stack $geometry [dict replace $recipe grading 3.0 divisions 4]]]
    set fine [base_count [::proof::plan $stack $geometry [dict replace $recipe grading 1.5 divisions 4]]]
    set coarse [base_count [::proof::plan $stack $geometry [dict replace $recipe grading 1.5 divisions 2]]]
    set budget [expr {max($steep, $coarse)}]
    set plan [::proof::plan $stack $geometry [dict replace $recipe budget $budget]]
    list [expr {$fine > $budget}] [dict get $plan grading] [dict get $plan divisions]
} -result {1 3.0 4}

test proof-budget-3 {a geometry that no grading and division fit is refused} -body {
    set stack [::proof::read_stack [unit two.stack]]
    set geometry [::proof::read_geometry [unit skew.geom]]
    set recipe [dict replace $tiny divisions {4 2} grading {1.5 3.0}]
    set least [base_count [::proof::plan $stack $geometry [dict replace $recipe grading 3.0 divisions 2]]]
    message {::proof::plan $stack $geometry [dict replace $recipe budget [expr {$least - 1}]]}
} -match glob -result {mesh: skew needs * base nodes at the coarsest grading and division, over the budget of *}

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

test proof-histogram-1 {half-percent bins} -body {
    ::proof::histogram {-0.7 -0.2 0.1 0.49 0.5 1.2}
} -result {-1.0 1 -0.5 1 0.0 2 0.5 1 1.0 1}

file delete -force $::proof::workdir
cleanupTests
