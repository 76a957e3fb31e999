namespace eval ::proof {}

# full terminal admittance (reference grounded) from the solved meshes
proc ::proof::admittance {plan deck currents} {
    set contacts [dict get $plan contacts]
    set partners [dict get $plan partners]
    set ymirror [dict get $plan reduce y]
    set factor [expr {$ymirror ? 2.0 : 1.0}]
    set y {}
    foreach a $contacts {
        foreach b $contacts {
            dict set y $a $b ""
        }
    }

    # half-mesh matrices by contact name
    set half {}
    foreach mesh [dict get $plan meshes] entry [dict get $deck sources] driven [dict get $deck excitations] {
        set mode [dict get $mesh mode]
        set byname {}
        foreach source [lindex $entry 1] {
            dict set byname [lindex $source 0] [lrange $source 2 3]
        }
        set k 0
        foreach name $driven {
            incr k
            set column [lindex [dict get $byname $name] 0]
            dict for {source info} $byname {
                lassign $info row kind
                if {$mode eq "odd" && $kind eq "self"} continue
                set current [dict get $currents $k $source]
                dict set half $mode $row $column [expr {-$current}]
                dict set half kind $row $kind
            }
        }
    }

    if {[dict exists $half whole]} {
        foreach a $contacts {
            foreach b $contacts {
                dict set y $a $b [expr {$factor * [dict get $half whole $a $b]}]
            }
        }
        return $y
    }

    # even and odd halves
    set even [dict get $half even]
    dict for {row columns} $even {
        dict for {column value} $columns {
            set rowkind [dict get $half kind $row]
            set columnkind [dict get $half kind $column]
            if {$rowkind eq "self" && $columnkind eq "self"} {
                dict set y $row $column [expr {$factor * 2.0 * $value}]
            } elseif {$rowkind eq "self" || $columnkind eq "self"} {
                dict set y $row $column [expr {$factor * $value}]
                if {$rowkind eq "self"} {
                    dict set y $row [dict get $partners $column] [expr {$factor * $value}]
                } else {
                    dict set y [dict get $partners $row] $column [expr {$factor * $value}]
                }
            } else {
                set odd [dict get $half odd $row $column]
                set same [expr {$factor * ($value + $odd) / 2.0}]
                set cross [expr {$factor * ($value - $odd) / 2.0}]
                set rowpartner [dict get $partners $row]
                set columnpartner [dict get $partners $column]
                dict set y $row $column $same
                dict set y $rowpartner $columnpartner $same
                dict set y $row $columnpartner $cross
                dict set y $rowpartner $column $cross
            }
        }
    }
    foreach a $contacts {
        foreach b $contacts {
            if {[dict get $y $a $b] eq ""} {
                error "admittance: no value for $a $b"
            }
        }
    }
    return $y
}

# terminal Laplacian with the reference as the last node
proc ::proof::laplacian {contacts y} {
    set size [expr {[llength $contacts] + 1}]
    set matrix {}
    set total 0.0
    set last {}
    foreach a $contacts {
        set row {}
        set sum 0.0
        foreach b $contacts {
            set value [dict get $y $a $b]
            lappend row $value
            set sum [expr {$sum + $value}]
        }
        lappend row [expr {-$sum}]
        lappend last [expr {-$sum}]
        set total [expr {$total + $sum}]
        lappend matrix $row
    }
    lappend last $total
    lappend matrix $last
    return $matrix
}

# resistance between nodes i and j of a Laplacian, every other node floating
proc ::proof::two_terminal {matrix i j} {
    set size [llength $matrix]
    set keep {}
    for {set n 0} {$n < $size} {incr n} {
        if {$n != $j} {lappend keep $n}
    }
    set a {}
    set scale 0.0
    foreach r $keep {
        set row {}
        foreach c $keep {
            set value [lindex $matrix $r $c]
            lappend row $value
            set scale [expr {max($scale, abs($value))}]
        }
        lappend row [expr {$r == $i ? 1.0 : 0.0}]
        lappend a $row
    }
    set count [llength $keep]

    # gaussian elimination with partial pivots
    for {set col 0} {$col < $count} {incr col} {
        set pivot $col
        for {set r $col} {$r < $count} {incr r} {
            if {abs([lindex $a $r $col]) > abs([lindex $a $pivot $col])} {
                set pivot $r
            }
        }
        if {abs([lindex $a $pivot $col]) <= 1e-12 * $scale} {
            return Inf
        }
        if {$pivot != $col} {
            set swap [lindex $a $col]
            lset a $col [lindex $a $pivot]
            lset a $pivot $swap
        }
        set head [lindex $a $col $col]
        for {set r [expr {$col + 1}]} {$r < $count} {incr r} {
            set f [expr {[lindex $a $r $col] / $head}]
            if {$f == 0} continue
            for {set c $col} {$c <= $count} {incr c} {
                lset a $r $c [expr {[lindex $a $r $c] - $f * [lindex $a $col $c]}]
            }
        }
    }
    set x [lrepeat $count 0.0]
    for {set r [expr {$count - 1}]} {$r >= 0} {incr r -1} {
        set sum [lindex $a $r $count]
        for {set c [expr {$r + 1}]} {$c < $count} {incr c} {
            set sum [expr {$sum - [lindex $a $r $c] * [lindex $x $c]}]
        }
        lset x $r [expr {$sum / [lindex $a $r $r]}]
    }
    return [lindex $x [lsearch $keep $i]]
}

# every contact pair, and every contact to the reference that the bottom has:
# the potential at infinity (open), the backside, or none (insulating)
proc ::proof::pair_resistances {contacts y {bottom open}} {
    switch -- $bottom {
        open {set far reference}
        backside {set far backside}
        insulating {set far ""}
        default {
            error "pairs: unknown bottom $bottom"
        }
    }
    set matrix [laplacian $contacts $y]
    set reference [llength $contacts]
    if {$far eq ""} {
        set matrix [lmap row [lrange $matrix 0 end-1] {lrange $row 0 end-1}]
    }
    set pairs {}
    set index 0
    foreach a $contacts {
        set other 0
        foreach b $contacts {
            if {$other > $index} {
                dict set pairs "$a $b" [two_terminal $matrix $index $other]
            }
            incr other
        }
        if {$far ne ""} {
            dict set pairs "$a $far" [two_terminal $matrix $index $reference]
        }
        incr index
    }
    return $pairs
}
