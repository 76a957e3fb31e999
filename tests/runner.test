# tests of the test runner tests/all.tcl on small test files written here
source [file join [file dirname [file normalize [info script]]] setup.tcl]

# writes test files into a fresh folder and runs tests/all.tcl on it;
# gives the exit status and the runner's last lines
proc run_files {label files} {
    set folder [file join $::root build tests [pid] $label]
    file delete -force $folder
    file mkdir $folder
    foreach {name body} $files {
        set channel [open [file join $folder $name] w]
        puts $channel "source [list [file join $::root tests setup.tcl]]"
        puts $channel $body
        puts $channel cleanupTests
        close $channel
    }
    set status [catch {exec [info nameofexecutable] [file join $::root tests all.tcl] $folder 2>@1} output]
    set lines {}
    foreach line [split $output \n] {
        if {[regexp {^(listed miss|    result|error|\d+ passed)} $line]} {
            lappend lines $line
        }
    }
    return [list $status $lines]
}

test runner-1 {a listed miss that still fails is run, printed and does not fail} -body {
    run_files miss_fails {a.test {
        test f-1 {passes} -body {expr {1}} -result 1
        test f-2 {a listed miss} -constraints knownMiss -body {expr {2}} -result 3
    }}
} -result {0 {{listed miss: a.test: f-2, run and still failing} {    result: 2} {1 passed, 0 failed}}}

test runner-2 {a listed miss that now passes fails the run} -body {
    run_files miss_passes {a.test {
        test f-1 {passes} -body {expr {1}} -result 1
        test f-2 {a listed miss} -constraints knownMiss -body {expr {2}} -result 2
    }}
} -result {1 {{error: a.test: listed miss f-2 now passes; take it off the list} {1 passed, 1 failed}}}

test runner-3 {a file that crashes before its summary fails the run} -body {
    run_files crash {a.test {
        test f-1 {passes} -body {expr {1}} -result 1
        error "garbled test file"
    } b.test {
        test g-1 {passes} -body {expr {1}} -result 1
    }}
} -result {1 {{error: a.test: no tcltest summary (the file crashed or did not run)} {1 passed, 1 failed}}}

test runner-4 {a test skipped by any other constraint fails the run} -body {
    run_files skipped {a.test {
        testConstraint slowOnly 0
        test f-1 {passes} -body {expr {1}} -result 1
        test f-2 {skipped} -constraints slowOnly -body {expr {1}} -result 1
    }}
} -result {1 {{error: a.test: 1 test(s) skipped by constraint slowOnly} {1 passed, 1 failed}}}

test runner-5 {a failing test fails the run, in either file order} -body {
    list [run_files fail_first {a.test {
        test f-1 {fails} -body {expr {1}} -result 2
    } b.test {
        test g-1 {passes} -body {expr {1}} -result 1
    }}] [run_files fail_last {a.test {
        test f-1 {passes} -body {expr {1}} -result 1
    } b.test {
        test g-1 {fails} -body {expr {1}} -result 2
    }}]
} -result {{1 {{1 passed, 1 failed}}} {1 {{1 passed, 1 failed}}}}

test runner-6 {a folder with no test file fails the run} -body {
    run_files empty {}
} -result {1 {{error: no *.test file in *empty} {0 passed, 1 failed}}} -match glob

cleanupTests
