# The kernel's approximate inverse on a band of groups, its band_residual,
# the banded network against the exact one, and the Cholesky solve through
# LAPACK against Eigen's own.
source [file join [file dirname [info script]] setup.tcl]

proc refusal {script} {
    if {![catch {uplevel 1 $script} message]} {
        return accepted
    }
    return $message
}

proc relative_error {value reference} {
    expr {abs($value / $reference - 1.0)}
}

# a symmetric positive definite matrix of size rows, every entry different
proc test_matrix {size} {
    set values {}
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j < $size} {incr j} {
            if {$i == $j} {
                lappend values [expr {$size + 1.0 + 0.1 * $i}]
            } else {
                lappend values [expr {1.0 / (1.0 + abs($i - $j)) + 0.01 * ($i + $j)}]
            }
        }
    }
    return $values
}

proc largest_difference {a b} {
    set largest 0.0
    foreach x $a y $b {
        set largest [expr {max($largest, abs($x - $y))}]
    }
    return $largest
}

# a small network in the kernel at a coarse discretisation
proc network {bottom contacts} {
    set substrate [::ubiety_kernel::Substrate]
    switch -- $bottom {
        open { $substrate set_stack {5} {20 3.5} open }
        backside { $substrate set_stack {7 293} {15 0.05} backside }
        insulating { $substrate set_stack {7 3} {20 1} insulating }
    }
    $substrate set_discretisation 6 2.0 0.5
    $substrate set_bottom_discretisation 0.8 3.0 4.0 0.5
    foreach contact $contacts {
        $substrate add_contact {*}$contact
    }
    return $substrate
}

proc pair_values {substrate} {
    set count [$substrate contact_count]
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j <= $count} {incr j} {
            lappend values [$substrate two_terminal $i $j]
        }
    }
    return $values
}

# five 1 x 10 um strips 1 um apart, given out of scanline order
set strips {{e 8 0 9 10} {a 0 0 1 10} {b 2 0 3 10} {c 4 0 5 10} {d 6 0 7 10}}

# 3 x 3, groups {0 1 2}, band 2: Q = inv(A[0:1]) + inv(A[1:2]) - 1 / A_11
# worked out in closed form, zero between groups 0 and 2
test band-1.1 {the approximate inverse of a 3 x 3 matrix against a hand calculation} -body {
    set matrix {2 1 0.5 1 3 1 0.5 1 4}
    set inverse [::ubiety_kernel::approximate_inverse $matrix {0 1 2} 2]
    set expected [list 0.6 -0.2 0.0 -0.2 [expr {0.4 + 4.0 / 11 - 1.0 / 3}] [expr {-1.0 / 11}] \
        0.0 [expr {-1.0 / 11}] [expr {3.0 / 11}]]
    list [expr {[largest_difference $inverse $expected] < 1e-14}] [lindex $inverse 2] [lindex $inverse 6]
} -result {1 0.0 0.0}

test band-1.2 {a band of every group is the exact inverse} -body {
    set matrix [test_matrix 8]
    set groups {0 0 1 1 1 2 3 3}
    set inverse [::ubiety_kernel::approximate_inverse $matrix $groups 4]
    set identity {}
    for {set i 0} {$i < 8} {incr i} {
        for {set j 0} {$j < 8} {incr j} {
            lappend identity [expr {$i == $j ? 1.0 : 0.0}]
        }
    }
    set exact [::ubiety_kernel::cholesky_solve $matrix $identity 8 lapack]
    expr {[largest_difference $inverse $exact] < 1e-12}
} -result 1

test band-1.3 {the inverse of the approximate inverse reproduces the band, shared rows included} -body {
    set matrix [test_matrix 9]
    set results {}
    foreach {groups band} {{0 0 1 1 2 2 3 3 4} 2 {0 0 1 1 2 2 3 3 4} 3 {0 0 -1 1 1 2 2 -1 3} 2} {
        set inverse [::ubiety_kernel::approximate_inverse $matrix $groups $band]
        lappend results [expr {[::ubiety_kernel::band_residual_of $matrix $inverse $groups $band] < 1e-13}]
    }
    set results
} -result {1 1 1}

# an inverse scaled by 1 + e gives back the matrix over 1 + e, so the residual
# is e / (1 + e) on the diagonal
test band-1.4 {band_residual of a scaled inverse just under and just over 1e-8} -body {
    set matrix [test_matrix 6]
    set groups {0 1 2 3 4 5}
    set inverse [::ubiety_kernel::approximate_inverse $matrix $groups 3]
    set results {}
    foreach scale {0.99e-8 1.01e-8} {
        set scaled {}
        foreach value $inverse {
            lappend scaled [expr {$value * (1.0 + $scale)}]
        }
        set residual [::ubiety_kernel::band_residual_of $matrix $scaled $groups 3]
        lappend results [expr {$residual > 1e-8}] [expr {[relative_error $residual [expr {$scale / (1.0 + $scale)}]] < 1e-6}]
    }
    set results
} -result {0 1 1 1}

