# Rings of wall images of a die, the far tables of images past the lateral
# distance of the image series, and errors inside the parallel fill loops.
source [file join [file dirname [info script]] setup.tcl]

# channel20 (tests/cases/die/channel20.geom) in the kernel at the package's
# discretisation: a die 20 um wide, two 10 x 20 um contacts 210 um apart
proc channel {tolerance limit} {
    set substrate [::ubiety_kernel::Substrate]
    $substrate set_stack {22 278} {20 3.5} insulating
    $substrate set_discretisation 16 2.0 0.5
    $substrate set_bottom_discretisation 0.8 3.0 4.0 0.5
    $substrate add_contact c1 -115 -10 -105 10
    $substrate add_contact c2 105 -10 115 10
    $substrate set_die -130 -10 130 10
    $substrate set_wall_rings $tolerance $limit
    return $substrate
}

proc relative_error {value reference} {
    expr {abs($value / $reference - 1.0)}
}

test walls-1.1 {the ring limit reached fails with the count} -body {
    set substrate [channel 1e-3 5]
    set code [catch {$substrate extract} message]
    rename $substrate ""
    list $code [string match "the wall images do not converge within the limit of 5 rings: the last ring changed a pair's resistance by * and the estimated remainder is *, over the tolerance of 0.001" $message]
} -result {1 1}

# The tolerance 0.1 stops after ring 5, the first with an estimate; its
# remainder, given as the tolerance, stops there too, and one just under goes on.
test walls-1.2 {the ring tolerance just over and just under the remainder of a ring} -body {
    set substrate [channel 0.1 100]
    $substrate extract
    set rings [$substrate wall_rings]
    set remainder [$substrate ring_remainder]
    rename $substrate ""
    set at [channel $remainder 100]
    $at extract
    set under [channel [expr {$remainder * (1.0 - 1e-6)}] 100]
    $under extract
    set result [list $rings [$at wall_rings] [expr {[$under wall_rings] > 5}] [expr {$remainder > 1e-3}]]
    rename $at ""
    rename $under ""
    set result
} -result {5 5 1 1}

# channel20 has 582 elements: ring 2 brings the image evaluations to 582^2 25
# and ring 3 to 582^2 49, so a limit of 582^2 25 stops before ring 3 and one
# just under it before ring 2.
test walls-1.11 {the image evaluations of the rings just at and just under a ring} -body {
    set messages {}
    foreach evaluations [list [expr {582.0 * 582.0 * 25.0}] [expr {582.0 * 582.0 * 25.0 - 1.0}]] {
        set substrate [channel 1e-3 100]
        $substrate set_wall_rings 1e-3 100 $evaluations
        catch {$substrate extract} message
        lappend messages [regexp -inline {at ring \d+ for \d+ elements} $message]
        rename $substrate ""
    }
    set messages
} -result {{{at ring 3 for 582 elements}} {{at ring 2 for 582 elements}}}

test walls-1.3 {the ring tolerance and limit are checked} -body {
    set substrate [::ubiety_kernel::Substrate]
    set messages {}
    foreach arguments {{0 10} {-1e-3 10} {0.2 10} {abc 10} {1e-3 4} {1e-3 1001} {1e-3 10 0.5} {1e-3 10 inf}} {
        catch {$substrate set_wall_rings {*}$arguments} message
        if {[string match "Wrong number or type of arguments*" $message]} {
            set message "not a number"
        }
        lappend messages $message
    }
    rename $substrate ""
    join $messages \n
} -result {the wall ring tolerance must lie in (0, 0.1], got 0
the wall ring tolerance must lie in (0, 0.1], got -0.001
the wall ring tolerance must lie in (0, 0.1], got 0.2
not a number
the wall ring limit must lie in 5 to 1000 rings, got 4
the wall ring limit must lie in 5 to 1000 rings, got 1001
the image evaluations of the wall rings must be a number of at least 1, got 0.5
the image evaluations of the wall rings must be a number of at least 1, got inf}

# Three contacts in a narrow die, listed in both orders, give the same rings
# and the same remainder.
test walls-1.4 {the rings of three contacts, whatever their order} -body {
    set results {}
    foreach order {{a b c} {c b a}} {
        set substrate [::ubiety_kernel::Substrate]
        $substrate set_stack {22 278} {20 3.5} insulating
        $substrate set_discretisation 8 1.5 0.5
        $substrate set_bottom_discretisation 0.8 3.0 4.0 0.5
        foreach name $order {
            $substrate add_contact $name {*}[dict get {a {-100 -10 -90 0} b {-20 0 -10 10} c {90 -10 100 10}} $name]
        }
        $substrate set_die -120 -10 120 10
        $substrate set_wall_rings 1e-3 100
        $substrate extract
        lappend results [list [$substrate wall_rings] [$substrate ring_remainder]]
        rename $substrate ""
    }
    list [expr {[lindex $results 0 0] == [lindex $results 1 0]}] \
        [expr {[relative_error [lindex $results 0 1] [lindex $results 1 1]] < 1e-6}] \
        [expr {[lindex $results 0 0] >= 5 && [lindex $results 0 1] <= 1e-3}]
} -result {1 1 1}

