#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] lib.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh proof/bench.tcl GROUP"
    exit 2
}
set group [lindex $argv 0]

if {[catch {
    set families [::proof::group $group]
    set estimates [::proof::read_estimates [::proof::estimates_file]]
    lassign [::proof::hardest_of $estimates $families] hardfamily refinement

    # held-out decks must be the committed ones
    set stacks {}
    set heldout {}
    set builds {}
    foreach family $families {
        set stackfile [::proof::family_stack $family]
        set stack [::proof::read_stack $stackfile]
        dict set stacks $family [dict create file $stackfile stack $stack]
        foreach file [::proof::geometry_files $family heldout] {
            set geometry [::proof::read_geometry $file]
            set name [dict get $geometry name]
            set built [::proof::build $stack $geometry base "" [::proof::budget_of $family heldout $name]]
            set committed [::proof::read_result [::proof::result_file $family heldout $name]]
            set sha [::proof::sha256 [dict get $built deck text]]
            if {$sha ne [dict get $committed deck_sha256]} {
                error "deck of $family/$name has sha256 $sha, the committed result has [dict get $committed deck_sha256]: rerun proof/run_set.tcl -set heldout -family $family"
            }
            dict set heldout $family $name [dict create file $file geometry $geometry built $built committed $committed]
        }

        foreach name [dict get [::proof::family $family] sample] {
            if {![dict exists $heldout $family $name]} {
                error "sample geometry $name is not in the held-out set of $family"
            }
            dict set builds bench/$family/sample/$name [dict get $heldout $family $name built]
        }
    }

    # refinement decks of the hardest tuning geometry of the group
    set tuningfile ""
    foreach file [::proof::geometry_files $hardfamily tuning] {
        if {[file rootname [file tail $file]] eq $refinement} {
            set tuningfile $file
        }
    }
    if {$tuningfile eq ""} {
        error "refinement geometry $refinement is not in the tuning set of $hardfamily"
    }
    set tuning [::proof::read_geometry $tuningfile]
    set stack [dict get $stacks $hardfamily stack]
    foreach variant {base median extent} {
        dict set builds bench/$hardfamily/refinement/$variant [::proof::build $stack $tuning $variant]
    }
    set sha [::proof::sha256 [dict get $builds bench/$hardfamily/refinement/base deck text]]
    set expected [lindex [dict get $estimates $hardfamily $refinement] 2]
    if {$sha ne $expected} {
        error "base deck of $hardfamily/$refinement has sha256 $sha, the tuning estimates have $expected: rerun tclsh proof/tune.tcl -family $hardfamily"
    }
    set solved [::proof::solve_built $builds [::proof::workers]]

    # fresh sample values against the committed ones
    set mesh {}
    foreach family $families {
        dict for {name entry} [dict get $heldout $family] {
            dict set mesh $family $name [dict get $entry committed pairs]
        }
        foreach name [dict get [::proof::family $family] sample] {
            set fresh [dict get $solved bench/$family/sample/$name pairs]
            ::proof::check_same "sample $family/$name" $fresh [dict get $heldout $family $name committed pairs]
            dict set mesh $family $name $fresh
        }
    }

    # extractor against the mesh
    set rows {}
    set leaks {}
    set insulating 0
    set unreachable 0
    set extraction 0.0
    set solve 0.0
    foreach family $families {
        set bottom [dict get $stacks $family stack bottom]
        if {$bottom eq "insulating"} {
            set insulating 1
        }
        dict for {name entry} [dict get $heldout $family] {
            set extracted [::proof::run_extractor [dict get $stacks $family file] [dict get $entry file]]
            ::proof::check_extracted $extracted [dict get $entry geometry]
            ::proof::check_bottom $extracted $bottom
            set extraction [expr {$extraction + [dict get $extracted seconds]}]
            set solve [expr {$solve + [dict get $entry committed solve_seconds]}]
            foreach row [::proof::compare_pairs [dict get $mesh $family $name] [dict get $extracted pairs]] {
                if {[lindex $row 4] eq "unreachable"} {
                    incr unreachable
                }
                lappend rows [list $family/$name {*}$row]
            }
            dict for {contact pct} [dict get $extracted leaks] {
                lappend leaks [list $family/$name $contact $pct]
            }
        }
    }
    set worst [::proof::worst $rows]
    if {$worst eq ""} {
        error "no held-out pair with finite values on both sides"
    }
    set leak [::proof::largest_leak $leaks]
    if {$insulating && $leak eq ""} {
        error "no leak line from the held-out geometries of an insulating stack"
    }

    set estimate [::proof::refinement_estimate \
        [dict get $solved bench/$hardfamily/refinement/base pairs] \
        [dict get $solved bench/$hardfamily/refinement/median pairs] \
        [dict get $solved bench/$hardfamily/refinement/extent pairs]]
} message]} {
    puts stderr "bench $group: $message"
    exit 1
}

lassign $worst label pair extractor value error
puts [format "worst_pair_error_pct = %.4f" [expr {abs($error)}]]
puts "unreachable_pairs = $unreachable"
puts [format "mesh_refinement_pct = %.4f" [dict get $estimate mesh_refinement_pct]]
puts "heldout_pairs = [llength $rows]"
if {$insulating} {
    puts [format "reference_leak_pct = %.4f" [lindex $leak 2]]
}
puts [format "# worst pair: %s %s, extractor %s ohm, mesh %s ohm, error %+.4f%%" $label [join $pair -] \
    [::proof::format_ohms $extractor] [::proof::format_ohms $value] $error]
puts [format "# refinement on %s/%s, the hardest tuning geometry of the group (tuning run %.4f%%): refined %.4f%%, extent doubled %.4f%%, base mesh %d nodes" \
    $hardfamily $refinement [lindex [dict get $estimates $hardfamily $refinement] 1] \
    [dict get $estimate estimate_a] [dict get $estimate estimate_b] \
    [dict get $builds bench/$hardfamily/refinement/base plan nodes]]
if {$insulating} {
    puts [format "# largest reference leak: %s contact %s, %.4f%% of its short-circuit current" {*}$leak]
}
foreach family $families {
    foreach name [dict keys [dict get $heldout $family]] {
        set own {}
        set open 0
        foreach row $rows {
            if {[lindex $row 0] ne "$family/$name"} continue
            lappend own $row
            if {[lindex $row end] eq "unreachable"} {
                incr open
            }
        }
        set own_leak [::proof::largest_leak [lsearch -all -inline -index 0 -exact $leaks $family/$name]]
        set tail [expr {$own_leak eq "" ? "" : [format ", largest leak %s %.4f%%" {*}[lrange $own_leak 1 2]]}]
        set least [::proof::worst $own]
        if {$least eq ""} {
            puts [format "# held-out %s/%s: no pair finite on both sides, %d unreachable%s" $family $name $open $tail]
        } else {
            puts [format "# held-out %s/%s: worst %s %+.4f%%, %d unreachable%s" $family $name \
                [join [lindex $least 1] -] [lindex $least end-1] $open $tail]
        }
    }
}
puts [format "extraction_seconds = %.3f" $extraction]
puts [format "mesh_solve_seconds = %.2f" $solve]
puts [format "extraction_to_mesh_time_ratio = %.6f" [expr {$solve > 0 ? $extraction / $solve : 0.0}]]