# the sum of the windows' inverses alone, with no overlap subtracted
test band-1.5 {windows without their overlaps leave a residual of order one} -body {
    set matrix [test_matrix 6]
    set groups {0 1 2 3 4 5}
    set whole [::ubiety_kernel::approximate_inverse $matrix $groups 2]
    set windows {}
    foreach value $whole {
        lappend windows 0.0
    }
    for {set k 0} {$k < 5} {incr k} {
        set window [list [lindex $matrix [expr {$k * 6 + $k}]] [lindex $matrix [expr {$k * 6 + $k + 1}]] \
            [lindex $matrix [expr {($k + 1) * 6 + $k}]] [lindex $matrix [expr {($k + 1) * 6 + $k + 1}]]]
        set part [::ubiety_kernel::approximate_inverse $window {0 1} 2]
        foreach {r c} {0 0 0 1 1 0 1 1} value $part {
            set index [expr {($k + $r) * 6 + $k + $c}]
            lset windows $index [expr {[lindex $windows $index] + $value}]
        }
    }
    expr {[::ubiety_kernel::band_residual_of $matrix $windows $groups 2] > 0.1}
} -result 1

test band-1.6 {garbled groups, a band out of range and a matrix that is not square are refused} -body {
    set matrix [test_matrix 4]
    list [refusal {::ubiety_kernel::approximate_inverse $matrix {0 2 2 3} 1}] \
        [refusal {::ubiety_kernel::approximate_inverse $matrix {0 1 0 2} 1}] \
        [refusal {::ubiety_kernel::approximate_inverse $matrix {0 1 2} 1}] \
        [refusal {::ubiety_kernel::approximate_inverse $matrix {0 1 2 3} 0}] \
        [refusal {::ubiety_kernel::approximate_inverse $matrix {0 1 2 3} 5}] \
        [refusal {::ubiety_kernel::approximate_inverse [lrange $matrix 0 14] {0 1 2 3} 2}] \
        [refusal {::ubiety_kernel::approximate_inverse $matrix {-1 -1 -1 -1} 1}] \
        [refusal {::ubiety_kernel::band_residual_of $matrix [lrange $matrix 0 8] {0 1 2 3} 2}]
} -result {{row 1 has group 2: groups must run from 0 up without a gap, or be -1 for a shared row} {row 2 has group 0: groups must run from 0 up without a gap, or be -1 for a shared row} {approximate_inverse: 3 groups for 4 rows} {band 0 is out of range: 1 to 4 groups} {band 5 is out of range: 1 to 4 groups} {approximate_inverse: 15 values do not make a square matrix} {no group: every row is shared} {band_residual_of: a matrix of 4 rows, an inverse of 3 and 4 groups}}

test band-2.1 {the Cholesky solve through LAPACK against Eigen's own LLT} -body {
    set matrix [test_matrix 7]
    set rhs {}
    for {set i 0} {$i < 14} {incr i} {
        lappend rhs [expr {sin($i + 1.0)}]
    }
    set lapack [::ubiety_kernel::cholesky_solve $matrix $rhs 2 lapack]
    set eigen [::ubiety_kernel::cholesky_solve $matrix $rhs 2 eigen]
    list [expr {[largest_difference $lapack $eigen] < 1e-12}] \
        [refusal {::ubiety_kernel::cholesky_solve $matrix $rhs 2 gauss}] \
        [refusal {::ubiety_kernel::cholesky_solve {1 2 2 1} {1 1} 1 lapack}] \
        [refusal {::ubiety_kernel::cholesky_solve $matrix $rhs 3 lapack}]
} -result {1 {cholesky_solve: unknown method gauss, expected lapack or eigen} {cholesky_solve: the matrix is not positive definite, its Cholesky factorisation failed at row 2} {cholesky_solve: 14 right-hand values for 7 rows and 3 columns}}