# The remainder of a ring sum from its pairs after rings 1 to 5, against the
# rule computed again in Tcl: D = R5 - R3, E = R3 - R1, r = D / E, q = ln(1 / r) /
# ln(5 / 3), remainder max(D 5 / (2 (q - 1)), D r / (1 - r)) / R5.
proc hand_remainder {r1 r3 r5} {
    set last [expr {$r5 - $r3}]
    set before [expr {$r3 - $r1}]
    set ratio [expr {$last / $before}]
    set power [expr {log(1.0 / $ratio) / log(5.0 / 3.0)}]
    set algebraic [expr {abs($last) * 5.0 / (2.0 * ($power - 1.0))}]
    set geometric [expr {abs($last) * $ratio / (1.0 - $ratio)}]
    expr {max($algebraic, $geometric) / abs($r5)}
}

test walls-1.5 {the remainder of a geometric and an algebraic ring sum against the rule in Tcl} -body {
    set geometric {1.5 1.25 1.125 1.0625 1.03125}
    set algebraic [lmap k {1 2 3 4 5} {expr {1.0 + 1.0 / ($k * $k)}}]
    list [relative_error [::ubiety_kernel::ring_sum_remainder $geometric 1] [hand_remainder 1.5 1.125 1.03125]] \
        [relative_error [::ubiety_kernel::ring_sum_remainder $algebraic 1] \
            [hand_remainder [lindex $algebraic 0] [lindex $algebraic 2] [lindex $algebraic 4]]]
} -match glob -result {0.0 0.0}

test walls-1.6 {a change that flips its sign, one that does not shrink, none and too few rings} -body {
    list [expr {[relative_error [::ubiety_kernel::ring_sum_remainder {1.0 2.0 1.1 2.0 1.05} 1] [expr {0.05 / 1.05}]] < 1e-12}] \
        [::ubiety_kernel::ring_sum_remainder {1.0 2.0 1.1 2.0 1.3} 1] \
        [::ubiety_kernel::ring_sum_remainder {1.0 2.0 1.0 2.0 1.2} 1] \
        [::ubiety_kernel::ring_sum_remainder {1.0 2.0 1.2 2.0 1.2} 1] \
        [::ubiety_kernel::ring_sum_remainder {1.0 2.0 1.1 2.0} 1]
} -result {1 Inf Inf 0.0 Inf}

# Two pairs, the slower one first and then last: the larger remainder is kept.
test walls-1.7 {the largest remainder over the pairs in both orders} -body {
    set slow {1.0 1.1 1.15}
    set fast {1.0 1.01 1.011}
    set rings_slow {}
    set rings_fast {}
    set first {}
    set last {}
    foreach k {1 2 3 4 5} {
        set s [expr {$k == 1 ? 1.0 : ($k == 2 ? 9.0 : ($k == 3 ? 1.1 : ($k == 4 ? 9.0 : 1.15)))}]
        set f [expr {$k == 1 ? 1.0 : ($k == 2 ? 9.0 : ($k == 3 ? 1.01 : ($k == 4 ? 9.0 : 1.011)))}]
        lappend first $s $f
        lappend last $f $s
    }
    set expected [hand_remainder 1.0 1.1 1.15]
    list [relative_error [::ubiety_kernel::ring_sum_remainder $first 2] $expected] \
        [relative_error [::ubiety_kernel::ring_sum_remainder $last 2] $expected] \
        [expr {[hand_remainder 1.0 1.01 1.011] < $expected}]
} -result {0.0 0.0 1}

test walls-1.8 {a garbled ring history fails} -body {
    list [catch {::ubiety_kernel::ring_sum_remainder {1 2 3} 2} message] $message \
        [catch {::ubiety_kernel::ring_sum_remainder {} 1} message] $message
} -result {1 {ring_sum_remainder: needs a whole number of rings of 2 pairs, got 3 values} 1 {ring_sum_remainder: needs a whole number of rings of 1 pairs, got 0 values}}

test walls-1.9 {the die of a single contact on an insulating chip keeps one ring} -body {
    set substrate [::ubiety_kernel::Substrate]
    $substrate set_stack {22 278} {20 3.5} insulating
    $substrate set_discretisation 8 1.5 0.5
    $substrate add_contact a -5 -5 5 5
    $substrate set_die -50 -10 50 10
    $substrate extract
    set rings [list [$substrate wall_rings] [$substrate ring_remainder]]
    rename $substrate ""
    set rings
} -result {1 0.0}

