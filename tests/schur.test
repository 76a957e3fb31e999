source [file join [file dirname [info script]] setup.tcl]
package require ubiety
source [file join $::root scripts schur_measure.tcl]

proc message {script} {
    if {![catch {uplevel 1 $script} result]} {
        return "no error: $result"
    }
    return $result
}

# two contacts and the reference, with the direct resistance of a and b given
proc made_result {direct_ab args} {
    dict create contacts {a b} reference reference short_circuit {100.0 200.0} pairs [concat [list \
        [list a b 300.0 $direct_ab] \
        {a reference 150.0 400.0} \
        {b reference 250.0 500.0}] $args]
}

proc figures_of {shorts} {
    dict create short $shorts
}

# largest change

test schur-1.1 {largest change, the larger one first} -body {
    schur_largest_change {100 200} {110 201}
} -result 0.10000000000000009

test schur-1.2 {largest change, the larger one last} -body {
    schur_largest_change {200 100} {201 110}
} -result 0.10000000000000009

test schur-1.3 {a fall counts by its size} -body {
    list [schur_largest_change {100 100} {80 115}] [schur_largest_change {100 100} {115 80}]
} -result {0.19999999999999996 0.19999999999999996}

test schur-1.4 {a resistor dropped against a finite reference is an infinite change} -body {
    schur_largest_change {100 100} {Inf 101}
} -result Inf

test schur-1.5 {a missing value fails} -body {
    message {schur_largest_change {100 100} {101}}
} -result {schur_largest_change: 1 values against 2 references}

test schur-1.6 {a garbled value fails, after an infinite one too} -body {
    list [message {schur_largest_change {100} {1o1}}] [message {schur_largest_change {100 100} {Inf NaN}}]
} -result {{schur_largest_change: value "1o1" is not a number} {schur_largest_change: value "NaN" is not a number}}

test schur-1.7 {a zero or infinite reference fails} -body {
    list [message {schur_largest_change {0} {1}}] [message {schur_largest_change {Inf} {1}}]
} -result {{schur_largest_change: reference 0.0 is not a finite non-zero number} {schur_largest_change: reference Inf is not a finite non-zero number}}

test schur-1.8 {no value fails} -body {
    message {schur_largest_change {} {}}
} -result {schur_largest_change: no value}

test schur-1.9 {changes of the same contacts, whatever the order of the dicts} -body {
    schur_change_of short [figures_of {a 100.0 b 200.0}] [figures_of {b 202.0 a 99.0}]
} -result 0.010000000000000009

test schur-1.10 {changes of different contacts fail} -body {
    message {schur_change_of short [figures_of {a 100.0 b 200.0}] [figures_of {a 100.0 c 200.0}]}
} -result {schur_change_of: the short figures of the two networks are not of the same contacts}

# least band within the limit

test schur-2.1 {least band within the limit, bands in increasing order} -body {
    schur_band_within {{1 0.2} {2 0.005} {3 0.001}} 0.01
} -result 2

test schur-2.2 {least band within the limit, bands in decreasing order} -body {
    schur_band_within {{3 0.001} {2 0.005} {1 0.2}} 0.01
} -result 2

test schur-2.3 {a band out of the limit above a narrower one that is in} -body {
    schur_band_within {{1 0.001} {2 0.02} {3 0.001}} 0.01
} -result 3

test schur-2.4 {exactly at the limit is out, just under it is in} -body {
    list [schur_band_within {{1 0.01} {2 0}} 0.01] [schur_band_within {{1 0.00999} {2 0}} 0.01]
} -result {2 1}

test schur-2.5 {the widest band out of the limit gives no band} -body {
    schur_band_within {{1 0.001} {2 Inf}} 0.01
} -result {}

test schur-2.6 {a garbled or missing change and a band under 1 fail} -body {
    list [message {schur_band_within {{1 x}} 0.01}] [message {schur_band_within {{1}} 0.01}] \
        [message {schur_band_within {{0 0.1}} 0.01}] [message {schur_band_within {} 0.01}]
} -result {{schur_band_within: change of band 1 "x" is not a number} {schur_band_within: row "1" is not {band change}} {schur_band_within: band "0" is not a positive integer} {schur_band_within: no band}}

# figures of a result

