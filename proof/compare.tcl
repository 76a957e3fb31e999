namespace eval ::proof {
    variable flag_pct 5.0
}

# extractor output in list format
proc ::proof::parse_extractor {text} {
    set result [dict create geometry "" stack "" contacts {} elements "" seconds "" memory "" pairs {} leaks {} \
        wall_rings ""]
    set number 0
    set leaklines {}
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        set word [lindex $words 0]
        switch -- $word {
            geometry - stack - elements - seconds {
                if {[llength $words] != 2} {
                    error "extractor output line $number: unparsed line: $line"
                }
                if {$word in {elements seconds} && ![string is double -strict [lindex $words 1]]} {
                    error "extractor output line $number: not a number: $line"
                }
                dict set result $word [lindex $words 1]
            }
            wall_rings {
                if {[llength $words] != 2 || ![regexp {^[0-9]+$} [lindex $words 1]] || [lindex $words 1] == 0} {
                    error "extractor output line $number: wall_rings is not a positive whole number: $line"
                }
                dict set result wall_rings [scan [lindex $words 1] %d]
            }
            memory {
                if {[llength $words] != 2 || ![regexp {^[0-9]+$} [lindex $words 1]] || [lindex $words 1] == 0} {
                    error "extractor output line $number: memory is not a positive whole number of KB: $line"
                }
                if {[dict get $result memory] ne ""} {
                    error "extractor output line $number: memory given twice"
                }
                dict set result memory [scan [lindex $words 1] %d]
            }
            contacts {
                if {[llength $words] < 2} {
                    error "extractor output line $number: unparsed line: $line"
                }
                dict set result contacts [lrange $words 1 end]
            }
            pair {
                if {[llength $words] != 4} {
                    error "extractor output line $number: unparsed line: $line"
                }
                lassign $words - from to ohms
                if {$ohms ne "inf" && (![string is double -strict $ohms] || [string match -nocase *n* $ohms] || $ohms <= 0)} {
                    error "extractor output line $number: bad resistance: $line"
                }
                if {$ohms eq "inf"} {
                    set ohms Inf
                }
                dict set result pairs "$from $to" $ohms
            }
            leak {
                if {[llength $words] != 3} {
                    error "extractor output line $number: unparsed line: $line"
                }
                lassign $words - name pct
                if {![string is double -strict $pct] || [string match -nocase *n* $pct]} {
                    error "extractor output line $number: leak is not a finite percentage: $line"
                }
                if {[dict exists $result leaks $name]} {
                    error "extractor output line $number: leak of $name given twice"
                }
                dict set result leaks $name $pct
                dict set leaklines $name $number
            }
            network - band - band_checked - band_residual - window_elements - resistors - scanline {
                # lines of the band of a reduction, which the proof does not read
                if {[llength $words] < 2} {
                    error "extractor output line $number: unparsed line: $line"
                }
            }
            default {
                error "extractor output line $number: unparsed line: $line"
            }
        }
    }
    foreach word {geometry stack seconds memory} {
        if {[dict get $result $word] eq ""} {
            error "extractor output: no $word line"
        }
    }
    if {![llength [dict get $result contacts]]} {
        error "extractor output: no contacts line"
    }
    dict for {name number} $leaklines {
        if {$name ni [dict get $result contacts]} {
            error "extractor output line $number: leak of $name, which is not a contact"
        }
    }
    return $result
}

proc ::proof::run_extractor {stackfile geometryfile} {
    set script [file join $::proof::root bin extract.tcl]
    if {![file isfile $script]} {
        error "extractor $script: no such file"
    }
    set command [list [info nameofexecutable] $script -stack $stackfile -geometry $geometryfile -format list]
    if {[catch {exec {*}$command 2>@1} text]} {
        error "extractor failed on $geometryfile: $text"
    }
    if {[catch {parse_extractor $text} result]} {
        error "$result (geometry $geometryfile)"
    }
    return $result
}

# look up a pair in either order
proc ::proof::pair_value {pairs a b} {
    if {[dict exists $pairs "$a $b"]} {
        return [dict get $pairs "$a $b"]
    }
    if {$b ni {reference backside} && [dict exists $pairs "$b $a"]} {
        return [dict get $pairs "$b $a"]
    }
    return ""
}

# rows {pair extractor mesh error status}; status ok or unreachable
proc ::proof::compare_pairs {mesh extracted} {
    set rows {}
    dict for {pair value} $mesh {
        lassign $pair a b
        set other [pair_value $extracted $a $b]
        set finite [expr {$other ne "" && $other ne "Inf" && $value ne "Inf"}]
        if {$finite} {
            set error [expr {($other - $value) / $value * 100.0}]
            lappend rows [list $pair $other $value $error ok]
        } elseif {$other eq "Inf" && $value eq "Inf"} {
            lappend rows [list $pair $other $value "" ok]
        } else {
            lappend rows [list $pair [expr {$other eq "" ? "missing" : $other}] $value "" unreachable]
        }
    }
    return $rows
}

proc ::proof::flagged {error} {
    variable flag_pct
    expr {$error ne "" && abs($error) > $flag_pct}
}

# worst row by magnitude of error; rows carry a leading label
proc ::proof::worst {rows} {
    set best ""
    foreach row $rows {
        set error [lindex $row end-1]
        if {$error eq ""} continue
        if {$best eq "" || abs($error) > abs([lindex $best end-1])} {
            set best $row
        }
    }
    return $best
}

