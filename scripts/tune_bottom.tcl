# tuning run of the bottom panels of finite chips: extracts every tuning
# geometry of every finite stack with each candidate set {under_fraction,
# reach in chip thicknesses, span reach, growth}, compares it with the finest
# set and with the committed mesh of the geometry; only files under
# tests/cases/proof/tuning and proof/results/*/tuning are read
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require ubiety
source [file join [file dirname [file normalize [info script]]] .. proof lib.tcl]
source [file join [file dirname [file normalize [info script]]] tune_pick.tcl]

set root $::ubiety::root
# under_fraction 0.8 and the near reach of 3T were chosen by the first run of
# this script; the candidates now differ in how far the bottom reaches past
# the contacts' box and how fast its panels grow out there. A set with no far
# reach, as before, is shown and not chosen.
set finest {0.65 3.0 8 0.25}
set candidates {{0.8 3.0 4 0.5} {0.8 3.0 8 0.5} {0.8 3.0 4 0.25}}
set shown {{0.8 3.0 0 0.5}}
set limit_pct 0.5

# a candidate whose pair leaks past the limit is refused by extract_substrate,
# and is scored as refused rather than left out
proc extract_with {stack file parameters} {
    lassign $parameters ::ubiety::parameters::under_fraction ::ubiety::parameters::bottom_reach \
        ::ubiety::parameters::span_reach ::ubiety::parameters::growth
    set leak_limit $::ubiety::parameters::leak_limit
    if {[lindex $parameters 2] == 0} {
        set ::ubiety::parameters::leak_limit 100.0
    }
    try {
        set handle [::ubiety::extract_substrate -stack $stack -geometry $file -out [file join $::root build tuning]]
    } finally {
        set ::ubiety::parameters::leak_limit $leak_limit
    }
    return [::ubiety::result $handle]
}

proc pair_change {a b} {
    set largest 0.0
    foreach pair $a other $b {
        if {[lrange $pair 0 1] ne [lrange $other 0 1]} {
            error "pairs [lrange $pair 0 1] and [lrange $other 0 1] differ"
        }
        if {[lindex $pair 1] eq "reference"} continue
        set largest [expr {max($largest, abs([lindex $pair 2] / [lindex $other 2] - 1) * 100)}]
    }
    return $largest
}

# the mesh's pairs that both sides report, in percent
proc mesh_error {result mesh} {
    set largest 0.0
    set count 0
    foreach pair [dict get $result pairs] {
        lassign $pair from to value
        if {![dict exists $mesh "$from $to"]} continue
        set reference [dict get $mesh "$from $to"]
        set largest [expr {max($largest, abs($value / $reference - 1) * 100)}]
        incr count
    }
    if {!$count} {
        error "no pair of [dict get $result geometry] on [dict get $result stack] is in its mesh result"
    }
    return $largest
}

set files {}
dict for {family config} $::proof::families {
    set stack_file [file join $root [dict get $config stack]]
    set stack [::ubiety::define_stack $stack_file]
    if {[dict get [::ubiety::stack $stack] bottom] eq "open"} continue
    foreach file [::proof::geometry_files $family tuning] {
        set name [file rootname [file tail $file]]
        set mesh [dict get [::proof::read_result [::proof::result_file $family tuning $name]] pairs]
        lappend files $stack $file $mesh
    }
}

puts "tuning geometries:"
foreach {stack file mesh} $files {
    puts "  $stack [file tail $file]"
}

set reference {}
foreach {stack file mesh} $files {
    dict set reference $stack $file [dict get [extract_with $stack $file $finest] pairs]
}

puts ""
puts [format "%-18s %10s %10s %16s %16s" "candidate" "elements" "seconds" "largest change %" "worst mesh error %"]
set rows {}
foreach parameters [concat $candidates $shown] {
    set largest 0.0
    set worst 0.0
    set elements 0
    set seconds 0.0
    foreach {stack file mesh} $files {
        if {[catch {extract_with $stack $file $parameters} result]} {
            puts [format "%-10s refused on %s %s: %s" $parameters $stack [file tail $file] $result]
            set largest Inf
            continue
        }
        set elements [expr {max($elements, [dict get $result elements])}]
        set seconds [expr {max($seconds, [dict get $result seconds])}]
        set largest [expr {max($largest, [pair_change [dict get $result pairs] [dict get $reference $stack $file]])}]
        set worst [expr {max($worst, [mesh_error $result $mesh])}]
    }
    puts [format "%-18s %10d %10.3f %16.3f %16.3f" $parameters $elements $seconds $largest $worst]
    if {$parameters in $candidates && $largest != Inf} {
        lappend rows [list $parameters $elements $largest]
    }
}
set chosen [tune_pick $rows $limit_pct]

puts ""
if {$chosen eq ""} {
    puts "no candidate is within $limit_pct % of $finest"
    exit 1
}
puts "chosen: under_fraction [lindex $chosen 0], bottom reach [lindex $chosen 1], span reach [lindex $chosen 2], growth [lindex $chosen 3]"
puts "fewest elements among the candidates within $limit_pct % of the finest $finest on every contact pair; $shown are shown, not chosen"