# the exact network's admittance, from the LAPACK solve, against the panel
# matrix solved by Eigen's LLT and grouped here
test band-2.2 {the exact network through LAPACK against Eigen's LLT on a small case} -body {
    set substrate [network open {{a 0 0 1 4} {b 3 0 4 4}}]
    $substrate extract
    set count [$substrate element_count]
    set incidence {}
    foreach {x1 y1 x2 y2 contact} [$substrate elements] {
        lappend incidence [expr {$contact == 0 ? 1.0 : 0.0}] [expr {$contact == 1 ? 1.0 : 0.0}]
    }
    set spread [::ubiety_kernel::cholesky_solve [$substrate panel_matrix] $incidence 2 eigen]
    set grouped {0.0 0.0 0.0 0.0}
    set row 0
    foreach {x1 y1 x2 y2 contact} [$substrate elements] {
        foreach column {0 1} {
            set index [expr {$contact * 2 + $column}]
            lset grouped $index [expr {[lindex $grouped $index] + [lindex $spread [expr {$row * 2 + $column}]]}]
        }
        incr row
    }
    set admittance [$substrate admittance]
    rename $substrate ""
    set largest 0.0
    foreach {i j} {0 0 0 1 1 0 1 1} {
        set value [lindex $admittance [expr {$i * 3 + $j}]]
        set largest [expr {max($largest, [relative_error $value [lindex $grouped [expr {$i * 2 + $j}]]])}]
    }
    expr {$largest < 1e-12}
} -result 1

test band-3.1 {a band of every contact is the exact network, on each kind of bottom} -body {
    set results {}
    foreach bottom {open insulating backside} {
        set exact [network $bottom $::strips]
        $exact extract
        set reduced [network $bottom $::strips]
        $reduced reduce 5
        set largest 0.0
        foreach x [pair_values $exact] y [pair_values $reduced] {
            set largest [expr {max($largest, [relative_error $y $x])}]
        }
        lappend results $bottom [expr {$largest < 1e-10}] [$reduced band] [$exact band] [$reduced scanline]
        rename $exact ""
        rename $reduced ""
    }
    set results
} -result {open 1 5 0 {1 2 3 4 0} insulating 1 5 0 {1 2 3 4 0} backside 1 5 0 {1 2 3 4 0}}

# a band of 1 leaves each contact joined to the reference alone
test band-3.2 {a band of one contact: no resistor between contacts, R_inf equal to R_s} -body {
    set results {}
    foreach bottom {open insulating backside} {
        set substrate [network $bottom $::strips]
        $substrate reduce 1
        set count [$substrate contact_count]
        set largest 0.0
        for {set i 0} {$i < $count} {incr i} {
            set largest [expr {max($largest, [relative_error [$substrate direct $i $count] [$substrate short_circuit $i]])}]
        }
        lappend results $bottom [$substrate resistor_count] [expr {$largest < 1e-12}] [$substrate direct 0 1]
        rename $substrate ""
    }
    set results
} -result {open 5 1 Inf insulating 5 1 Inf backside 5 1 Inf}

# contacts 1 and 4 of the scanline are three apart, so a band of 3 leaves them
# unjoined and keeps 1 and 3
test band-3.3 {a band between 1 and N: direct resistors inside the band alone, residual within 1e-8} -body {
    set substrate [network backside $::strips]
    $substrate reduce 3
    set results [list [$substrate resistor_count] [$substrate direct 1 4] [expr {[$substrate direct 1 3] < Inf}] \
        [$substrate band_checked] [expr {[$substrate band_residual] < 1e-12}]]
    rename $substrate ""
    set results
} -result {12 Inf 1 1 1}

test band-3.4 {refusals of the banded path} -body {
    set results {}
    foreach script {
        {$substrate reduce 0}
        {$substrate reduce 6}
        {$substrate set_die -5 -5 20 20; $substrate reduce 2}
    } {
        set substrate [network insulating $::strips]
        lappend results [refusal $script]
        rename $substrate ""
    }
    set results
} -result {{band 0 is out of range: 1 to 5 contacts} {band 6 is out of range: 1 to 5 contacts} {the banded network takes no die walls yet; extract gives the exact network with them}}

test band-3.5 {the banded network writes F and Y and no P, and keeps no panel matrix} -body {
    set substrate [network open $::strips]
    $substrate reduce 2
    set prefix [file join $::root build tests [pid] banded]
    file mkdir [file dirname $prefix]
    file delete $prefix.P $prefix.F $prefix.Y
    $substrate write_matrices $prefix
    set results [list [file exists $prefix.P] [file exists $prefix.F] [file exists $prefix.Y] \
        [refusal {$substrate panel_matrix}]]
    rename $substrate ""
    set results
} -result {0 1 1 {panel_matrix: the banded network keeps no whole panel matrix}}

