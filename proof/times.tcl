#!/usr/bin/env tclsh
# extraction time of every proof geometry beside the committed solve time of its
# mesh; the extractor runs afresh, the mesh times are those of proof/results
source [file join [file dirname [file normalize [info script]]] lib.tcl]

if {[llength $argv]} {
    puts stderr "usage: tclsh proof/times.tcl"
    exit 2
}

if {[catch {
    set lines {}
    set families [::proof::committed_families]
    if {![llength $families]} {
        error "no family has committed held-out results"
    }
    foreach family $families {
        set stackfile [::proof::family_stack $family]
        set bottom [dict get [::proof::read_stack $stackfile] bottom]
        foreach set {tuning heldout} {
            foreach file [::proof::geometry_files $family $set] {
                set geometry [::proof::read_geometry $file]
                set name [dict get $geometry name]
                set committed [::proof::read_result [::proof::result_file $family $set $name]]
                set extracted [::proof::run_extractor $stackfile $file]
                ::proof::check_extracted $extracted $geometry
                ::proof::check_bottom $extracted $bottom
                set seconds [dict get $extracted seconds]
                set solve [dict get $committed solve_seconds]
                lappend lines [format "%-20s %-8s %-18s %9d %10.3f %9d %10.2f %10.5f" $family $set $name \
                    [dict get $extracted elements] $seconds [dict get $committed nodes] $solve \
                    [expr {$seconds / $solve}]]
            }
        }
    }
} message]} {
    puts stderr "times: $message"
    exit 1
}

puts [format "%-20s %-8s %-18s %9s %10s %9s %10s %10s" family set geometry elements "extract s" nodes "mesh s" ratio]
puts [join $lines \n]
set missing [::proof::uncommitted_families]
if {[llength $missing]} {
    puts "no committed held-out results: [join $missing {, }]"
}
