# figures, changes and tables of the band study (scripts/schur_study.tcl)

proc schur_number {what value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
        error "$what \"$value\" is not a number"
    }
    return [expr {double($value)}]
}

proc schur_positive {what value} {
    set number [schur_number $what $value]
    if {$number <= 0} {
        error "$what $value is not positive"
    }
    return $number
}

# the figures of one extraction or reduction, as a dict: contacts, reference,
# inf (direct resistance of each contact to the reference), short (R_is),
# direct and two_terminal (each keyed by the contact pair "from to")
proc schur_figures {result} {
    foreach key {contacts reference pairs short_circuit} {
        if {![dict exists $result $key]} {
            error "schur_figures: the result has no $key"
        }
    }
    set contacts [dict get $result contacts]
    set reference [dict get $result reference]
    set count [llength $contacts]
    if {!$count} {
        error "schur_figures: the result has no contact"
    }
    if {[llength [lsort -unique $contacts]] != $count || $reference in $contacts} {
        error "schur_figures: contact names \"$contacts\" and reference \"$reference\" are not distinct"
    }
    set short_circuit [dict get $result short_circuit]
    if {[llength $short_circuit] != $count} {
        error "schur_figures: [llength $short_circuit] short-circuit resistances for $count contacts"
    }

    set figures [dict create contacts $contacts reference $reference inf {} short {} direct {} two_terminal {}]
    foreach name $contacts value $short_circuit {
        dict set figures short $name [schur_positive "schur_figures: R_is of $name" $value]
    }

    set nodes [concat $contacts [list $reference]]
    set expected [expr {$count * ($count + 1) / 2}]
    if {[llength [dict get $result pairs]] != $expected} {
        error "schur_figures: [llength [dict get $result pairs]] pairs, expected $expected for $count contacts and the reference"
    }
    foreach pair [dict get $result pairs] {
        if {[llength $pair] != 4} {
            error "schur_figures: pair \"$pair\" is not {from to two_terminal direct}"
        }
        lassign $pair from to two_terminal direct
        set first [lsearch -exact $nodes $from]
        set second [lsearch -exact $nodes $to]
        if {$first < 0 || $second < 0 || $first >= $second} {
            error "schur_figures: pair $from-$to is not a pair of the contacts in order"
        }
        set key [list $from $to]
        if {[dict exists $figures two_terminal $key]} {
            error "schur_figures: pair $from-$to appears twice"
        }
        set two_terminal [schur_positive "schur_figures: two-terminal resistance of $from-$to" $two_terminal]
        set direct [schur_number "schur_figures: direct resistance of $from-$to" $direct]
        if {$direct == 0} {
            error "schur_figures: direct resistance of $from-$to is zero"
        }
        dict set figures two_terminal $key $two_terminal
        dict set figures direct $key $direct
        if {$to eq $reference} {
            dict set figures inf $from $direct
        }
    }
    return $figures
}

# direct resistance between two contacts, in either order
proc schur_direct {figures from to} {
    foreach key [list [list $from $to] [list $to $from]] {
        if {[dict exists $figures direct $key]} {
            return [dict get $figures direct $key]
        }
    }
    error "schur_direct: no pair $from-$to"
}

# largest relative change |value / reference - 1| over two lists in the same
# order; a value of Inf against a finite reference is an infinite change
proc schur_largest_change {references values} {
    if {[llength $references] != [llength $values]} {
        error "schur_largest_change: [llength $values] values against [llength $references] references"
    }
    if {![llength $references]} {
        error "schur_largest_change: no value"
    }
    set largest 0.0
    foreach reference $references value $values {
        set reference [schur_number "schur_largest_change: reference" $reference]
        set value [schur_number "schur_largest_change: value" $value]
        if {$reference == 0 || !(abs($reference) < Inf)} {
            error "schur_largest_change: reference $reference is not a finite non-zero number"
        }
        if {!(abs($value) < Inf)} {
            set largest Inf
            continue
        }
        set largest [expr {max($largest, abs($value / $reference - 1.0))}]
    }
    return $largest
}

# the same figure of every contact (or pair) of a reduction and of the full
# network, as two lists for schur_largest_change
proc schur_change_of {kind full reduced} {
    set keys [dict keys [dict get $full $kind]]
    if {[lsort $keys] ne [lsort [dict keys [dict get $reduced $kind]]]} {
        error "schur_change_of: the $kind figures of the two networks are not of the same contacts"
    }
    set references {}
    set values {}
    foreach key $keys {
        lappend references [dict get $full $kind $key]
        lappend values [dict get $reduced $kind $key]
    }
    schur_largest_change $references $values
}

# least band from which every wider band of rows {band change} changes by
# less than limit, or an empty string when the widest band does not
proc schur_band_within {rows limit} {
    set limit [schur_positive "schur_band_within: limit" $limit]
    set checked {}
    foreach row $rows {
        if {[llength $row] != 2} {
            error "schur_band_within: row \"$row\" is not {band change}"
        }
        lassign $row band change
        if {![string is integer -strict $band] || $band < 1} {
            error "schur_band_within: band \"$band\" is not a positive integer"
        }
        set change [schur_number "schur_band_within: change of band $band" $change]
        if {$change < 0} {
            error "schur_band_within: change of band $band is negative"
        }
        lappend checked [list $band $change]
    }
    if {![llength $checked]} {
        error "schur_band_within: no band"
    }
    set first ""
    foreach row [lsort -integer -decreasing -index 0 $checked] {
        lassign $row band change
        if {!($change < $limit)} {
            break
        }
        set first $band
    }
    return $first
}

# resistors of a network: the non-zero entries of the upper triangle of its
# admittance matrix, given row-major
proc schur_resistors {admittance} {
    set size [llength $admittance]
    set nodes [expr {int(round(sqrt($size)))}]
    if {!$size || $nodes * $nodes != $size} {
        error "schur_resistors: $size values are not a square matrix"
    }
    set count 0
    for {set i 0} {$i < $nodes} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $nodes} {incr j} {
            set value [schur_number "schur_resistors: entry $i $j" [lindex $admittance [expr {$i * $nodes + $j}]]]
            if {$value != 0} {
                incr count
            }
        }
    }
    return $count
}

# a resistance in kilohm to three significant digits and no exponent,
# infinity as in the paper
proc schur_kilohm {value} {
    set value [schur_number "schur_kilohm: resistance" $value]
    if {$value == Inf} {
        return ":math:`\\infty`"
    }
    schur_digits [expr {$value / 1000.0}]
}

proc schur_digits {value} {
    set size [expr {abs($value)}]
    set decimals [expr {$size >= 100 ? 0 : $size >= 10 ? 1 : $size >= 1 ? 2 : 3}]
    format %.${decimals}f $value
}

proc schur_percent {fraction} {
    set fraction [schur_number "schur_percent: change" $fraction]
    if {$fraction == Inf} {
        return ":math:`\\infty`"
    }
    set percent [expr {$fraction * 100.0}]
    if {$percent != 0 && abs($percent) < 0.001} {
        return [format %.1e $percent]
    }
    schur_digits $percent
}

proc schur_table {title header rows} {
    set lines [list ".. list-table:: $title" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        if {[llength $row] != [llength $header]} {
            error "schur_table: row \"$row\" has [llength $row] cells for [llength $header] columns"
        }
        set mark "*"
        foreach cell $row {
            lappend lines [string trimright "   $mark - $cell"]
            set mark " "
        }
    }
    join $lines \n
}
