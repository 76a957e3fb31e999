source [file join [file dirname [info script]] setup.tcl]
if {![namespace exists ::ubiety_kernel]} {
    load [file join $::root build kernel ubiety_kernel.so] Ubiety_kernel
}
package require math::special

set pi [expr {acos(-1)}]
set epi_reflection [expr {(1.0 / 15 - 1.0 / 0.05) / (1.0 / 15 + 1.0 / 0.05)}]

proc substrate {thicknesses resistivities {discretisation {8 1.5 0.25}}} {
    set substrate [::ubiety_kernel::Substrate]
    $substrate set_stack $thicknesses $resistivities open
    $substrate set_discretisation {*}$discretisation
    return $substrate
}

proc relative {value reference} {
    expr {abs($value / $reference - 1.0)}
}

proc within {value reference tolerance} {
    set error [relative $value $reference]
    if {$error <= $tolerance} {
        return ok
    }
    return "$value against $reference, off by [format %.3g [expr {$error * 100}]] %"
}

proc node_count {substrate} {
    expr {[$substrate contact_count] + 1}
}

proc admittance_entry {y nodes i j} {
    lindex $y [expr {$i * $nodes + $j}]
}

# one-dimensional division

proc side_faults {sizes length cap} {
    set faults {}
    set total 0.0
    foreach size $sizes {
        set total [expr {$total + $size}]
        if {$size > $cap * (1 + 1e-9)} {
            lappend faults "panel $size over the cap $cap"
        }
    }
    if {[relative $total $length] > 1e-12} {
        lappend faults "sum $total for a side of $length"
    }
    set count [llength $sizes]
    for {set i 0} {$i < $count} {incr i} {
        set mirror [lindex $sizes end-$i]
        if {[relative [lindex $sizes $i] $mirror] > 1e-12} {
            lappend faults "not symmetric at $i"
        }
    }
    for {set i 1} {$i < ($count + 1) / 2} {incr i} {
        if {[lindex $sizes $i] < [lindex $sizes [expr {$i - 1}]] * (1 - 1e-12)} {
            lappend faults "shrinks towards the middle at $i"
        }
    }
    return $faults
}

test kernel-1.1 {shortest side gets exactly the graded panels} -body {
    set sizes [::ubiety_kernel::divide_side 10 10 8 1.5 2.5]
    list [llength $sizes] [side_faults $sizes 10 2.5] [format %.6f [lindex $sizes 0]]
} -result {8 {} 0.615385}

test kernel-1.2 {odd panel count on the shortest side} -body {
    set sizes [::ubiety_kernel::divide_side 10 10 7 1.5 5]
    list [llength $sizes] [side_faults $sizes 10 5]
} -result {7 {}}

test kernel-1.3 {long side ramps up to the cap and fills the middle} -body {
    set sizes [::ubiety_kernel::divide_side 100 10 8 1.5 1.75]
    list [llength $sizes] [side_faults $sizes 100 1.75] [format %.6f [lindex $sizes 30]]
} -result {60 {} 1.743590}

test kernel-1.4 {awkward lengths keep every property} -body {
    set faults {}
    foreach {length shortest panels grading cap} {
        37.3 3 5 1.3 0.6   3.01 3 8 1.5 0.9   101 10 8 1 2.5   12.345 0.7 3 2.2 0.35
        1000 1 16 1.1 0.2  5 5 2 10 5        6.2 1.1 9 1.7 0.275
    } {
        set sizes [::ubiety_kernel::divide_side $length $shortest $panels $grading $cap]
        foreach fault [side_faults $sizes $length $cap] {
            lappend faults "$length $shortest $panels $grading $cap: $fault"
        }
    }
    set faults
} -result {}

test kernel-1.5 {grading 1 gives equal panels} -body {
    lsort -unique [::ubiety_kernel::divide_side 10 10 8 1 5]
} -result 1.25

test kernel-1.6 {one panel across} -body {
    ::ubiety_kernel::divide_side 10 10 1 1.5 10
} -result 10.0

test kernel-1.7 {one panel across with a cap below it splits evenly} -body {
    set sizes [::ubiety_kernel::divide_side 10 10 1 1.5 4]
    list [llength $sizes] [side_faults $sizes 10 4]
} -result {3 {}}

test kernel-1.8 {cap just below the edge panel gives equal panels} -body {
    # the edge panel is 10 / 16.25 = 0.6154
    set sizes [::ubiety_kernel::divide_side 10 10 8 1.5 0.6]
    list [llength $sizes] [llength [lsort -unique $sizes]] [side_faults $sizes 10 0.6]
} -result {17 1 {}}

# one ramp panel fits, but the middle would come out smaller than it
test kernel-1.9 {cap just above the edge panel} -body {
    set sizes [::ubiety_kernel::divide_side 10 10 8 1.5 0.62]
    list [llength $sizes] [side_faults $sizes 10 0.62]
} -result {17 {}}

test kernel-1.10 {bad division arguments} -body {
    set messages {}
    foreach arguments {
        {10 10 8 0.99 2}  {10 10 0 1.5 2}  {10 0 8 1.5 2}  {9 10 8 1.5 2}  {10 10 8 1.5 0}
    } {
        lappend messages [catch {::ubiety_kernel::divide_side {*}$arguments}]
    }
    set messages
} -result {1 1 1 1 1}

test kernel-1.11 {a million panels on one side pass and one more is refused} -body {
    set sizes [::ubiety_kernel::divide_side 1e6 1e6 1 1 1]
    list [llength $sizes] [catch {::ubiety_kernel::divide_side 1000001 1000001 1 1 1} message] $message
} -result {1000000 1 {divide_side: more than a million panels on one side}}

# edge 1/6 and ramp 1/6 1/3 2/3 4/3 8/3; the next, 16/3, is over the cap of 3,
# and on a side of 21 it would close the two ramps with no middle panel at all
test kernel-1.12 {a graded side long enough to reach the cap never passes it} -body {
    set faults {}
    foreach length {100 21} {
        set sizes [::ubiety_kernel::divide_side $length 1 4 2 3]
        lappend faults [side_faults $sizes $length 3] [format %.6f [tcl::mathfunc::max {*}$sizes]]
    }
    set faults
} -result {{} 2.988889 {} 2.666667}

# The ramp of 1001 panels of 499500499.5 leaves a middle of exactly 1.0, which
# equals slack * length (1e-12 * 1e12 is 1.0 in doubles); a middle that is not
# larger than that gets no panel, so the 1001 ramp panels of each end stand
test kernel-1.13 {a middle of exactly the slack of the length gets no panel} -body {
    set sizes [::ubiety_kernel::divide_side 1e12 499500499.5 1 1 999500000]
    list [llength $sizes] [lsort -unique $sizes]
} -result {2002 499500499.5}

# closed-form panel integral against numerical ones

