#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc usage {} {
    puts stderr "usage: tclsh proof/prove.tcl -stack FILE -geometry FILE"
    exit 2
}

if {[llength $argv] != 4} usage
foreach {option value} $argv {
    switch -- $option {
        -stack {set stackfile $value}
        -geometry {set geometryfile $value}
        default usage
    }
}
if {![info exists stackfile] || ![info exists geometryfile]} usage

if {[catch {
    set stack [::proof::read_stack $stackfile]
    set geometry [::proof::read_geometry $geometryfile]
    set built [::proof::build $stack $geometry base "" [dict get $::proof::recipe heldout_budget]]
    set label prove/[dict get $stack name]/[dict get $geometry name]
    set solved [dict get [::proof::solve_built [dict create $label $built] 1] $label]
    set extracted [::proof::run_extractor $stackfile $geometryfile]
    ::proof::check_extracted $extracted $geometry
    ::proof::check_bottom $extracted [dict get $stack bottom]
    set rows [::proof::compare_pairs [dict get $solved pairs] [dict get $extracted pairs]]
} message]} {
    puts stderr "prove: $message"
    exit 1
}

puts "geometry [dict get $geometry name] on [dict get $stack name]"
puts "mesh: [dict get $solved nodes] nodes, [format %.1f [dict get $solved seconds]] s solve[expr {[dict get $solved cached] ? " (cached)" : ""}], deck sha256 [dict get $solved sha256]"
puts "extractor: [dict get $extracted seconds] s, peak memory [dict get $extracted memory] KB"
dict for {contact pct} [dict get $extracted leaks] {
    puts [format "leak of %s to the virtual reference: %.4f%% of its short-circuit current" $contact $pct]
}
puts [::proof::table $rows]
set flagged 0
foreach row $rows {
    if {[::proof::flagged [lindex $row 3]] || [lindex $row 4] eq "unreachable"} {
        incr flagged
    }
}
puts "$flagged of [llength $rows] pairs over 5% or unreachable"
