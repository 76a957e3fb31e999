source [file join [file dirname [info script]] setup.tcl]
package require ubiety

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

# the result of the script on a new substrate, or the message it fails with
proc answer {script} {
    set substrate [::ubiety_kernel::Substrate]
    try {
        catch {uplevel 1 [string map [list %s $substrate] $script]} result
        return $result
    } finally {
        rename $substrate ""
    }
}

proc within {value reference tolerance} {
    set error [expr {abs($value / $reference - 1.0)}]
    if {$error <= $tolerance} {
        return ok
    }
    return "$value against $reference, off by [format %.3g [expr {$error * 100}]] %"
}

proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "accepted"
}

proc geometry_error {text} {
    set file [scratch_file limit.geom $text]
    if {[catch {::ubiety::read_geometry $file} message]} {
        return [string map [list $file FILE] $message]
    }
    return "accepted"
}

# the Schur complement A_kk - A_ke A_ee^-1 A_ek of a row-major square matrix,
# the rows past keep taken out from the last one up
proc schur {values size keep} {
    set rows {}
    for {set i 0} {$i < $size} {incr i} {
        lappend rows [lrange $values [expr {$i * $size}] [expr {$i * $size + $size - 1}]]
    }
    for {set pivot [expr {$size - 1}]} {$pivot >= $keep} {incr pivot -1} {
        set diagonal [lindex $rows $pivot $pivot]
        for {set i 0} {$i < $pivot} {incr i} {
            set factor [expr {[lindex $rows $i $pivot] / $diagonal}]
            for {set j 0} {$j < $pivot} {incr j} {
                lset rows $i $j [expr {[lindex $rows $i $j] - $factor * [lindex $rows $pivot $j]}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $keep} {incr i} {
        lappend result {*}[lrange [lindex $rows $i] 0 [expr {$keep - 1}]]
    }
    return $result
}

# half the largest skew over the largest entry
proc skew_figure {values size} {
    set largest 0.0
    set skew 0.0
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j < $size} {incr j} {
            set entry [lindex $values [expr {$i * $size + $j}]]
            set mirror [lindex $values [expr {$j * $size + $i}]]
            set largest [expr {max($largest, abs($entry))}]
            set skew [expr {max($skew, abs($entry - $mirror))}]
        }
    }
    expr {0.5 * $skew / $largest}
}

# the effective matrix of an insulating chip, P_tt - D_tb M^-1 P_bt: the top
# columns of P beside the bottom columns of -H, bottom rows eliminated
proc effective_figure {substrate} {
    set count [$substrate element_count]
    set top [expr {$count - [$substrate bottom_count]}]
    set panel [$substrate panel_matrix]
    set flux [$substrate flux_matrix]
    set equations {}
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j < $count} {incr j} {
            set at [expr {$i * $count + $j}]
            lappend equations [expr {$j < $top ? [lindex $panel $at] : -[lindex $flux $at]}]
        }
    }
    skew_figure [schur $equations $count $top] $top
}

proc insulating {under contacts} {
    set substrate [::ubiety_kernel::Substrate]
    $substrate set_stack {40} {10} insulating
    $substrate set_discretisation 1 1.0 1.0
    $substrate set_bottom_discretisation $under 0.25 0.0
    foreach contact $contacts {
        $substrate add_contact {*}$contact
    }
    $substrate extract
    return $substrate
}

proc panel_shapes {substrate} {
    lsort -unique [lmap {x1 y1 x2 y2 contact} [$substrate elements] {
        format %gx%g [expr {$x2 - $x1}] [expr {$y2 - $y1}]
    }]
}

# asymmetry

# The bottom panels of a 40 um chip are T / 4 = 10 um, and a reach of a
# quarter of T keeps one ring of them around the contacts. Every panel, on the
# contacts and on the bottom, is then the same 10 um square, so collocation
# leaves P symmetric to rounding and the figure is that of the effective
# matrix. The contacts are of unequal width, so H gives that matrix a skew
# well above rounding.
test limits-1.1 {the asymmetry of an insulating chip is the effective matrix's half skew} -body {
    set substrate [insulating 1.0 {{a 0 0 10 10} {b 20 0 40 10}}]
    set expected [effective_figure $substrate]
    set reported [$substrate asymmetry]
    set shapes [panel_shapes $substrate]
    rename $substrate ""
    list $shapes [expr {$expected > 1e-5}] [within $reported $expected 0.1]
} -result {10x10 1 ok}

# mirrored contacts give an effective matrix with no skew, so only the
# rounding of P is left
test limits-1.2 {a mirror-symmetric insulating pair reports rounding only} -body {
    set substrate [insulating 1.0 {{a 0 0 10 10} {b 20 0 30 10}}]
    set reported [$substrate asymmetry]
    rename $substrate ""
    expr {$reported < 1e-12}
} -result 1