# midpoint rule on a grid, for a point away from the rectangle or below it
proc grid_integral {x1 y1 x2 y2 x y depth steps} {
    set hx [expr {double($x2 - $x1) / $steps}]
    set hy [expr {double($y2 - $y1) / $steps}]
    set total 0.0
    for {set i 0} {$i < $steps} {incr i} {
        set dx [expr {$x1 + ($i + 0.5) * $hx - $x}]
        for {set j 0} {$j < $steps} {incr j} {
            set dy [expr {$y1 + ($j + 0.5) * $hy - $y}]
            set total [expr {$total + 1.0 / sqrt($dx * $dx + $dy * $dy + $depth * $depth)}]
        }
    }
    expr {$total * $hx * $hy}
}

# polar coordinates about a point inside the rectangle, midpoint rule in both
proc polar_integral {x1 y1 x2 y2 x y depth steps} {
    set total 0.0
    set dt [expr {2 * $::pi / $steps}]
    for {set i 0} {$i < $steps} {incr i} {
        set t [expr {($i + 0.5) * $dt}]
        set c [expr {cos($t)}]
        set s [expr {sin($t)}]
        set reach 1e300
        if {$c > 0} {set reach [expr {min($reach, ($x2 - $x) / $c)}]}
        if {$c < 0} {set reach [expr {min($reach, ($x1 - $x) / $c)}]}
        if {$s > 0} {set reach [expr {min($reach, ($y2 - $y) / $s)}]}
        if {$s < 0} {set reach [expr {min($reach, ($y1 - $y) / $s)}]}
        set dr [expr {$reach / 200.0}]
        for {set k 0} {$k < 200} {incr k} {
            set r [expr {($k + 0.5) * $dr}]
            set total [expr {$total + $r / sqrt($r * $r + $depth * $depth) * $dr}]
        }
    }
    expr {$total * $dt}
}

test kernel-2.1 {rect_integral at depth 0, point outside} -body {
    within [::ubiety_kernel::rect_integral 0 0 2 1 3 0.5 0] [grid_integral 0 0 2 1 3 0.5 0 300] 1e-5
} -result ok

test kernel-2.2 {rect_integral at depth 0, point inside} -body {
    within [::ubiety_kernel::rect_integral 0 0 2 1 0.7 0.4 0] [polar_integral 0 0 2 1 0.7 0.4 0 4000] 1e-5
} -result ok

test kernel-2.3 {rect_integral below the rectangle} -body {
    within [::ubiety_kernel::rect_integral 0 0 2 1 0.7 0.4 0.3] [grid_integral 0 0 2 1 0.7 0.4 0.3 400] 1e-5
} -result ok

test kernel-2.4 {rect_integral away and deep} -body {
    within [::ubiety_kernel::rect_integral -1 -2 1 3 4 -1 2.5] [grid_integral -1 -2 1 3 4 -1 2.5 200] 1e-5
} -result ok

# on an edge the rectangle is half of its mirror-doubled self
test kernel-2.5 {rect_integral from a corner and from an edge} -body {
    list [within [::ubiety_kernel::rect_integral 0 0 1 1 0 0 0] [expr {2 * log(1 + sqrt(2))}] 1e-14] \
        [within [::ubiety_kernel::rect_integral 0 0 2 1 1 0 0] [expr {[polar_integral 0 -1 2 1 1 0 0 4000] / 2}] 1e-5]
} -result {ok ok}

test kernel-2.6 {rect_integral refuses an empty rectangle and a negative depth} -body {
    list [catch {::ubiety_kernel::rect_integral 0 0 0 1 0 0 0}] \
        [catch {::ubiety_kernel::rect_integral 0 0 1 1 0 0 -1}]
} -result {1 1}

# spreading resistance against closed forms

# square plate on a half space: rho / (2 pi 0.3667874 a)
test kernel-3.1 {10 um square on 15 ohm cm against the square plate} -body {
    set substrate [substrate {} 15 {16 1.5 0.25}]
    $substrate add_contact c1 -5 -5 5 5
    $substrate extract
    within [$substrate two_terminal 0 1] [expr {15e4 / (2 * $pi * 0.3667874 * 10)}] 0.01
} -cleanup {
    rename $substrate ""
} -result ok

# at the default discretisation the collocation is 2.1 % high
test kernel-3.2 {square plate at the default discretisation} -constraints knownMiss -body {
    set substrate [substrate {} 15]
    $substrate add_contact c1 -5 -5 5 5
    $substrate extract
    within [$substrate two_terminal 0 1] [expr {15e4 / (2 * $pi * 0.3667874 * 10)}] 0.01
} -cleanup {
    rename $substrate ""
} -result ok

# 24 strips, each as wide as the disc at its middle
test kernel-3.3 {staircase disc under one name against rho / (4 r)} -body {
    set substrate [substrate {} 15 {2 1 1}]
    set radius 10.0
    set strips 24
    for {set k 0} {$k < $strips} {incr k} {
        set y1 [expr {-$radius + $k * 2 * $radius / $strips}]
        set y2 [expr {-$radius + ($k + 1) * 2 * $radius / $strips}]
        set middle [expr {($y1 + $y2) / 2}]
        set half [expr {sqrt($radius * $radius - $middle * $middle)}]
        $substrate add_contact disc [expr {-$half}] $y1 $half $y2
    }
    $substrate extract
    list [$substrate contact_count] [within [$substrate two_terminal 0 1] [expr {15e4 / (4 * $radius)}] 0.015]
} -cleanup {
    rename $substrate ""
} -result {1 ok}

# image series against the spectral form

# G(rho) 2 pi / rho_1 = 1 / rho + integral of J0(k rho) (F(k) - 1), Simpson in k;
# F - 1 falls as exp(-14 k), so k = 2 leaves under 1e-9 of the result, and
# k rho stays below 40 where the tcllib J0 holds 1e-8
proc spectral_green {rho reflection thickness} {
    set top 2.0
    set steps 2000
    set step [expr {$top / $steps}]
    set total 0.0
    for {set i 0} {$i <= $steps} {incr i} {
        set k [expr {$i * $step}]
        set y [expr {exp(-2 * $k * $thickness)}]
        set f [expr {(1 + $reflection * $y) / (1 - $reflection * $y) - 1}]
        set weight [expr {$i == 0 || $i == $steps ? 1 : ($i % 2 ? 4 : 2)}]
        set total [expr {$total + $weight * [::math::special::J0 [expr {$k * $rho}]] * $f}]
    }
    expr {15e4 / (2 * $::pi) * ($total * $step / 3 + 1.0 / $rho)}
}

set spectral {}
foreach rho {0.5 2 7 20} {
    dict set spectral $rho [spectral_green $rho $epi_reflection 7.0]
}

