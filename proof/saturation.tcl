namespace eval ::proof {
    # the paper's observations are read against this relative change
    variable observation_limit 0.01
}

proc ::proof::finite_number {what value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number] || !(abs($number) < Inf)} {
        error "$what \"$value\" is not a finite number"
    }
    return $number
}

proc ::proof::positive_number {what value} {
    set number [finite_number $what $value]
    if {$number <= 0} {
        error "$what $value is not positive"
    }
    return $number
}

# abscissae strictly increasing and positive (or, with positive 0, not
# negative), resistances positive; returns both as lists of doubles
proc ::proof::checked_curve {what name abscissae resistances {positive 1}} {
    if {[llength $abscissae] != [llength $resistances]} {
        error "$what: [llength $abscissae] values of $name against [llength $resistances] resistances"
    }
    if {[llength $abscissae] < 2} {
        error "$what: [llength $abscissae] points, at least 2 are needed"
    }
    set xs {}
    foreach value $abscissae {
        set x [finite_number "$what: $name" $value]
        if {$positive && $x <= 0} {
            error "$what: $name $value is not positive"
        }
        if {$x < 0} {
            error "$what: $name $value is negative"
        }
        if {[llength $xs] && $x <= [lindex $xs end]} {
            error "$what: $name $value does not follow [lindex $abscissae [llength $xs]-1] in increasing order"
        }
        lappend xs $x
    }
    set rs [lmap value $resistances {positive_number "$what: resistance" $value}]
    return [list $xs $rs]
}

# index from which every later pass is true, or empty when the last is false
proc ::proof::settled_from {passes} {
    set first ""
    for {set i [expr {[llength $passes] - 1}]} {$i >= 0} {incr i -1} {
        if {![lindex $passes $i]} {
            break
        }
        set first $i
    }
    return $first
}

# least sampled separation from which every later step changes R by less than
# the limit per epi thickness of added separation
proc ::proof::saturation {separations resistances thickness} {
    variable observation_limit
    set thickness [positive_number "saturation: epi thickness" $thickness]
    lassign [checked_curve saturation separation $separations $resistances] xs rs

    set passes {}
    for {set i 0} {$i + 1 < [llength $xs]} {incr i} {
        set r [lindex $rs $i]
        set change [expr {abs([lindex $rs $i+1] - $r) / $r * $thickness / ([lindex $xs $i+1] - [lindex $xs $i])}]
        lappend passes [expr {$change < $observation_limit}]
    }
    set first [settled_from $passes]
    if {$first eq ""} {
        return [dict create status never]
    }
    set separation [lindex $xs $first]
    return [dict create status saturated separation $separation thicknesses [expr {$separation / $thickness}]]
}

# least sampled wall distance from which every later R is within the limit of
# the reference with no die
proc ::proof::negligible_distance {distances resistances reference thickness} {
    variable observation_limit
    set thickness [positive_number "negligible distance: epi thickness" $thickness]
    set reference [positive_number "negligible distance: reference resistance" $reference]
    lassign [checked_curve "negligible distance" distance $distances $resistances 0] xs rs

    set passes [lmap r $rs {expr {abs($r - $reference) / $reference < $observation_limit}}]
    set first [settled_from $passes]
    if {$first eq ""} {
        return [dict create status never]
    }
    set distance [lindex $xs $first]
    return [dict create status negligible distance $distance thicknesses [expr {$distance / $thickness}]]
}

# least and largest finding in epi thicknesses over curves (label -> finding),
# and the labels that never settle; a tie goes to the label first in sorted
# order, so the answer does not depend on the order the curves are given in
proc ::proof::finding_span {findings} {
    if {![dict size $findings]} {
        error "finding span: no curve"
    }
    set least ""
    set largest ""
    set never {}
    foreach label [lsort -dictionary [dict keys $findings]] {
        set finding [dict get $findings $label]
        if {[dict get $finding status] eq "never"} {
            lappend never $label
            continue
        }
        set value [dict get $finding thicknesses]
        if {$least eq "" || $value < [lindex $least 1]} {
            set least [list $label $value]
        }
        if {$largest eq "" || $value > [lindex $largest 1]} {
            set largest [list $label $value]
        }
    }
    return [dict create least $least largest $largest never $never]
}
