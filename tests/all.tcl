# runs every tests/*.test file (or every *.test file of FOLDER) in its own
# tclsh and ends with "N passed, N failed"
# usage: tclsh tests/all.tcl ?FOLDER?
if {[llength $argv] > 1} {
    puts stderr "usage: tclsh tests/all.tcl ?FOLDER?"
    exit 2
}
set folder [file dirname [file normalize [info script]]]
if {[llength $argv]} {
    set folder [file normalize [lindex $argv 0]]
}

# the counts of a file's tcltest summary line, or an empty list
proc summary {output} {
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output \
            -> total pass skip fail]} {
        return {}
    }
    return [list $total $pass $skip $fail]
}
set passed 0
set failed 0
set misses {}
set broken {}

set files [lsort [glob -nocomplain -directory $folder *.test]]
if {![llength $files]} {
    puts "error: no *.test file in $folder"
    puts "0 passed, 1 failed"
    exit 1
}
foreach file $files {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    set counts [summary $output]
    if {![llength $counts]} {
        lappend broken "$name: no tcltest summary (the file crashed or did not run)"
        incr failed
        continue
    }
    lassign $counts total pass skip fail
    incr passed $pass
    incr failed $fail
    set block ""
    regexp {Number of tests skipped for each constraint:\n((?:[ \t]+\d+[ \t]+\S+\n?)*)} $output -> block
    foreach {line count constraint} [regexp -all -inline -line {^\s+(\d+)\s+(\S+)\s*$} $block] {
        if {$constraint eq "knownMiss"} {
            foreach {line test} [regexp -all -inline -line {^\+\+\+\+ (\S+) SKIPPED: knownMiss} $output] {
                lappend misses "$name: $test"
            }
        } else {
            lappend broken "$name: $count test(s) skipped by constraint $constraint"
            incr failed $count
        }
    }
    if {$status && $fail == 0} {
        lappend broken "$name: exited with an error after its summary"
        incr failed
    }
}

# each listed miss runs alone; it must still fail, since a miss that passes must
# come off the list (tests/setup.tcl and signoff/pending)
foreach line $misses {
    lassign [split $line :] name test
    set test [string trim $test]
    set env(UBIETY_MISSES) 1
    set env(UBIETY_MISS_NAMES) $test
    catch {exec [info nameofexecutable] [file join $folder $name] 2>@1} output
    unset env(UBIETY_MISSES) env(UBIETY_MISS_NAMES)
    lassign [summary $output] total pass skip fail
    if {$total eq "" || $pass + $fail != 1} {
        lappend broken "$name: listed miss $test did not run alone"
        incr failed
    } elseif {$fail == 1} {
        puts "listed miss: $name: $test, run and still failing"
        if {[regexp -- {---- Result was:\n([^\n]*)} $output -> result]} {
            puts "    result: $result"
        }
    } else {
        lappend broken "$name: listed miss $test now passes; take it off the list"
        incr failed
    }
}
foreach line $broken {
    puts "error: $line"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
