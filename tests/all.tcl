# runs every tests/*.test file in its own tclsh and ends with "N passed, N failed"
set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set misses {}
set broken {}

foreach file [lsort [glob -directory $folder *.test]] {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken "$name: no tcltest summary (the file crashed or did not run)"
        incr failed
        continue
    }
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

foreach line $misses {
    puts "listed miss: $line"
}
foreach line $broken {
    puts "error: $line"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