# worst row of each family, in the order the families first appear; rows carry
# a FAMILY/GEOMETRY label, and a family whose rows have no error is left out
proc ::proof::worst_by_family {rows} {
    set grouped {}
    foreach row $rows {
        set parts [split [lindex $row 0] /]
        if {[llength $parts] != 2 || "" in $parts} {
            error "worst by family: row label \"[lindex $row 0]\" is not FAMILY/GEOMETRY"
        }
        dict lappend grouped [lindex $parts 0] $row
    }
    set result {}
    dict for {family members} $grouped {
        set chosen [worst $members]
        if {$chosen ne ""} {
            dict set result $family $chosen
        }
    }
    return $result
}

proc ::proof::format_worst {row} {
    lassign $row label pair extractor value error
    format "%s %s, extractor %s ohm, mesh %s ohm, error %+.3f%%" $label [join $pair -] \
        [format_ohms $extractor] [format_ohms $value] $error
}

proc ::proof::format_ohms {value} {
    if {$value eq "Inf" || $value eq "missing"} {
        return $value
    }
    return [format %.6g $value]
}

proc ::proof::table {rows} {
    set lines [list [format "%-20s %14s %14s %9s" pair "extractor ohm" "mesh ohm" "error %"]]
    foreach row $rows {
        lassign $row pair extractor mesh error status
        set shown [expr {$error eq "" ? $status : [format %+.3f $error]}]
        set mark [expr {[flagged $error] ? " over 5%" : ""}]
        lappend lines [format "%-20s %14s %14s %9s%s" [join $pair -] [format_ohms $extractor] \
            [format_ohms $mesh] $shown $mark]
    }
    return [join $lines \n]
}

# mesh error estimates in percent
# The refined mesh halves the steps under the median, the edge steps among them. For a
# first-order method (p = 1) R(h) = R + C h, so R_base - R = 2 (R_base - R_refined) and
# the error of the base mesh is the change times 2^p / (2^p - 1) = 2.
proc ::proof::refinement_estimate {base refined extended} {
    set a 0.0
    set b 0.0
    dict for {pair value} $base {
        set a [expr {max($a, 2.0 * abs([dict get $refined $pair] - $value) / $value * 100.0)}]
        set b [expr {max($b, abs([dict get $extended $pair] - $value) / $value * 100.0)}]
    }
    return [dict create estimate_a $a estimate_b $b mesh_refinement_pct [expr {max($a, $b)}]]
}

# counts of errors in 0.5% bins, keyed by the bin's lower edge
proc ::proof::histogram {errors {width 0.5}} {
    set bins {}
    foreach error $errors {
        set low [expr {floor($error / $width) * $width}]
        set key [format %.1f $low]
        dict incr bins $key
    }
    set result {}
    foreach key [lsort -real [dict keys $bins]] {
        lappend result $key [dict get $bins $key]
    }
    return $result
}

# the extractor must have read the same geometry
proc ::proof::check_extracted {extracted geometry} {
    if {[dict get $extracted geometry] ne [dict get $geometry name]} {
        error "extractor reports geometry [dict get $extracted geometry], expected [dict get $geometry name]"
    }
    set expected [lsort [dict keys [dict get $geometry contacts]]]
    if {[lsort [dict get $extracted contacts]] ne $expected} {
        error "extractor reports contacts [dict get $extracted contacts], expected $expected"
    }
}

# the extractor's far node and leak lines must suit the stack's bottom: a
# backside is named backside, an insulating stack reports a leak per contact
proc ::proof::check_bottom {extracted bottom} {
    set far [expr {$bottom eq "backside" ? "backside" : "reference"}]
    set contacts [dict get $extracted contacts]
    foreach pair [dict keys [dict get $extracted pairs]] {
        foreach node $pair {
            if {$node ni $contacts && $node ne $far} {
                error "extractor reports pair [join $pair -] on a stack with a $bottom bottom, whose far node is $far"
            }
        }
    }
    set leaks [dict get $extracted leaks]
    if {$bottom ne "insulating"} {
        if {[dict size $leaks]} {
            error "extractor reports leaks of [join [dict keys $leaks] {, }] on a stack with a $bottom bottom"
        }
        return
    }
    foreach name $contacts {
        if {![dict exists $leaks $name]} {
            error "extractor reports no leak of contact $name on an insulating stack"
        }
    }
}

# largest leak of rows {label contact pct}; the first listed wins a tie
proc ::proof::largest_leak {rows} {
    set chosen ""
    foreach row $rows {
        if {$chosen eq "" || [lindex $row 2] > [lindex $chosen 2]} {
            set chosen $row
        }
    }
    return $chosen
}

# fresh mesh values must repeat the committed ones
proc ::proof::check_same {what fresh committed {limit 1e-6}} {
    dict for {pair value} $committed {
        if {![dict exists $fresh $pair]} {
            error "$what: fresh mesh has no pair [join $pair -]"
        }
        set change [expr {abs([dict get $fresh $pair] - $value) / $value}]
        if {$change > $limit} {
            error "$what pair [join $pair -]: fresh mesh [dict get $fresh $pair] differs from committed $value by [format %.3g $change] relative"
        }
    }
}

# limits of one extraction of a proof geometry: 10 s and 4 GB; returns what is over
proc ::proof::extraction_over {seconds memory} {
    if {![string is double -strict $seconds] || $seconds < 0 || [string match -nocase *n* $seconds]} {
        error "extraction time is not a number: $seconds"
    }
    if {![string is integer -strict $memory] || $memory <= 0} {
        error "peak memory is not a positive number of kB: $memory"
    }
    set over {}
    if {$seconds > 10.0} {
        lappend over [format "%.3f s over 10 s" $seconds]
    }
    if {$memory > 4 * 1024 * 1024} {
        lappend over [format "%.1f MB over 4 GB" [expr {$memory / 1024.0}]]
    }
    return $over
}