# finer bottom panels of unequal shapes skew P far more than H skews the
# effective matrix, and the figure is then P's
test limits-1.3 {the skew of P decides the figure when it is the larger} -body {
    set substrate [insulating 0.5 {{a 0 0 10 10} {b 20 0 40 10}}]
    set effective [effective_figure $substrate]
    set reported [$substrate asymmetry]
    set shapes [panel_shapes $substrate]
    rename $substrate ""
    list [expr {[llength $shapes] > 1}] [expr {$reported > 10.0 * $effective}]
} -result {1 1}

# die and contact boxes

test limits-2.1 {a die of zero height is refused, a die one ulp wide or high accepted} -body {
    list [refusal {%s set_die 0 5 5 5}] [refusal {%s set_die 1 0 1.0000000000000002 5}] \
        [refusal {%s set_die 0 1 5 1.0000000000000002}]
} -result {{die: the box needs x1 < x2 and y1 < y2} accepted accepted}

test limits-2.2 {a contact of zero height is refused, a contact one ulp wide or high accepted} -body {
    list [refusal {%s add_contact c 0 5 5 5}] [refusal {%s add_contact c 1 0 1.0000000000000002 5}] \
        [refusal {%s add_contact c 0 1 5 1.0000000000000002}]
} -result {{contact c: the rectangle needs x1 < x2 and y1 < y2} accepted accepted}

proc in_die {contact} {
    refusal [string map [list CONTACT $contact] \
        {%s set_stack {} {15} open; %s set_discretisation 1 1.0 1.0; %s add_contact a CONTACT
         %s set_die 0 0 10 10; %s planned_elements}]
}

test limits-2.3 {a contact touching each die wall from inside is accepted} -body {
    lmap contact {{0 4 2 6} {8 4 10 6} {4 0 6 2} {4 8 6 10} {0 0 10 10}} {in_die $contact}
} -result {accepted accepted accepted accepted accepted}

test limits-2.4 {a contact crossing each die wall by a nanometre is refused by its axis} -body {
    lmap contact {{-1e-9 4 2 6} {8 4 10.000000001 6} {4 -1e-9 6 2} {4 8 6 10.000000001}} {in_die $contact}
} -result [list {contact a crosses a die wall in x} {contact a crosses a die wall in x} \
    {contact a crosses a die wall in y} {contact a crosses a die wall in y}]

test limits-2.5 {a contact touching each die wall from outside lies outside} -body {
    lmap contact {{-2 4 0 6} {10 4 12 6} {4 -2 6 0} {4 10 6 12}} {in_die $contact}
} -result [lrepeat 4 {contact a lies outside the die}]

test limits-2.6 {geometry file boxes of zero width or height are refused} -body {
    list [geometry_error "geometry g\ncontact a -box {0 0 0 2}\n"] \
        [geometry_error "geometry g\ncontact a -box {0 2 2 2}\n"] \
        [geometry_error "geometry g\ncontact a -box {0 0 2 2}\ndie -box {0 0 0 10}\n"] \
        [geometry_error "geometry g\ncontact a -box {0 0 2 2}\ndie -box {0 0 10 0}\n"]
} -result {{FILE:2: contact a: -box must have x1 < x2 and y1 < y2} {FILE:2: contact a: -box must have x1 < x2 and y1 < y2} {FILE:3: die: -box must have x1 < x2 and y1 < y2} {FILE:3: die: -box must have x1 < x2 and y1 < y2}}

test limits-2.7 {the geometry file's die check at each wall} -body {
    set inside [lmap contact {{0 4 2 6} {8 4 10 6} {4 0 6 2} {4 8 6 10}} {
        outcome {::ubiety::check_contacts [list [list a {*}$contact]] {0 0 10 10}}
    }]
    set across [lmap contact {{-1e-9 4 2 6} {8 4 10.000000001 6} {4 -1e-9 6 2} {4 8 6 10.000000001}} {
        outcome {::ubiety::check_contacts [list [list a {*}$contact]] {0 0 10 10}}
    }]
    set outside [lmap contact {{-2 4 0 6} {10 4 12 6} {4 -2 6 0} {4 10 6 12}} {
        outcome {::ubiety::check_contacts [list [list a {*}$contact]] {0 0 10 10}}
    }]
    list $inside $across $outside
} -result [list [lrepeat 4 accepted] [lrepeat 4 {contact a crosses a die wall}] \
    [lrepeat 4 {contact a lies outside the die}]]

# wall images and the surface potential

test limits-3.1 {wall_images refuses a box of zero width or height and takes one ulp} -body {
    list [refusal {%s wall_images 0 0 0 2}] [refusal {%s wall_images 0 2 2 2}] \
        [llength [answer {%s set_die 0 0 10 10; %s wall_images 1 1 1.0000000000000002 2}]] \
        [llength [answer {%s set_die 0 0 10 10; %s wall_images 1 1 2 1.0000000000000002}]]
} -result {{wall_images: the rectangle needs finite x1 < x2 and y1 < y2} {wall_images: the rectangle needs finite x1 < x2 and y1 < y2} 36 36}