test kernel-4.1 {two-layer images follow 2 K^n at 2 n h} -body {
    set substrate [substrate 7 {15 0.05}]
    set images [$substrate images 20]
    set faults {}
    foreach n {0 1 2 3 14} {
        lassign [lrange $images [expr {2 * $n}] [expr {2 * $n + 1}]] weight depth
        set expected [expr {$n == 0 ? 1.0 : 2 * $epi_reflection ** $n}]
        if {[relative $weight $expected] > 1e-12 || abs($depth - 14 * $n) > 1e-9} {
            lappend faults "term $n: $weight at $depth"
        }
    }
    list [expr {[llength $images] / 2}] $faults
} -cleanup {
    rename $substrate ""
} -result {15 {}}

test kernel-4.2 {two-layer tail is the geometric sequence} -body {
    set substrate [substrate 7 {15 0.05}]
    lassign [$substrate tail 20] c r step last
    list [within $c 2 1e-12] [within $r $epi_reflection 1e-12] [within $step 14 1e-12] $last
} -cleanup {
    rename $substrate ""
} -result {ok ok ok 14.0}

test kernel-4.3 {green against the spectral integral, K = -0.9934} -body {
    set substrate [substrate 7 {15 0.05}]
    set results {}
    dict for {rho reference} $spectral {
        lappend results $rho [within [$substrate green $rho 20] $reference 1e-3]
    }
    set results
} -cleanup {
    rename $substrate ""
} -result {0.5 ok 2 ok 7 ok 20 ok}

# at 20 um the tail carries most of the sum
test kernel-4.4 {green without the tail misses} -body {
    set substrate [substrate 7 {15 0.05}]
    set reference [dict get $spectral 20]
    set error [relative [$substrate green 20 20 0] $reference]
    expr {$error > 1e-2 ? "misses" : "within [expr {$error * 100}] %"}
} -cleanup {
    rename $substrate ""
} -result misses

test kernel-4.5 {one layer has a single image and no tail} -body {
    set substrate [substrate {} 15]
    list [$substrate images 10] [$substrate tail 10] \
        [within [$substrate green 3 10] [expr {15e4 / (2 * $pi * 3)}] 1e-14]
} -cleanup {
    rename $substrate ""
} -result {{1.0 0.0} {0.0 0.0 0.0 0.0 0.0 0.0} ok}

test kernel-4.6 {three layers on a lattice against the spectral form} -body {
    # 4 um of 1 ohm cm, 2 um of 2 ohm cm, then 4 ohm cm, by the layer recursion
    set substrate [::ubiety_kernel::Substrate]
    $substrate set_stack {4 2} {1 2 4} open
    set upper [expr {(1.0 - 0.5) / (1.0 + 0.5)}]
    set lower [expr {(0.5 - 0.25) / (0.5 + 0.25)}]
    set results {}
    foreach rho {1 10} {
        set total 0.0
        set steps 2000
        set step [expr {3.0 / $steps}]
        for {set i 0} {$i <= $steps} {incr i} {
            set k [expr {$i * $step}]
            set y1 [expr {exp(-8 * $k)}]
            set y2 [expr {exp(-4 * $k)}]
            set gamma [expr {($upper + $lower * $y2) / (1 + $upper * $lower * $y2)}]
            set f [expr {(1 + $gamma * $y1) / (1 - $gamma * $y1) - 1}]
            set weight [expr {$i == 0 || $i == $steps ? 1 : ($i % 2 ? 4 : 2)}]
            set total [expr {$total + $weight * [::math::special::J0 [expr {$k * $rho}]] * $f}]
        }
        set reference [expr {1e4 / (2 * $pi) * ($total * $step / 3 + 1.0 / $rho)}]
        lappend results $rho [within [$substrate green $rho 10] $reference 1e-3]
    }
    set results
} -cleanup {
    rename $substrate ""
} -result {1 ok 10 ok}

test kernel-4.7 {green needs a positive rho within the lateral distance} -body {
    set substrate [substrate 7 {15 0.05}]
    list [catch {$substrate green 0 20}] [catch {$substrate green 20.001 20}] \
        [catch {$substrate green 5}] [catch {$substrate green 5 -1}]
} -cleanup {
    rename $substrate ""
} -result {1 1 1 1}

test kernel-4.8 {image count limit} -body {
    # 2 h = 0.25 um below 10 x 100 um makes exactly the limit
    set substrate [substrate 0.125 {15 0.05}]
    list [::ubiety_kernel::nimages] [expr {[llength [$substrate images 99.99]] / 2}] \
        [catch {$substrate images 100.01} message] $message
} -cleanup {
    rename $substrate ""
} -result {4000 4000 1 {the image series needs more than 4000 explicit terms}}

# admittance and resistances

# A panel pair more than ten panel sizes apart takes the point form of every
# image, so after P is made symmetric its entry is the Green's function at the
# centre distance less the tail's rho squared term for the mean spread of the
# two panels, (w^2 + h^2) / 12 each. A tail term of the wrong sign would move it
# by 2 a2 rho^2, 18 % here.
test kernel-4.9 {a far entry of P on the epi stack against the Green's function with its tail} -body {
    set substrate [substrate {7} {15 0.05} {2 1 0.5}]
    $substrate add_contact a 0 0 1 1
    $substrate add_contact b 40 0 41 1
    $substrate extract
    set count [$substrate element_count]
    set elements [$substrate elements]
    set panel [$substrate panel_matrix]
    lassign [lrange $elements 0 4] ax1 ay1 ax2 ay2
    set j [expr {$count / 2}]
    lassign [lrange $elements [expr {5 * $j}] [expr {5 * $j + 4}]] bx1 by1 bx2 by2
    set rho [expr {hypot(($bx1 + $bx2 - $ax1 - $ax2) / 2.0, ($by1 + $by2 - $ay1 - $ay2) / 2.0)}]
    set spread [expr {(($ax2 - $ax1) ** 2 + ($ay2 - $ay1) ** 2 + ($bx2 - $bx1) ** 2 + ($by2 - $by1) ** 2) / 24.0}]
    lassign [$substrate tail 0] c r step last a0 a2
    set with [$substrate green $rho 0 1]
    set scale [expr {($with - [$substrate green $rho 0 0]) / ($a0 - $a2 * $rho * $rho)}]
    set expected [expr {$with - $scale * $a2 * $spread}]
    set entry [lindex $panel $j]
    set flipped [expr {2.0 * $scale * $a2 * $rho * $rho}]
    rename $substrate ""
    list [expr {$rho > 10.0 * 1.0}] [expr {abs($entry - $expected) < 1e-9 * $expected}] \
        [expr {$flipped > 0.1 * $expected}]
} -result {1 1 1}

