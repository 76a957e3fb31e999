#!/usr/bin/env tclsh
# Tuning run of the wall ring tolerance: every tuning geometry of epi22_bulk3p5
# and the narrow-die test case tests/cases/die/channel20.geom, extracted at each
# tolerance given, against their committed meshes; prints the rings, the time
# and the error of each pair, and the worst pair and total time per tolerance.
# usage: tclsh scripts/tune_rings.tcl TOLERANCE ?TOLERANCE ...?
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require ubiety
source [file join $root proof lib.tcl]

if {![llength $argv]} {
    puts stderr "usage: tclsh scripts/tune_rings.tcl TOLERANCE ?TOLERANCE ...?"
    exit 2
}
::ubiety::define_stack [file join $root stacks epi22_bulk3p5.stack]
set cases {}
foreach file [lsort [glob [file join $root tests cases proof tuning epi22_bulk3p5 *.geom]]] {
    set name [file rootname [file tail $file]]
    set mesh [::proof::read_result [file join $root proof results epi22_bulk3p5 tuning $name.txt]]
    lappend cases $file [dict get $mesh pairs]
}
# mesh of channel20: tests/extract.test, extract-3.8
lappend cases [file join $root tests cases die channel20.geom] {{c1 c2} 20269.4}

foreach tolerance $argv {
    set ::ubiety::parameters::wall_tolerance $tolerance
    set worst 0.0
    set total 0
    foreach {file mesh} $cases {
        set start [clock milliseconds]
        set result [::ubiety::result [::ubiety::extract_substrate -stack epi22_bulk3p5 -geometry $file \
            -out [file join $root build tune_rings]]]
        set ms [expr {[clock milliseconds] - $start}]
        incr total $ms
        set errors {}
        foreach pair [dict get $result pairs] {
            lassign $pair from to value
            if {![dict exists $mesh "$from $to"]} {
                continue
            }
            set reference [dict get $mesh "$from $to"]
            set error [expr {($value - $reference) / $reference * 100.0}]
            lappend errors [format %+.2f $error]
            if {abs($error) > abs($worst)} {
                set worst $error
            }
        }
        puts [format "tolerance %g %-28s rings %2d %7d ms %s" $tolerance [file tail $file] \
            [dict get $result wall_rings] $ms $errors]
    }
    puts [format "tolerance %g worst %+.3f %% total %d ms" $tolerance $worst $total]
}