# the two ways round differ by rounding alone, up to 6e-13 on the backside,
# whose conductances to the backside are far larger than between contacts
test band-3.6 {every two-terminal resistance from one inverse against each pair on its own} -body {
    set results {}
    foreach bottom {open insulating backside} {
        foreach call {extract {reduce 2}} {
            set substrate [network $bottom $::strips]
            $substrate {*}$call
            set nodes [expr {[$substrate contact_count] + 1}]
            set all [$substrate two_terminals]
            set largest 0.0
            for {set i 0} {$i < $nodes} {incr i} {
                for {set j 0} {$j < $nodes} {incr j} {
                    set value [lindex $all [expr {$i * $nodes + $j}]]
                    if {$i == $j} {
                        set largest [expr {max($largest, abs($value))}]
                    } else {
                        set largest [expr {max($largest, [relative_error $value [$substrate two_terminal $i $j]])}]
                    }
                }
            }
            lappend results [expr {$largest < 1e-10}]
            rename $substrate ""
        }
    }
    set results
} -result {1 1 1 1 1 1}

# the centre of the second contact's area comes out as 0.8499999999999999 um
test band-3.7 {a column of contacts whose centres differ by rounding keeps its order along y} -body {
    set substrate [network open {{a 0.7 0 1.0 1} {b 0.7 2 1.0 3} {c 0.7 4 1.0 5} {d 0.7 6 1.0 7} {e 0.7 8 1.0 9}}]
    $substrate reduce 2
    set order [$substrate scanline]
    rename $substrate ""
    set order
} -result {0 1 2 3 4}

# a window takes its newest group first, so rows 3 and then 2 of the matrix,
# and the factor fails at the second
test band-3.8 {a window that is not positive definite is named by its groups and the matrix row} -body {
    refusal {::ubiety_kernel::approximate_inverse {1 0 0 0 1 2 0 2 1} {0 1 2} 2}
} -result {the window of groups 1 to 2 is not positive definite, its Cholesky factorisation failed at row 2 of the matrix}

# 4,000 one-micron squares of 16 elements each: past the check's 4,000
# elements nothing of the whole size is formed
test band-3.9 {a row of 64,000 elements reduces without the check and within 1 GB} -body {
    set substrate [::ubiety_kernel::Substrate]
    $substrate set_stack {5} {20 3.5} open
    $substrate set_discretisation 4 1.0 1.0
    for {set i 0} {$i < 4000} {incr i} {
        $substrate add_contact c$i [expr {2.0 * $i}] 0 [expr {2.0 * $i + 1.0}] 1
    }
    $substrate reduce 4
    set results [list [$substrate element_count] [$substrate window_elements] [$substrate band_checked]]
    rename $substrate ""
    set channel [open /proc/self/status r]
    regexp -line {^VmHWM:\s+(\d+) kB$} [read $channel] -> peak
    close $channel
    lappend results [expr {$peak < 1048576}]
} -result {64000 64 0 1}

# on a single layer the window's fill has no image series to size, so the
# banded Y must be F^T Q F of the exact path's own P with Q from
# approximate_inverse; this holds the entries that a window takes over from
# the one before it
test band-3.10 {the banded Y against F^T Q F of the exact panel matrix} -body {
    set ordered {{a 0 0 1 10} {b 2 0 3 10} {c 4 0 5 10} {d 6 0 7 10} {e 8 0 9 10}}
    set results {}
    foreach band {2 3} {
        set exact [::ubiety_kernel::Substrate]
        $exact set_stack {} {15} open
        $exact set_discretisation 6 2.0 0.5
        foreach contact $ordered {
            $exact add_contact {*}$contact
        }
        $exact extract
        set groups {}
        foreach {x1 y1 x2 y2 contact} [$exact elements] {
            lappend groups $contact
        }
        set q [::ubiety_kernel::approximate_inverse [$exact panel_matrix] $groups $band]
        rename $exact ""
        set size [llength $groups]
        set grouped [lrepeat 25 0.0]
        set index 0
        foreach value $q {
            set cell [expr {[lindex $groups [expr {$index / $size}]] * 5 + [lindex $groups [expr {$index % $size}]]}]
            lset grouped $cell [expr {[lindex $grouped $cell] + $value}]
            incr index
        }

        set banded [::ubiety_kernel::Substrate]
        $banded set_stack {} {15} open
        $banded set_discretisation 6 2.0 0.5
        foreach contact $ordered {
            $banded add_contact {*}$contact
        }
        $banded reduce $band
        set admittance [$banded admittance]
        rename $banded ""
        set largest 0.0
        set difference 0.0
        for {set i 0} {$i < 5} {incr i} {
            for {set j 0} {$j < 5} {incr j} {
                set value [lindex $admittance [expr {$i * 6 + $j}]]
                set largest [expr {max($largest, abs($value))}]
                set difference [expr {max($difference, abs($value - [lindex $grouped [expr {$i * 5 + $j}]]))}]
            }
        }
        lappend results [expr {$difference / $largest < 1e-12}]
    }
    set results
} -result {1 1}

cleanupTests