test kernel-5.1 {rows and columns of the admittance sum to zero} -setup {
    set substrate [substrate 7 {15 0.05}]
    $substrate add_contact small -12 -2 -8 2
    $substrate add_contact large 6 -5 16 5
    $substrate add_contact strip -3 8 3 9.5
    $substrate extract
} -body {
    set y [$substrate admittance]
    set nodes [node_count $substrate]
    set worst 0.0
    for {set i 0} {$i < $nodes} {incr i} {
        set row 0.0
        set column 0.0
        for {set j 0} {$j < $nodes} {incr j} {
            set row [expr {$row + [admittance_entry $y $nodes $i $j]}]
            set column [expr {$column + [admittance_entry $y $nodes $j $i]}]
        }
        set diagonal [admittance_entry $y $nodes $i $i]
        set worst [expr {max($worst, abs($row) / $diagonal, abs($column) / $diagonal)}]
    }
    list [llength $y] [expr {$worst < 1e-12 ? "ok" : $worst}]
} -result {16 ok}

test kernel-5.2 {two_terminal to the reference is finite and positive} -body {
    set results {}
    for {set i 0} {$i < 3} {incr i} {
        set value [$substrate two_terminal $i 3]
        lappend results [expr {$value > 0 && $value < 1e12}]
    }
    set results
} -result {1 1 1}

test kernel-5.3 {two_terminal is symmetric} -body {
    set results {}
    foreach {i j} {0 1 0 2 1 2 0 3 2 3} {
        lappend results [within [$substrate two_terminal $i $j] [$substrate two_terminal $j $i] 1e-10]
    }
    lappend results [expr {[$substrate two_terminal 0 1] != [$substrate two_terminal 0 2]}]
} -result {ok ok ok ok ok 1}

# ground node j of the four, then R = cofactor / determinant of the 3 x 3 rest
proc hand_two_terminal {y i j} {
    set keep {}
    foreach node {0 1 2 3} {
        if {$node != $j} {
            lappend keep $node
        }
    }
    set m {}
    foreach a $keep {
        set row {}
        foreach b $keep {
            lappend row [admittance_entry $y 4 $a $b]
        }
        lappend m $row
    }
    lassign $m r0 r1 r2
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h k
    set determinant [expr {$a * ($e * $k - $f * $h) - $b * ($d * $k - $f * $g) + $c * ($d * $h - $e * $g)}]
    set place [lsearch $keep $i]
    set others [lsearch -all -inline -not [list 0 1 2] $place]
    lassign $others p q
    set minor [expr {[lindex $m $p $p] * [lindex $m $q $q] - [lindex $m $p $q] * [lindex $m $q $p]}]
    expr {$minor / $determinant}
}

test kernel-5.4 {two_terminal matches the Laplacian by hand} -body {
    set y [$substrate admittance]
    set results {}
    foreach {i j} {0 1 1 2 0 2 2 3 1 0} {
        lappend results [within [$substrate two_terminal $i $j] [hand_two_terminal $y $i $j] 1e-9]
    }
    set results
} -result {ok ok ok ok ok}

test kernel-5.5 {direct and short circuit resistances} -body {
    set y [$substrate admittance]
    list [within [$substrate direct 0 1] [expr {-1.0 / [admittance_entry $y 4 0 1]}] 1e-14] \
        [within [$substrate direct 2 3] [expr {-1.0 / [admittance_entry $y 4 2 3]}] 1e-14] \
        [within [$substrate short_circuit 1] [expr {1.0 / [admittance_entry $y 4 1 1]}] 1e-14]
} -result {ok ok ok}

test kernel-5.6 {node indices are checked} -body {
    list [catch {$substrate two_terminal 0 4}] [catch {$substrate two_terminal -1 0}] \
        [catch {$substrate two_terminal 1 1}] [catch {$substrate direct 0 0}] \
        [catch {$substrate short_circuit 4}] [catch {$substrate contact_name 3}]
} -result {1 1 1 1 1 1}

test kernel-5.7 {elements cover each contact once} -body {
    set area {0 0.0 1 0.0 2 0.0}
    set count 0
    foreach {x1 y1 x2 y2 contact} [$substrate elements] {
        dict set area $contact [expr {[dict get $area $contact] + ($x2 - $x1) * ($y2 - $y1)}]
        incr count
    }
    list [expr {$count == [$substrate element_count]}] [within [dict get $area 0] 16 1e-12] \
        [within [dict get $area 1] 100 1e-12] [within [dict get $area 2] 9 1e-12]
} -result {1 ok ok ok}

test kernel-5.8 {write_matrices writes P, F and Y} -body {
    set folder [file join $::root build tests kernel-[pid]]
    file mkdir $folder
    set prefix [file join $folder three]
    $substrate write_matrices $prefix
    set count [$substrate element_count]
    set channel [open $prefix.P rb]
    set bytes [read $channel]
    close $channel
    binary scan $bytes q* panel
    set channel [open $prefix.F]
    set contacts [split [string trim [read $channel]] \n]
    close $channel
    set channel [open $prefix.Y]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    list [expr {[llength $panel] == $count * $count}] \
        [expr {[lindex $panel 1] == [lindex $panel $count]}] \
        [expr {[llength $contacts] == $count}] [lsort -unique $contacts] \
        [llength $rows] [within [lindex $rows 0 1] [lindex [$substrate admittance] 1] 1e-15]
} -cleanup {
    file delete -force $folder
} -result {1 1 1 {0 1 2} 4 ok}

test kernel-5.9 {panel matrix asymmetry is reported} -body {
    set asymmetry [$substrate asymmetry]
    expr {$asymmetry > 0 && $asymmetry < 0.1}
} -cleanup {
    rename $substrate ""
} -result 1

test kernel-5.10 {contacts keep the order of first appearance} -body {
    set substrate [substrate {} 15 {2 1 1}]
    $substrate add_contact b 0 0 1 1
    $substrate add_contact a 3 0 4 1
    $substrate add_contact b 1 0 2 1
    $substrate extract
    list [$substrate contact_count] [$substrate contact_name 0] [$substrate contact_name 1] \
        [lsort -unique [lmap {x1 y1 x2 y2 contact} [$substrate elements] {set contact}]]
} -cleanup {
    rename $substrate ""
} -result {2 b a {0 1}}

# refused input

proc refusal {script} {
    set substrate [::ubiety_kernel::Substrate]
    try {
        if {![catch {uplevel 1 [string map [list %s $substrate] $script]} message]} {
            return "accepted"
        }
        return $message
    } finally {
        rename $substrate ""
    }
}

test kernel-6.1 {negative thickness} -body {
    refusal {%s set_stack {-7} {15 0.05} open}
} -result {every thickness must be positive, got -7}

test kernel-6.2 {list lengths that do not match} -body {
    list [refusal {%s set_stack {7 3} {15 0.05} open}] [refusal {%s set_stack {} {15 0.05} open}]
} -match glob -result {{an open bottom needs one thickness fewer*} {an open bottom needs*}}

test kernel-6.3 {zero-size and inverted contacts} -body {
    list [refusal {%s add_contact c 0 0 0 1}] [refusal {%s add_contact c 0 0 1 -1}]
} -match glob -result {{contact c: the rectangle needs x1 < x2 and y1 < y2} {contact c: *}}

