# choice of the tuning run: among candidate rows {parameters elements largest_change_pct},
# the one with the fewest elements whose largest change against the finest set is under
# limit_pct; on equal element counts the smaller change wins, then the earlier row.
# An empty result means no candidate is within the limit.
proc tune_pick {rows limit_pct} {
    if {![string is double -strict $limit_pct] || $limit_pct <= 0} {
        error "tune_pick: limit must be a positive number, not '$limit_pct'"
    }
    set chosen ""
    foreach row $rows {
        if {[llength $row] != 3} {
            error "tune_pick: row '$row' is not {parameters elements largest}"
        }
        lassign $row parameters elements largest
        if {![string is integer -strict $elements] || $elements <= 0} {
            error "tune_pick: element count '$elements' of $parameters is not a positive integer"
        }
        if {![string is double -strict $largest] || $largest < 0 || [string match -nocase *n* $largest]} {
            error "tune_pick: change '$largest' of $parameters is not a number"
        }
        if {$largest >= $limit_pct} continue
        if {$chosen eq ""} {
            set chosen $row
            continue
        }
        lassign $chosen - best_elements best_largest
        if {$elements < $best_elements || ($elements == $best_elements && $largest < $best_largest)} {
            set chosen $row
        }
    }
    return [lindex $chosen 0]
}
