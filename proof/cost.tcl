#!/usr/bin/env tclsh
# nodes and one-thread solve time of the mesh against contact count, on the rows
# of tests/cases/proof/cost and every family with committed held-out results
source [file join [file dirname [file normalize [info script]]] lib.tcl]

# -division N meshes every row at that edge division with no node budget
set recipe $::proof::recipe
set budget [dict get $recipe heldout_budget]
if {[llength $argv] == 2 && [lindex $argv 0] eq "-division" && [string is integer -strict [lindex $argv 1]]
        && [lindex $argv 1] > 0} {
    set recipe [dict replace $recipe divisions [lindex $argv 1]]
    set budget 1000000000
} elseif {[llength $argv]} {
    puts stderr "usage: tclsh proof/cost.tcl ?-division N?"
    exit 2
}

if {[catch {
    set families [::proof::committed_families]
    if {![llength $families]} {
        error "no family has committed held-out results"
    }
    set files [lsort -dictionary [glob -nocomplain -directory [file join $::proof::root tests cases proof cost] *.geom]]
    if {![llength $files]} {
        error "no geometry in tests/cases/proof/cost"
    }
    set builds {}
    set counts {}
    foreach family $families {
        set stack [::proof::read_stack [::proof::family_stack $family]]
        foreach file $files {
            set geometry [::proof::read_geometry $file]
            set name [dict get $geometry name]
            set started [clock milliseconds]
            dict set builds cost/$family/$name [::proof::build $stack $geometry base $recipe $budget]
            dict set counts $family/$name [list $family $name [dict size [dict get $geometry contacts]] \
                [expr {([clock milliseconds] - $started) / 1000.0}]]
        }
    }
    set solved [::proof::solve_built $builds [::proof::workers]]
} message]} {
    puts stderr "cost: $message"
    exit 1
}

puts [format "%-20s %-8s %8s %8s %9s %10s %10s" family geometry contacts nodes division "build s" "solve s"]
dict for {key entry} $counts {
    lassign $entry family name contacts seconds
    set result [dict get $solved cost/$key]
    puts [format "%-20s %-8s %8d %8d %9s %10.1f %10.1f" $family $name $contacts [dict get $result nodes] \
        [dict get $result divisions] $seconds [dict get $result seconds]]
}
set missing [::proof::uncommitted_families]
if {[llength $missing]} {
    puts "no committed held-out results: [join $missing {, }]"
}