test kernel-6.4 {extract with no contact} -body {
    refusal {%s set_stack {} {15} open; %s extract}
} -result {no contact to extract}

test kernel-6.5 {unknown bottom modes, and finite bottoms without every thickness} -body {
    list [refusal {%s set_stack {} {15} floating}] [refusal {%s set_stack {} {15} insulating}] \
        [refusal {%s set_stack {7} {15 0.05} backside}] [refusal {%s set_stack {7 293} {15 0.05} backside}]
} -result {{unknown bottom mode "floating", expected open, insulating or backside} {bottom insulating needs a thickness for every layer, got 0 thicknesses for 1 layers} {bottom backside needs a thickness for every layer, got 1 thicknesses for 2 layers} accepted}

test kernel-6.6 {garbled numbers} -body {
    list [refusal {%s set_stack {} {fifteen} open}] [refusal {%s set_stack {} {0} open}] \
        [refusal {%s add_contact c 0 0 Inf 1}] [refusal {%s add_contact c 0 0 NaN 1}] \
        [refusal {%s set_stack {} {} open}]
} -match glob -result {{expected floating-point number*} {every resistivity must be positive*} {contact c: every coordinate*} {*argument 5 of type 'double'} {the stack needs at least one layer}}

test kernel-6.7 {discretisation limits and the case just past each} -body {
    lmap message [list [refusal {%s set_discretisation 100 10 1}] [refusal {%s set_discretisation 101 1.5 0.25}] \
        [refusal {%s set_discretisation 0 1.5 0.25}] [refusal {%s set_discretisation 8 0.999 0.25}] \
        [refusal {%s set_discretisation 8 10.001 0.25}] [refusal {%s set_discretisation 8 1.5 1.001}] \
        [refusal {%s set_discretisation 8 1.5 0}]] {lindex $message 0}
} -result {accepted panels_across panels_across grading grading largest_fraction largest_fraction}

test kernel-6.8 {overlapping and touching contacts} -body {
    list [refusal {%s add_contact a 0 0 2 2; %s add_contact b 1 1 3 3}] \
        [refusal {%s add_contact a 0 0 2 2; %s add_contact b 2 0 3 2}] \
        [refusal {%s add_contact a 0 0 2 2; %s add_contact a 2 0 3 2}] \
        [refusal {%s add_contact a 0 0 2 2; %s add_contact b 2.001 0 3 2}]
} -result {{contact b overlaps contact a} {contact b touches contact a} accepted accepted}

test kernel-6.9 {queries before extract and without a stack} -body {
    list [refusal {%s admittance}] [refusal {%s add_contact a 0 0 1 1; %s extract}] \
        [refusal {%s images 10}]
} -result {{not extracted, call extract first} {no stack, call set_stack first} {no stack, call set_stack first}}

test kernel-6.10 {element count limit} -body {
    refusal {%s set_stack {} {15} open; %s set_discretisation 78 1 1; %s add_contact a 0 0 1 1; %s extract}
} -result {more than 6000 elements, coarsen the discretisation}

# at 1 panel across, grading 1 and a largest fraction of 1/60, a 3 x 5 um
# contact divides into 60 x 100 equal panels, and at 1/17 a 17 x 353 um one
# into 17 x 353 = 6001
test kernel-6.12 {6000 elements extract and 6001 are refused} -body {
    set substrate [::ubiety_kernel::Substrate]
    $substrate set_stack {} {15} open
    $substrate set_discretisation 1 1 [expr {1.0 / 60}]
    $substrate add_contact a 0 0 3 5
    $substrate extract
    set count [$substrate element_count]
    rename $substrate ""
    list $count [refusal {%s set_stack {} {15} open; %s set_discretisation 1 1 [expr {1.0 / 17}]; %s add_contact a 0 0 17 353; %s extract}]
} -result {6000 {more than 6000 elements, coarsen the discretisation}}

test kernel-6.11 {a new contact clears the extraction} -body {
    refusal {%s set_stack {} {15} open; %s add_contact a 0 0 1 1; %s extract; %s add_contact b 2 0 3 1; %s two_terminal 0 1}
} -result {not extracted, call extract first}

# extraction time, two 10 x 100 um strips 30 um apart on the epi stack

test kernel-7.1 {strips on the epi stack extract in under 2 s} -body {
    set substrate [substrate 7 {15 0.05}]
    $substrate add_contact c1 -25 -50 -15 50
    $substrate add_contact c2 15 -50 25 50
    set start [clock microseconds]
    $substrate extract
    set seconds [expr {([clock microseconds] - $start) * 1e-6}]
    puts "    strips on epi7_p0p05: [$substrate element_count] elements, [$substrate image_count] images, [format %.3f $seconds] s"
    expr {$seconds < 2.0 ? "ok" : "$seconds s"}
} -cleanup {
    rename $substrate ""
} -result ok

# module loading

test kernel-8.1 {loading from inside a namespace still fills ::ubiety_kernel} -setup {
    set child [interp create]
} -body {
    $child eval [list set library [file join $::root build kernel ubiety_kernel.so]]
    $child eval {
        namespace eval ::elsewhere {
            proc bring {library} {
                load $library Ubiety_kernel
            }
        }
        ::elsewhere::bring $library
        list [llength [info commands ::ubiety_kernel::Substrate]] \
            [namespace exists ::elsewhere::ubiety_kernel] [package present ubiety_kernel]
    }
} -cleanup {
    interp delete $child
} -result {1 0 0.1}

# the series algebra

test kernel-9.1 {a sum keeps a term exactly at the depth limit} -body {
    ::ubiety_kernel::series_sum {0 1.0} {2.0 0.5 4.0 0.25} 4.0 100
} -result {0.0 1.0 2.0 0.5 4.0 0.25 Inf}

test kernel-9.2 {a sum drops a term just past the depth limit and is exact to it} -body {
    ::ubiety_kernel::series_sum {0 1.0} {2.0 0.5 4.0000001 0.25} 4.0 100
} -result {0.0 1.0 2.0 0.5 4.0000001}

test kernel-9.3 {a sum past its term count is exact to the first dropped term} -body {
    ::ubiety_kernel::series_sum {0 1.0 1.0 2.0} {2.0 0.5 3.0 0.25} 10.0 2
} -result {0.0 1.0 1.0 2.0 2.0}

test kernel-9.4 {a series with an odd list is refused} -body {
    list [catch {::ubiety_kernel::series_sum {0} {} 1.0 10} message] $message
} -result {1 {series_sum: a series is a list of depth and coefficient pairs}}

# finite chips: the surface-to-bottom and bottom-to-bottom image series

set chip_reflection [expr {(1.0 / 20 - 1.0 / 1) / (1.0 / 20 + 1.0 / 1)}]