test limits-3.2 {surface_potential refuses a source of zero width or height} -body {
    list [refusal {%s set_stack {} {15} open; %s surface_potential 0 0 0 2 5 5}] \
        [refusal {%s set_stack {} {15} open; %s surface_potential 0 2 2 2 5 5}] \
        [string is double -strict [answer {%s set_stack {} {15} open; %s surface_potential 0 0 1e-6 2 5 5}]] \
        [string is double -strict [answer {%s set_stack {} {15} open; %s surface_potential 0 0 2 1e-6 5 5}]]
} -result [list {*}[lrepeat 2 {surface_potential: needs finite numbers and a rectangle with x1 < x2 and y1 < y2}] 1 1]

proc potential_in_die {source point} {
    set value [answer [string map [list SOURCE $source POINT $point] \
        {%s set_stack {} {15} open; %s set_die 0 0 10 10; %s surface_potential SOURCE POINT}]]
    expr {[string is double -strict $value] ? "accepted" : $value}
}

test limits-3.3 {surface_potential takes a source and a point on each die wall} -body {
    list [lmap source {{0 4 2 6} {8 4 10 6} {4 0 6 2} {4 8 6 10}} {potential_in_die $source {5 5}}] \
        [lmap point {{0 5} {10 5} {5 0} {5 10}} {potential_in_die {4 4 6 6} $point}]
} -result [list [lrepeat 4 accepted] [lrepeat 4 accepted]]

test limits-3.4 {surface_potential refuses a source or a point a nanometre past each die wall} -body {
    list [lmap source {{-1e-9 4 2 6} {8 4 10.000000001 6} {4 -1e-9 6 2} {4 8 6 10.000000001}} {
            potential_in_die $source {5 5}
        }] \
        [lmap point {{-1e-9 5} {10.000000001 5} {5 -1e-9} {5 10.000000001}} {potential_in_die {4 4 6 6} $point}]
} -result [lrepeat 2 [lrepeat 4 {surface_potential: the source and the point must lie in the die}]]

# panel integrals

test limits-4.1 {rect_integral and rect_slope refuse a rectangle of zero width or height} -body {
    list [outcome {::ubiety_kernel::rect_integral 0 2 1 2 5 5 0}] \
        [outcome {::ubiety_kernel::rect_slope 0 0 0 1 5 5 1}] \
        [outcome {::ubiety_kernel::rect_slope 0 2 1 2 5 5 1}]
} -result {{rect_integral: the rectangle needs x1 < x2 and y1 < y2} {rect_slope: the rectangle needs x1 < x2 and y1 < y2} {rect_slope: the rectangle needs x1 < x2 and y1 < y2}}

# spans of the one-dimensional division

# a side may fall short of the shortest side by the slack of 1e-12, no more
test limits-5.1 {divide_side at the slack below the shortest side} -body {
    set within [expr {10.0 * (1.0 - 1e-12)}]
    set past [expr {10.0 * (1.0 - 2e-12)}]
    list [llength [::ubiety_kernel::divide_side $within 10 1 1.5 10]] \
        [outcome {::ubiety_kernel::divide_side $past 10 1 1.5 10}]
} -result {1 {divide_side: need 0 < shortest <= length}}

test limits-5.2 {divide_bottom refuses an empty span and takes one ulp} -body {
    list [outcome {::ubiety_kernel::divide_bottom 5 5 10 1.0}] \
        [llength [::ubiety_kernel::divide_bottom 1 1.0000000000000002 10 1.0]]
} -result {{divide_bottom: the contacts' span needs low < high} 26}

test limits-5.3 {clip_edges at the ends of its edges and with an empty span} -body {
    list [::ubiety_kernel::clip_edges {0 1 2} 0 2] \
        [outcome {::ubiety_kernel::clip_edges {0 1 2} -1e-9 2}] \
        [outcome {::ubiety_kernel::clip_edges {0 1 2} 0 2.000000001}] \
        [outcome {::ubiety_kernel::clip_edges {0 1 2} 1 1}] \
        [::ubiety_kernel::clip_edges {0 1 2} 1 1.0000000000000002]
} -result {{0.0 1.0 2.0} {clip_edges: the edges do not cover the span} {clip_edges: the edges do not cover the span} {clip_edges: the span needs finite low < high} {1.0 1.0000000000000002}}

# the lateral distance of an image set

# green takes rho up to the lateral distance times 1 + 1e-12, and the product
# here is formed in doubles exactly as the kernel forms it
test limits-6.1 {green at the lateral distance, at its slack and just past} -body {
    set substrate [::ubiety_kernel::Substrate]
    $substrate set_stack {7} {15 0.05} open
    set result {}
    foreach lateral {20 13.7} {
        set at [$substrate green $lateral $lateral]
        catch {$substrate green [expr {$lateral * (1.0 + 1e-12)}] $lateral} slack
        set past [outcome {$substrate green [expr {$lateral * (1.0 + 2e-12)}] $lateral}]
        lappend result [expr {[string is double -strict $slack] && abs($slack / $at - 1.0) < 1e-9}] \
            [string match {green: rho * exceeds the lateral distance *} $past]
    }
    rename $substrate ""
    set result
} -result {1 1 1 1}

cleanupTests
