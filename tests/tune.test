# tests of the tuning run's choice (scripts/tune_pick.tcl)
source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $::root scripts tune_pick.tcl]

# the error message of a script that must fail
proc message {script} {
    if {![catch {uplevel 1 $script} result]} {
        return "no error: $result"
    }
    return $result
}

test tune-1 {fewest elements within the limit, fewer first} -body {
    tune_pick {{a 900 0.2} {b 1200 0.1}} 0.5
} -result a

test tune-2 {fewest elements within the limit, fewer last} -body {
    tune_pick {{b 1200 0.1} {a 900 0.2}} 0.5
} -result a

test tune-3 {a change just past the limit is out} -body {
    tune_pick {{a 900 0.5001} {b 1200 0.1}} 0.5
} -result b

test tune-4 {a change just under the limit is in} -body {
    tune_pick {{a 900 0.4999} {b 1200 0.1}} 0.5
} -result a

test tune-5 {equal element counts: the smaller change wins, in both orders} -body {
    list [tune_pick {{a 900 0.3} {b 900 0.2}} 0.5] [tune_pick {{b 900 0.2} {a 900 0.3}} 0.5]
} -result {b b}

test tune-6 {nothing within the limit gives no choice} -body {
    tune_pick {{a 900 0.7} {b 1200 0.6}} 0.5
} -result {}

test tune-7 {a garbled change fails} -body {
    message {tune_pick {{a 900 nan}} 0.5}
} -result {tune_pick: change 'nan' of a is not a number}

test tune-8 {a missing element count fails} -body {
    message {tune_pick {{a 0.2}} 0.5}
} -result {tune_pick: row 'a 0.2' is not {parameters elements largest}}

test tune-9 {a missing limit fails} -body {
    message {tune_pick {{a 900 0.2}} {}}
} -result {tune_pick: limit must be a positive number, not ''}

cleanupTests