# Simpson in k of J0(k rho) times a spectral function given as a command prefix
proc spectral {function rho top steps} {
    set step [expr {double($top) / $steps}]
    set total 0.0
    for {set i 0} {$i <= $steps} {incr i} {
        set k [expr {$i * $step}]
        set weight [expr {$i == 0 || $i == $steps ? 1 : ($i % 2 ? 4 : 2)}]
        set total [expr {$total + $weight * [::math::special::J0 [expr {$k * $rho}]] * [{*}$function $k]}]
    }
    expr {$total * $step / 3}
}

# 7 um of 20 ohm cm on 1 ohm cm, the chip bottom at 10 um
proc transfer_spectrum {k} {
    set K $::chip_reflection
    expr {(1 + $K) * exp(-10 * $k) / (1 - $K * exp(-14 * $k))}
}
proc transfer_slope_spectrum {k} {
    expr {-$k * [transfer_spectrum $k]}
}
proc reflected_spectrum {k} {
    set K $::chip_reflection
    set y [expr {exp(-14 * $k)}]
    expr {(-$K + $y) / (1 - $K * $y) * exp(-6 * $k)}
}
proc reflected_slope_spectrum {k} {
    expr {-$k * [reflected_spectrum $k]}
}

test kernel-10.1 {transfer images follow (1 + K) K^n at T + 2 n h} -body {
    set images [::ubiety_kernel::path_images {7} {20 1} transfer 10 20]
    set faults {}
    foreach n {0 1 2 9} {
        lassign [lrange $images [expr {2 * $n}] [expr {2 * $n + 1}]] weight depth
        set expected [expr {(1 + $chip_reflection) * $chip_reflection ** $n}]
        if {[relative $weight $expected] > 1e-12 || abs($depth - (10 + 14 * $n)) > 1e-9} {
            lappend faults "term $n: $weight at $depth"
        }
    }
    lassign [lrange $images end-8 end] c r step last a0 a2 offset
    list $faults [within $r $chip_reflection 1e-12] [within $step 14 1e-12] [within $offset 10 1e-12]
} -result {{} ok ok ok}

test kernel-10.2 {surface-to-bottom Green's function and its slope against the spectral integral} -body {
    set results {}
    foreach rho {1 4 10} {
        lassign [::ubiety_kernel::path_green {7} {20 1} transfer 10 20 $rho] green slope
        lappend results $rho [within $green [spectral transfer_spectrum $rho 4.0 2000] 1e-6] \
            [within $slope [spectral transfer_slope_spectrum $rho 4.0 2000] 1e-6]
    }
    set results
} -result {1 ok ok 4 ok ok 10 ok ok}

test kernel-10.3 {bottom-to-bottom Green's function and its slope against the spectral integral} -body {
    set results {}
    foreach rho {1 3 6} {
        lassign [::ubiety_kernel::path_green {7} {20 1} bottom 10 20 $rho] green slope
        set expected [expr {[spectral reflected_spectrum $rho 6.0 3000] + 1.0 / $rho}]
        lappend results $rho [within $green $expected 1e-6] \
            [within $slope [spectral reflected_slope_spectrum $rho 6.0 3000] 1e-6]
    }
    set results
} -result {1 ok ok 3 ok ok 6 ok ok}

# By reciprocity a source on the bottom seen at the surface, built by upward
# transmission for 1 / (4 pi sigma_last), equals the transfer series for
# 1 / (2 pi sigma_1): the weights differ by 2 rho_1 / rho_last.
test kernel-10.4 {reciprocity of the surface and the bottom, two and three layers} -body {
    set results {}
    foreach {thicknesses resistivities depth} {{7} {20 1} 10 {7} {15 0.05} 300 {4 2} {1 2 4} 9} {
        set ratio [expr {2.0 * [lindex $resistivities 0] / [lindex $resistivities end]}]
        foreach rho {2 30} {
            set down [lindex [::ubiety_kernel::path_green $thicknesses $resistivities transfer $depth 50 $rho] 0]
            set up [lindex [::ubiety_kernel::path_green $thicknesses $resistivities upward $depth 50 $rho] 0]
            lappend results [within $up [expr {$ratio * $down}] 1e-9]
        }
    }
    set results
} -result {ok ok ok ok ok ok}

test kernel-10.5 {the transfer slope is the depth derivative of the transfer Green's function} -body {
    set step 1e-3
    set results {}
    foreach rho {0.5 8} {
        set slope [lindex [::ubiety_kernel::path_green {7} {20 1} transfer 10 20 $rho] 1]
        set above [lindex [::ubiety_kernel::path_green {7} {20 1} transfer [expr {10 - $step}] 20 $rho] 0]
        set below [lindex [::ubiety_kernel::path_green {7} {20 1} transfer [expr {10 + $step}] 20 $rho] 0]
        lappend results [within $slope [expr {($below - $above) / (2 * $step)}] 1e-6]
    }
    set results
} -result {ok ok}

test kernel-10.6 {one layer: a surface source and its image in the bottom} -body {
    lassign [::ubiety_kernel::path_green {} {15} transfer 300 2000 100] transfer slope
    set bottom [lindex [::ubiety_kernel::path_green {} {15} bottom 300 2000 100] 0]
    list [within $transfer [expr {1.0 / hypot(100, 300)}] 1e-14] \
        [within $slope [expr {-300 / (100.0 ** 2 + 300.0 ** 2) ** 1.5}] 1e-14] \
        [within $bottom [expr {1.0 / 100 + 1.0 / hypot(100, 600)}] 1e-14]
} -result {ok ok ok}

test kernel-10.7 {a chip bottom above the last layer's top is refused} -body {
    list [catch {::ubiety_kernel::path_green {7} {20 1} transfer 7 20 1} message] $message \
        [catch {::ubiety_kernel::path_green {7} {20 1} transfer 6.9 20 1}] \
        [catch {::ubiety_kernel::path_green {7} {20 1} sideways 10 20 1} other] $other
} -result {1 {the chip bottom at 7 um must lie below the top of the last layer at 7 um} 1 1 {unknown path sideways, expected surface, transfer, bottom or upward}}

test kernel-10.8 {rect_slope is the depth derivative of rect_integral} -body {
    set results {}
    foreach {x y depth} {0.3 0.2 0.5 3 -1 2 1.5 0.5 0.01} {
        set step 1e-5
        set difference [expr {([::ubiety_kernel::rect_integral 0 0 2 1 $x $y [expr {$depth + $step}]] \
            - [::ubiety_kernel::rect_integral 0 0 2 1 $x $y [expr {$depth - $step}]]) / (2 * $step)}]
        lappend results [within [::ubiety_kernel::rect_slope 0 0 2 1 $x $y $depth] $difference 1e-6]
    }
    lappend results [catch {::ubiety_kernel::rect_slope 0 0 2 1 0.5 0.5 0}]
} -result {ok ok ok 1}

