namespace eval ::ubiety {
    namespace export report_substrate
}

proc ::ubiety::format_ohms {value} {
    if {$value in {Inf inf}} {
        return inf
    }
    return [format %.9g $value]
}

proc ::ubiety::band_summary {result} {
    set line [format "reduced network: band %d of %d contacts, %d elements in the largest window, %d resistors, " \
        [dict get $result band] [llength [dict get $result contacts]] [dict get $result window_elements] \
        [dict get $result resistors]]
    set limit $parameters::band_residual_limit
    if {![dict get $result band_checked]} {
        append line [format "band_residual not measured, since the reduction has %d elements, over the 4,000 that the check takes" \
            [dict get $result elements]]
    } elseif {[dict get $result band_residual] > $limit} {
        append line [format "band_residual %.3e, over the limit of %g of the specification" \
            [dict get $result band_residual] $limit]
    } else {
        append line [format "band_residual %.3e, within the limit of %g" [dict get $result band_residual] $limit]
    }
    return $line
}

# -format list gives one word per line for scripts, table is for people
proc ::ubiety::report_substrate {args} {
    if {[llength $args] < 1} {
        error "report_substrate: expected ?-format table|list? HANDLE"
    }
    set handle [lindex $args end]
    set options [parse_options report_substrate [lrange $args 0 end-1] {-format}]
    set format table
    if {[dict exists $options -format]} {
        set format [dict get $options -format]
    }
    set result [result $handle]

    set lines {}
    switch -- $format {
        list {
            lappend lines "geometry [dict get $result geometry]"
            lappend lines "stack [dict get $result stack]"
            lappend lines "contacts [join [dict get $result contacts]]"
            lappend lines "elements [dict get $result elements]"
            lappend lines "seconds [format %.3f [dict get $result seconds]]"
            if {[dict get $result die] ne ""} {
                lappend lines "wall_rings [dict get $result wall_rings]"
            }
            foreach pair [dict get $result pairs] {
                lassign $pair from to resistance
                lappend lines "pair $from $to [format_ohms $resistance]"
            }
            if {[dict get $result bottom] eq "insulating"} {
                foreach name [dict get $result contacts] value [dict get $result leak] {
                    lappend lines "leak $name [format %.6g $value]"
                }
            }
            lappend lines "network [dict get $result network]"
            lappend lines "band [dict get $result band]"
            lappend lines "band_checked [dict get $result band_checked]"
            if {[dict get $result band_checked]} {
                lappend lines "band_residual [format %.17g [dict get $result band_residual]]"
            } else {
                lappend lines "band_residual none"
            }
            lappend lines "window_elements [dict get $result window_elements]"
            lappend lines "resistors [dict get $result resistors]"
            lappend lines "scanline [join [dict get $result scanline]]"
        }
        table {
            lappend lines "geometry [dict get $result geometry] on stack [dict get $result stack]"
            lappend lines [format "%d elements, %d explicit images (NIMAGES %d), asymmetry %.2e, %.3f s" \
                [dict get $result elements] [dict get $result images] [dict get $result nimages] \
                [dict get $result asymmetry] [dict get $result seconds]]
            lappend lines [format "parameters: panels across %s, grading %s, largest fraction %s, bottom under fraction %s, reach %s T, span reach %s, growth %s" \
                {*}[dict get $result parameters]]
            if {[dict get $result bottom] ne "open"} {
                lappend lines [format "%s bottom: %d of the elements on the chip bottom" [dict get $result bottom] \
                    [dict get $result bottom_elements]]
            }
            if {[dict get $result network] eq "reduced"} {
                lappend lines [band_summary $result]
            }
            if {[dict get $result die] ne ""} {
                lappend lines [format "die %g %g %g %g: %d rings of wall images, estimated remainder %.3g of a pair's resistance (tolerance %g)" \
                    {*}[dict get $result die] [dict get $result wall_rings] [dict get $result ring_remainder] \
                    [dict get $result wall_tolerance]]
                if {[dict get $result bottom] eq "insulating"} {
                    lappend lines "die on an insulating chip: the resistances to the reference and the leaks depend on the ring count"
                }
            }
            lappend lines ""
            lappend lines [format "%-12s %-12s %16s %16s" from to "two-terminal" "direct"]
            foreach pair [dict get $result pairs] {
                lassign $pair from to resistance direct
                lappend lines [format "%-12s %-12s %16s %16s" $from $to [format_ohms $resistance] [format_ohms $direct]]
            }
            if {[llength [dict get $result pair_leak]]} {
                # change of the pair's resistance when the bottom ends at half its reach
                lappend lines ""
                lappend lines [format "%-12s %-12s %16s" from to "pair leak %"]
                foreach row [dict get $result pair_leak] {
                    lassign $row from to pct
                    lappend lines [format "%-12s %-12s %16.4g" $from $to $pct]
                }
            }
            lappend lines ""
            if {[dict get $result bottom] eq "open"} {
                lappend lines [format "%-12s %16s" contact "R_is"]
                foreach name [dict get $result contacts] value [dict get $result short_circuit] {
                    lappend lines [format "%-12s %16s" $name [format_ohms $value]]
                }
            } else {
                # the leak is the share of the short-circuit current that
                # reaches the virtual reference, which a finite chip has not
                lappend lines [format "%-12s %16s %16s" contact "R_is" "leak %"]
                foreach name [dict get $result contacts] value [dict get $result short_circuit] \
                        leak [dict get $result leak] {
                    lappend lines [format "%-12s %16s %16.6g" $name [format_ohms $value] $leak]
                }
            }
        }
        default {
            error "report_substrate: unknown format \"$format\", expected table or list"
        }
    }
    return [join $lines \n]
}