test schur-3.1 {figures of a result, the direct resistance in both orders} -body {
    set figures [schur_figures [made_result 600.0]]
    list [dict get $figures inf] [dict get $figures short] [schur_direct $figures a b] [schur_direct $figures b a] \
        [dict get $figures two_terminal {a reference}]
} -result {{a 400.0 b 500.0} {a 100.0 b 200.0} 600.0 600.0 150.0}

test schur-3.2 {a dropped resistor is an infinite direct resistance} -body {
    schur_direct [schur_figures [made_result Inf]] b a
} -result Inf

test schur-3.3 {a missing key, pair or short-circuit resistance fails} -body {
    list [message {schur_figures [dict remove [made_result 600.0] short_circuit]}] \
        [message {schur_figures [dict replace [made_result 600.0] pairs [lrange [dict get [made_result 600.0] pairs] 0 1]]}] \
        [message {schur_figures [dict replace [made_result 600.0] short_circuit 100.0]}] \
        [message {schur_direct [schur_figures [made_result 600.0]] a c}]
} -result {{schur_figures: the result has no short_circuit} {schur_figures: 2 pairs, expected 3 for 2 contacts and the reference} {schur_figures: 1 short-circuit resistances for 2 contacts} {schur_direct: no pair a-c}}

test schur-3.4 {a garbled value or pair fails} -body {
    list [message {schur_figures [made_result abc]}] \
        [message {schur_figures [dict replace [made_result 600.0] short_circuit {100.0 -1}]}] \
        [message {schur_figures [dict replace [made_result 600.0] pairs {{a b 300.0} {a reference 150.0 400.0} {b reference 250.0 500.0}}]}] \
        [message {schur_figures [dict replace [made_result 600.0] pairs {{b a 300.0 600.0} {a reference 150.0 400.0} {b reference 250.0 500.0}}]}]
} -result {{schur_figures: direct resistance of a-b "abc" is not a number} {schur_figures: R_is of b -1 is not positive} {schur_figures: pair "a b 300.0" is not {from to two_terminal direct}} {schur_figures: pair b-a is not a pair of the contacts in order}}

# resistors and tables

test schur-4.1 {resistors are the non-zero entries above the diagonal} -body {
    schur_resistors {3 -1 0 -1 3 -2 0 -2 2}
} -result 2

test schur-4.2 {a matrix that is not square or holds a garbled entry fails} -body {
    list [message {schur_resistors {1 2 3}}] [message {schur_resistors {1 x 0 1}}]
} -result {{schur_resistors: 3 values are not a square matrix} {schur_resistors: entry 0 1 "x" is not a number}}

test schur-4.3 {resistances in kilohm, infinity as a symbol, and a short row fails} -body {
    list [schur_kilohm 12345.6] [schur_kilohm Inf] [message {schur_table t {a b} {{1}}}]
} -result {12.3 {:math:`\infty`} {schur_table: row "1" has 1 cells for 2 columns}}

# Table 1 of the paper: R_is hardly moves down to a band of two contacts.
# The run of the study had R_1s +0.29 % and R_2s -0.76 % at b = 2 on this
# stack. Counted in elements the band puts R_1s at 0.39 to 0.44 of exact, and
# without the overlap inverses R_2s falls to about 0.55 of exact.

test schur-5.1 {R_1s and R_2s at band 2 within 2 % of the full network on epi15_5um_b0p05_open} -body {
    set stack [::ubiety::define_stack [file join $::root stacks epi15_5um_b0p05_open.stack]]
    set geometry [case_file schur table1_five.geom]
    set out [file join $::root build tests schur]
    set full [::ubiety::result [::ubiety::extract_substrate -stack $stack -geometry $geometry -out $out]]
    set reduced [::ubiety::result [::ubiety::reduce_substrate -stack $stack -geometry $geometry -band 2 -out $out]]
    set changes {}
    foreach exact [lrange [dict get $full short_circuit] 0 1] banded [lrange [dict get $reduced short_circuit] 0 1] {
        set change [expr {$banded / $exact - 1}]
        lappend changes [expr {abs($change) < 0.02 ? "ok" : [format "%.2f %%" [expr {$change * 100}]]}]
    }
    list [dict get $reduced band] [dict get $reduced scanline] $changes
} -result {2 {c1 c2 c3 c4 c5} {ok ok}}

cleanupTests