# bottom panels

test kernel-10.9 {bottom panels of T / 4, a span just past a whole count, and the reach} -body {
    # at an under fraction of 1 the panels over the contacts are T / 4 = 2.5 um
    # for T = 10: 4 over exactly 10 um and 5 just past it, and 12 of 2.5 um
    # over each 30 um beyond
    set exact [::ubiety_kernel::divide_bottom 0 10 10 1.0]
    set past [::ubiety_kernel::divide_bottom 0 10.00001 10 1.0]
    set sizes {}
    foreach left [lrange $exact 0 end-1] right [lrange $exact 1 end] {
        lappend sizes [expr {$right - $left}]
    }
    set largest [tcl::mathfunc::max {*}$sizes]
    set graded [::ubiety_kernel::divide_bottom 0 10 10 0.5]
    set inner [lmap edge $graded {expr {$edge >= -1e-9 && $edge <= 10 + 1e-9 ? $edge : [continue]}}]
    list [llength $exact] [llength $past] [within [lindex $exact 0] -30 1e-12] [within [lindex $exact end] 40 1e-12] \
        [expr {abs($largest - 2.5) < 1e-12}] [expr {[llength $inner] - 1}] \
        [expr {[tcl::mathfunc::max {*}[lmap left [lrange $graded 0 end-1] right [lrange $graded 1 end] {expr {$right - $left}}]] <= 2.5 + 1e-12}]
} -result {29 30 ok ok 1 8 1}

test kernel-10.10 {bottom panel arguments} -body {
    lmap arguments {{0 10 10 0} {0 10 10 1.0001} {10 0 10 0.5} {0 10 0 0.5} {0 10 10 1} {0 10 10 1 0} {0 10 10 1 100.001} {0 10 10 1 100}} {
        expr {[catch {::ubiety_kernel::divide_bottom {*}$arguments}] ? "refused" : "accepted"}
    }
} -result {refused refused refused refused accepted refused refused accepted}

# the element matrices of a finite chip

proc finite {thicknesses resistivities bottom contacts {discretisation {4 1.5 0.5}} {under 1.0}} {
    set substrate [::ubiety_kernel::Substrate]
    $substrate set_stack $thicknesses $resistivities $bottom
    $substrate set_discretisation {*}$discretisation
    $substrate set_bottom_discretisation $under
    foreach contact $contacts {
        $substrate add_contact {*}$contact
    }
    $substrate extract
    return $substrate
}

