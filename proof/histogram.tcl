#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] lib.tcl]

if {[llength $argv]} {
    puts stderr "usage: tclsh proof/histogram.tcl"
    exit 2
}

if {[catch {
    set rows {}
    set unreachable 0
    set families [::proof::committed_families]
    if {![llength $families]} {
        error "no family has committed held-out results"
    }
    foreach family $families {
        set stackfile [::proof::family_stack $family]
        set bottom [dict get [::proof::read_stack $stackfile] bottom]
        foreach file [::proof::geometry_files $family heldout] {
            set geometry [::proof::read_geometry $file]
            set name [dict get $geometry name]
            set committed [::proof::read_result [::proof::result_file $family heldout $name]]
            set extracted [::proof::run_extractor $stackfile $file]
            ::proof::check_extracted $extracted $geometry
            ::proof::check_bottom $extracted $bottom
            foreach row [::proof::compare_pairs [dict get $committed pairs] [dict get $extracted pairs]] {
                if {[lindex $row 4] eq "unreachable"} {
                    incr unreachable
                } else {
                    lappend rows [list $family/$name {*}$row]
                }
            }
        }
    }
    set worst [::proof::worst $rows]
    if {$worst eq ""} {
        error "no held-out pair with finite values on both sides"
    }
} message]} {
    puts stderr "histogram: $message"
    exit 1
}

set errors {}
foreach row $rows {
    lappend errors [lindex $row end-1]
}
puts [format "%-18s %s" "error % bin" pairs]
foreach {low count} [::proof::histogram $errors] {
    puts [format "%-18s %d" [format "\[%+.1f, %+.1f)" $low [expr {$low + 0.5}]] $count]
}
puts "pairs: [llength $rows], unreachable: $unreachable"
puts "families: [join $families {, }]"
set missing [::proof::uncommitted_families]
if {[llength $missing]} {
    puts "no committed held-out results: [join $missing {, }]"
}
set worsts [::proof::worst_by_family $rows]
foreach family $families {
    if {[dict exists $worsts $family]} {
        puts "worst of $family: [::proof::format_worst [dict get $worsts $family]]"
    } else {
        puts "worst of $family: no pair finite on both sides"
    }
}
puts "worst: [::proof::format_worst $worst]"