# A backside keeps the pair of a contact and the backside, which rings measure.
test walls-1.10 {a single contact over a backside is measured against the backside} -body {
    set substrate [::ubiety_kernel::Substrate]
    $substrate set_stack {7 20} {15 1} backside
    $substrate set_discretisation 8 1.5 0.5
    $substrate add_contact a -5 -5 5 5
    $substrate set_die -15 -10 15 10
    $substrate set_wall_rings 1e-4 100
    $substrate extract
    set result [list [expr {[$substrate wall_rings] >= 5}] [expr {[$substrate ring_remainder] <= 1e-4}]]
    rename $substrate ""
    set result
} -result {1 1}

# The far sum of the image series, its explicit images for a lateral distance L
# and its tail summed term by term at rho past L, against the series sized for
# three times rho, whose tail expansion holds there to about 1e-7 (2026-12-23): a single geometric tail
# (epi7_p0p05) and a tail of several sequences (2 and 5 um layers over a 0.05
# ohm cm bulk).
test walls-2.1 {the far sum against the image series sized past rho} -body {
    set result {}
    foreach {stack distances} {{{7} {15 0.05}} {250.0 1000.0} {{2 5} {10 20 0.05}} {100.0 250.0}} {
        lassign $stack thicknesses resistivities
        set substrate [::ubiety_kernel::Substrate]
        $substrate set_stack $thicknesses $resistivities open
        set lateral 25.0
        foreach rho $distances {
            set explicit 0.0
            foreach {weight depth} [$substrate images $lateral] {
                set explicit [expr {$explicit + $weight / sqrt($rho * $rho + $depth * $depth)}]
            }
            set far [expr {$explicit + [::ubiety_kernel::far_tail $thicknesses $resistivities $lateral $rho 0]}]
            set scale [expr {[lindex $resistivities 0] * 1e4 / (2.0 * 3.14159265358979323846)}]
            set reference [expr {[$substrate green $rho [expr {3.0 * $rho}]] / $scale}]
            lappend result [expr {[relative_error $far $reference] < 1e-6}]
        }
        rename $substrate ""
    }
    set result
} -result {1 1 1 1}

# The table of the far images is read off its grid, in its last interval and
# at its end against the tail summed directly, and refused outside its range.
test walls-2.2 {the far table off its grid, in its last interval and outside} -body {
    set stack {{7} {15 0.05}}
    set from 25.0
    set to 6000.0
    set result {}
    foreach rho [list [expr {$from * exp(0.5 / 32.0)}] [expr {sqrt($from * $to)}] [expr {$to * exp(-0.3 / 32.0)}] $to] {
        set table [::ubiety_kernel::far_table {*}$stack 25.0 $from $to $rho]
        set direct [::ubiety_kernel::far_tail {*}$stack 25.0 $rho 0]
        lappend result [expr {[relative_error $table $direct] < 1e-8}]
    }
    foreach rho [list [expr {$to * 1.01}] [expr {$from * 0.99}]] {
        catch {::ubiety_kernel::far_table {*}$stack 25.0 $from $to $rho} message
        lappend result [string match "far table read at * um, outside its range from 25 to 6000 um" $message]
    }
    set result
} -result {1 1 1 1 1 1}

test walls-2.3 {the far sum refuses a distance that is not positive} -body {
    set messages {}
    foreach rho {0 -5} {
        catch {::ubiety_kernel::far_tail {7} {15 0.05} 25.0 $rho 0} message
        lappend messages $message
    }
    set messages
} -result {{tail_at: the lateral distance must be positive, got 0} {tail_at: the lateral distance must be positive, got -5}}

# The backside chip of epi7_p0p05 in a 3 mm die: the images of the contacts
# and of the bottom panels in the walls are read from the far tables, and the
# walls, 1.5 mm away, carry nothing to the pair.
test walls-3.1 {a pair in a 3 mm die over a backside extracts as with no die} -body {
    set values {}
    foreach die {"" {-1500 -1500 1500 1500}} {
        set substrate [::ubiety_kernel::Substrate]
        $substrate set_stack {7 293} {15 0.05} backside
        $substrate set_discretisation 8 1.5 0.5
        $substrate add_contact a 0 0 5 5
        $substrate add_contact b 20 0 25 5
        if {$die ne ""} {
            $substrate set_die {*}$die
        }
        $substrate extract
        lappend values [$substrate two_terminal 0 1] [$substrate two_terminal 0 2]
        rename $substrate ""
    }
    list [expr {[relative_error [lindex $values 2] [lindex $values 0]] < 1e-6}] \
        [expr {[relative_error [lindex $values 3] [lindex $values 1]] < 1e-6}]
} -result {1 1}

test walls-4.1 {an error inside a parallel fill loop reaches the caller} -body {
    list [catch {::ubiety_kernel::parallel_errors 64 37} message] $message [::ubiety_kernel::parallel_errors 64 -1]
} -result {1 {iteration 37 failed} 64}

cleanupTests