# Over an infinite bottom the surface rows of H sum to 1 - 1 and the bottom
# rows to 1/2 - 1/2, because every flux line of a surface source crosses the
# bottom, and half of those of a bottom source. Over the finite bottom of one
# uniform layer a surface row sums to 1 - W / 2 pi and a bottom row to
# 1/2 - W' / 4 pi, W the solid angle of the bottom seen from the observer and
# W' that seen from its image in the surface, at twice the depth. Panels more
# than ten panel sizes from the observer take the point form, which moves the
# sums by a few parts in 10^4 here.
test kernel-10.11 {row sums of H on one layer against the solid angles} -body {
    set substrate [finite {4} {10} insulating {{c1 0 0 1 1}}]
    set count [$substrate element_count]
    set top [expr {$count - [$substrate bottom_count]}]
    set flux [$substrate flux_matrix]
    set elements [$substrate elements]
    set x1 Inf; set y1 Inf; set x2 -Inf; set y2 -Inf
    for {set k $top} {$k < $count} {incr k} {
        lassign [lrange $elements [expr {5 * $k}] [expr {5 * $k + 3}]] a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    set results {}
    foreach row [list 0 $top [expr {$count - 1}]] {
        lassign [lrange $elements [expr {5 * $row}] [expr {5 * $row + 3}]] a b c d
        set x [expr {($a + $c) / 2.0}]
        set y [expr {($b + $d) / 2.0}]
        set sum [tcl::mathop::+ {*}[lrange $flux [expr {$row * $count}] [expr {($row + 1) * $count - 1}]]]
        if {$row < $top} {
            set angle [expr {-[::ubiety_kernel::rect_slope $x1 $y1 $x2 $y2 $x $y 4]}]
            set expected [expr {1.0 - $angle / (2 * $pi)}]
        } else {
            set angle [expr {-[::ubiety_kernel::rect_slope $x1 $y1 $x2 $y2 $x $y 8]}]
            set expected [expr {0.5 - $angle / (4 * $pi)}]
        }
        lappend results [expr {abs($sum - $expected) < 1e-3}] [expr {$sum > 0 && $sum < 0.5}]
    }
    rename $substrate ""
    set results
} -result {1 1 1 1 1 1}

# A planted reversal of the slope's sign makes the row sums 1 + W / 2 pi and
# 1/2 + W' / 4 pi, which the test above refuses, and so does a factor 2.

test kernel-10.12 {Gaussian elimination against an explicit inverse, zero sums kept} -body {
    # five nodes with zero row and column sums, not symmetric; the last two go
    set matrix {
        {5.0 -1.0 -2.0 -1.5 -0.5}
        {-1.2 4.0 -0.8 -1.0 -1.0}
        {-1.8 -0.6 3.9 -0.5 -1.0}
        {-1.5 -1.4 -0.3 4.2 -1.0}
        {-0.5 -1.0 -0.8 -1.2 3.5}
    }
    set flat [concat {*}$matrix]
    set kept [::ubiety_kernel::eliminate_nodes $flat 5 3]
    # explicit inverse of the 2 x 2 block
    lassign [lindex $matrix 3] - - - a b
    lassign [lindex $matrix 4] - - - c d
    set det [expr {$a * $d - $b * $c}]
    set inverse [list [list [expr {$d / $det}] [expr {-$b / $det}]] [list [expr {-$c / $det}] [expr {$a / $det}]]]
    set faults {}
    set rows {0 0 0}
    set columns {0 0 0}
    for {set i 0} {$i < 3} {incr i} {
        for {set j 0} {$j < 3} {incr j} {
            set value [lindex $matrix $i $j]
            foreach p {0 1} {
                foreach q {0 1} {
                    set value [expr {$value - [lindex $matrix $i [expr {3 + $p}]] * [lindex $inverse $p $q] \
                        * [lindex $matrix [expr {3 + $q}] $j]}]
                }
            }
            set got [lindex $kept [expr {3 * $i + $j}]]
            if {abs($got - $value) > 1e-12} {
                lappend faults "$i $j: $got against $value"
            }
            lset rows $i [expr {[lindex $rows $i] + $got}]
            lset columns $j [expr {[lindex $columns $j] + $got}]
        }
    }
    list $faults [lmap sum [concat $rows $columns] {expr {abs($sum) < 1e-12}}]
} -result {{} {1 1 1 1 1 1}}

test kernel-10.13 {elimination arguments} -body {
    list [catch {::ubiety_kernel::eliminate_nodes {1 2 3} 2 1}] [catch {::ubiety_kernel::eliminate_nodes {1 0 0 1} 2 0}] \
        [catch {::ubiety_kernel::eliminate_nodes {1 0 0 1} 2 3}] [::ubiety_kernel::eliminate_nodes {1 0 0 1} 2 2] \
        [catch {::ubiety_kernel::eliminate_nodes {1 1 1 1 0 0 1 0 0} 3 1}]
} -result {1 1 1 {1.0 0.0 0.0 1.0} 1}

test kernel-10.14 {an insulating chip: zero sums, the reference leak and the pair against its halves} -body {
    set substrate [finite {7 3} {20 1} insulating {{c1 0 0 2 2} {c2 8 0 10 2}}]
    set y [$substrate admittance]
    set sums {}
    for {set i 0} {$i < 3} {incr i} {
        set row 0.0
        set column 0.0
        for {set j 0} {$j < 3} {incr j} {
            set row [expr {$row + [lindex $y [expr {3 * $i + $j}]]}]
            set column [expr {$column + [lindex $y [expr {3 * $j + $i}]]}]
        }
        lappend sums [expr {abs($row) < 1e-12 * [lindex $y 0] && abs($column) < 1e-12 * [lindex $y 0]}]
    }
    set leak [$substrate reference_leak]
    set expected [expr {-100.0 * [lindex $y 2] / [lindex $y 0]}]
    set result [list $sums [$substrate reference_name] [llength $leak] [within [lindex $leak 0] $expected 1e-12] \
        [expr {[$substrate two_terminal 0 1] > 0}]]
    rename $substrate ""
    set result
} -result {{1 1 1} reference 2 ok 1}

test kernel-10.15 {a backside chip joins the reference to the backside} -body {
    set substrate [finite {7 293} {15 0.05} backside {{c1 0 0 2 2} {c2 8 0 10 2}}]
    set y [$substrate admittance]
    set row [expr {[lindex $y 0] + [lindex $y 1] + [lindex $y 2]}]
    set result [list [$substrate reference_name] [llength $y] [expr {abs($row) < 1e-12 * [lindex $y 0]}] \
        [expr {[lindex [$substrate reference_leak] 0] < 2.0}] [expr {[$substrate bottom_count] > 0}]]
    rename $substrate ""
    set result
} -result {backside 9 1 1 1}

# The budget of the 300 um backside chip is 2,500 elements (reference manual,
# method): the paper-scale strips at the frozen parameters.
test kernel-10.16 {the 300 um backside strips stay within their element budget} -body {
    set substrate [finite {7 293} {15 0.05} backside {{c1 -25 -50 -15 50} {c2 15 -50 25 50}} {16 2.0 0.5} 0.8]
    set count [$substrate element_count]
    rename $substrate ""
    expr {$count <= 2500 ? "ok" : "$count elements"}
} -result ok

test kernel-10.17 {a last layer just under a thousandth of a finite chip is refused} -body {
    list [refusal {%s set_stack {9.99 0.01} {20 1} insulating}] [refusal {%s set_stack {9.991 0.0099} {20 1} insulating}]
} -result {accepted {the last layer of a finite chip must be at least a thousandth of the chip thickness, got 0.0099 um of 10.0009 um}}

# The paper-scale strips on the 10 um chip: the contacts' elements of an open
# extraction and the bottom panels that divide_bottom gives, against the cap.
test kernel-10.18 {the strips on the 10 um chip stay under the element cap} -body {
    set substrate [substrate 7 {20 1} {16 2.0 0.5}]
    $substrate add_contact c1 -25 -50 -15 50
    $substrate add_contact c2 15 -50 25 50
    $substrate extract
    set top [$substrate element_count]
    rename $substrate ""
    set across [expr {[llength [::ubiety_kernel::divide_bottom -25 25 10 0.8]] - 1}]
    set along [expr {[llength [::ubiety_kernel::divide_bottom -50 50 10 0.8]] - 1}]
    set count [expr {$top + $across * $along}]
    list $count [expr {$count <= 6000}]
} -result {4970 1}

# The same chip as the top layer of an open stack on 1e-9 ohm cm holds a
# grounded bottom in its images exactly, with no bottom elements, and its
# reference is the backside. A wrong sign or factor of the slopes or of the 1/2
# of the bottom rows moves the pairs by far more than the tolerance.
test kernel-10.21 {a backside uniform chip against its exact series} -body {
    set contacts {{a -12.5 -2.5 -7.5 2.5} {b 7.5 -2.5 12.5 2.5}}
    set chip [finite {5} {20} backside $contacts {16 2.0 0.5} 0.8]
    set values [list [$chip two_terminal 0 1] [$chip two_terminal 0 2]]
    rename $chip ""
    set exact [substrate 5 {20 1e-9} {16 2.0 0.5}]
    foreach contact $contacts {
        $exact add_contact {*}$contact
    }
    $exact extract
    set references [list [$exact two_terminal 0 1] [$exact two_terminal 0 2]]
    rename $exact ""
    lmap value $values reference $references {within $value $reference 0.005}
} -result {ok ok}

# Beyond the bottom's reach of 3T the semispace carries on below the chip, so
# current leaks past an insulating bottom (design review). A uniform 5 um chip
# is compared with the same 5 um as the top layer of an open stack on
# 1e9 ohm cm, whose images hold the insulating bottom exactly.
test kernel-10.19 {an insulating uniform chip against its exact series} -constraints knownMiss -body {
    set contacts {{a -25 -2.5 -20 2.5} {b 20 -2.5 25 2.5}}
    set chip [finite {5} {20} insulating $contacts {16 2.0 0.5} 0.8]
    set value [$chip two_terminal 0 1]
    rename $chip ""
    set exact [substrate 5 {20 1e9} {16 2.0 0.5}]
    foreach contact $contacts {
        $exact add_contact {*}$contact
    }
    $exact extract
    set reference [$exact two_terminal 0 1]
    rename $exact ""
    within $value $reference 0.02
} -result ok

# Three layers whose image weights oscillate under more than one root of the
# same size never settle into one ratio, so the tail is not summed (design review).
test kernel-10.20 {a three-layer stack of incommensurate thicknesses extracts} -constraints knownMiss -body {
    set substrate [::ubiety_kernel::Substrate]
    $substrate set_stack {2 5} {10 20 0.05} open
    $substrate set_discretisation 16 2.0 0.5
    $substrate add_contact a 0 0 1 1
    $substrate add_contact b 5 0 6 1
    set code [catch {$substrate extract} message]
    rename $substrate ""
    list $code $message
} -result {0 {}}

# Not tested, because no input reaches them (the draw of 2026-12-22 made these
# mutations): in fill_panel_matrix, far_both && i > j against i >= j, since a
# panel is never far from itself (rho is 0 and its near radius is positive).

cleanupTests
