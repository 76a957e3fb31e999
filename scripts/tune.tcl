# tuning run of the discretisation: extracts every tuning geometry with each
# candidate parameter set and compares it with the finest set; only files
# under tests/cases/proof/tuning are read
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require ubiety

set root $::ubiety::root
set finest {32 2.0 0.25}
set candidates {
    {8 1.5 0.25} {8 2.0 0.25} {12 1.5 0.25} {12 2.0 0.25}
    {16 1.5 0.25} {16 1.5 0.5} {16 2.0 0.5} {20 1.5 0.5} {24 1.5 0.5}
}
set limit_pct 0.5
source [file join [file dirname [file normalize [info script]]] tune_pick.tcl]

proc extract_with {stack file parameters} {
    lassign $parameters ::ubiety::parameters::panels_across ::ubiety::parameters::grading ::ubiety::parameters::largest_fraction
    set handle [::ubiety::extract_substrate -stack $stack -geometry $file -out [file join $::root build tuning]]
    return [::ubiety::result $handle]
}

set files {}
foreach stack_file [lsort [glob [file join $root stacks *.stack]]] {
    set stack [::ubiety::define_stack $stack_file]
    foreach file [lsort [glob -nocomplain [file join $root tests cases proof tuning $stack *.geom]]] {
        lappend files $stack $file
    }
}

puts "tuning geometries:"
foreach {stack file} $files {
    puts "  $stack [file tail $file]"
}

set reference {}
foreach {stack file} $files {
    dict set reference $stack $file [dict get [extract_with $stack $file $finest] pairs]
}

puts ""
puts [format "%-16s %10s %12s %14s" "parameters" "elements" "seconds" "largest change %"]
set rows {}
foreach parameters $candidates {
    set largest 0.0
    set elements 0
    set seconds 0.0
    foreach {stack file} $files {
        set result [extract_with $stack $file $parameters]
        set elements [expr {max($elements, [dict get $result elements])}]
        set seconds [expr {max($seconds, [dict get $result seconds])}]
        foreach pair [dict get $result pairs] finest_pair [dict get $reference $stack $file] {
            set change [expr {abs([lindex $pair 2] / [lindex $finest_pair 2] - 1) * 100}]
            set largest [expr {max($largest, $change)}]
        }
    }
    puts [format "%-16s %10d %12.3f %14.3f" $parameters $elements $seconds $largest]
    lappend rows [list $parameters $elements $largest]
}
set chosen [tune_pick $rows $limit_pct]

puts ""
if {$chosen eq ""} {
    puts "no candidate is within $limit_pct % of $finest"
    exit 1
}
puts "chosen: panels_across [lindex $chosen 0], grading [lindex $chosen 1], largest_fraction [lindex $chosen 2]"
puts "fewest elements among the sets within $limit_pct % of the finest set $finest on every tuning pair (the seconds column is shown, not used)"
