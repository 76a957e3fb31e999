# band study of reduce_substrate against the full network (results/schur);
# exits with 1 on any failed run
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require ubiety
source [file join [file dirname [file normalize [info script]]] schur_measure.tcl]

set root $::ubiety::root
set out [file join $root build schur]
set five_stacks {epi20_5um_b3p5_open epi15_5um_b0p05_open}
set five_windows {4 3 2 1}
set row_stacks {uniform15 epi7_p0p05_open}
set limit 0.01

# the paper's Table 1 as far as our copy can be read, in its own units; an
# empty cell could not be read
set paper_windows {inf 4 3 2 1}
set paper(c1) {
    {129 41.8 134 204 193 20.3}
    {117 40.9 122 135 Inf 20.6}
    {{} {} 83.6 {} {} {}}
    {81.0 31.1 Inf Inf Inf 22.5}
    {47.0 Inf Inf Inf Inf 47.0}
}
set paper(c2) {
    {209 41.8 48.0 171 204 16.6}
    {235 40.9 {} 222 134 {}}
    {221 38.9 {} 83.6 Inf {}}
    {292 31.1 {} Inf Inf {}}
    {{} {} {} {} {} {}}
}

proc full_network {stack geometry} {
    set handle [::ubiety::extract_substrate -stack $stack -geometry $geometry -out $::out]
    set result [::ubiety::result $handle]
    if {[dict get $result network] ne "full"} {
        error "extract_substrate of [file tail $geometry] on $stack reports a [dict get $result network] network"
    }
    return $result
}

proc reduced_network {stack geometry band} {
    set handle [::ubiety::reduce_substrate -stack $stack -geometry $geometry -band $band -out $::out]
    set result [::ubiety::result $handle]
    if {[dict get $result band] != $band} {
        error "reduce_substrate -band $band of [file tail $geometry] on $stack reports band [dict get $result band]"
    }
    return $result
}

# the resistor count of a result, which must agree with its admittance matrix
proc resistors_of {result} {
    set counted [schur_resistors [dict get $result admittance]]
    if {$counted != [dict get $result resistors]} {
        error "[dict get $result geometry] on [dict get $result stack] reports [dict get $result resistors] resistors, its admittance matrix holds $counted"
    }
    return $counted
}

# R_i_inf, the direct resistances to the other four contacts and R_is of one
# contact, in the column order of Table 1
proc table_row {figures contact} {
    set row [list [dict get $figures inf $contact]]
    foreach other [dict get $figures contacts] {
        if {$other ne $contact} {
            lappend row [schur_direct $figures $contact $other]
        }
    }
    lappend row [dict get $figures short $contact]
}

proc window_label {window} {
    expr {$window eq "inf" ? ":math:`\\infty`" : $window}
}

proc table_header {contact} {
    set index [string range $contact 1 end]
    set header [list Window ":math:`R_{${index}\\infty}`"]
    foreach other {1 2 3 4 5} {
        if {$other != $index} {
            lappend header ":math:`R_{$index$other}`"
        }
    }
    lappend header ":math:`R_{${index}s}`"
}

# a ratio to the full network, or an empty cell where either is unknown
proc ratio {value full} {
    if {$value eq "" || $full eq ""} {
        return ""
    }
    if {$value == Inf} {
        return ":math:`\\infty`"
    }
    format %.3f [expr {double($value) / $full}]
}

proc commit_line {} {
    set commit [exec git -C $::root rev-parse --short HEAD]
    set changed [exec git -C $::root status --porcelain]
    if {$changed ne ""} {
        append commit " with uncommitted changes"
    }
    set threads unset
    if {[info exists ::env(OMP_NUM_THREADS)]} {
        set threads $::env(OMP_NUM_THREADS)
    }
    return "commit $commit, OMP_NUM_THREADS=$threads, [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC"
}

if {[catch {
    puts [commit_line]
    puts ""

    # five contacts of Table 1
    set geometry [file join $root tests cases schur table1_five.geom]
    set trend {}
    foreach stack $five_stacks {
        ::ubiety::define_stack [file join $root stacks $stack.stack]
        set full [full_network $stack $geometry]
        set five(inf) [schur_figures $full]
        if {[dict get $five(inf) contacts] ne {c1 c2 c3 c4 c5}} {
            error "table1_five has contacts [dict get $five(inf) contacts], not c1 to c5"
        }
        set residuals {}
        foreach window $five_windows {
            set reduced [reduced_network $stack $geometry $window]
            if {[dict get $reduced scanline] ne {c1 c2 c3 c4 c5}} {
                error "table1_five on $stack has the scanline [dict get $reduced scanline], not c1 to c5 in order"
            }
            set five($window) [schur_figures $reduced]
            lappend residuals "$window [format %.2g [dict get $reduced band_residual]]"
        }
        foreach contact {c1 c2} {
            set rows {}
            foreach window [concat inf $five_windows] {
                set values [table_row $five($window) $contact]
                dict set trend $contact $stack $window $values
                lappend rows [concat [list [window_label $window]] [lmap value $values {schur_kilohm $value}]]
            }
            puts [schur_table "$contact on $stack (kohm), [dict get $full elements] elements" [table_header $contact] $rows]
            puts ""
        }
        puts "band_residual of windows 4 to 1 on $stack: [join $residuals {, }]"
        puts ""
    }

    foreach contact {c1 c2} {
        set rows {}
        foreach window $paper_windows values $paper($contact) {
            dict set trend $contact paper $window $values
            lappend rows [concat [list [window_label $window]] [lmap value $values {
                expr {$value eq "" ? "" : $value == Inf ? ":math:`\\infty`" : $value}
            }]]
        }
        puts [schur_table "$contact in the paper's Table 1" [table_header $contact] $rows]
        puts ""
    }

    # ratios to the full network of R_i_inf, the next two contacts and R_is
    set rows {}
    foreach contact {c1 c2} columns {{1 2 3 6} {1 3 4 6}} {
        set header [table_header $contact]
        foreach column $columns {
            foreach source [concat paper $five_stacks] {
                set full [lindex [dict get $trend $contact $source inf] $column-1]
                set row [list [lindex $header $column] $source]
                foreach window $five_windows {
                    lappend row [ratio [lindex [dict get $trend $contact $source $window] $column-1] $full]
                }
                lappend rows $row
            }
        }
    }
    puts [schur_table "Ratio to the full network" [concat Figure Source [lmap window $five_windows {set _ "Window $window"}]] $rows]
    puts ""

    # two rows of cells, every band
    set geometry [file join $root tests cases schur two_rows.geom]
    foreach stack $row_stacks {
        ::ubiety::define_stack [file join $root stacks $stack.stack]
        set full [full_network $stack $geometry]
        set exact [schur_figures $full]
        set count [llength [dict get $exact contacts]]
        set rows [list [list full "" "" "" [resistors_of $full] \
            [dict get $full elements] [format %.2f [dict get $full seconds]] ""]]
        set bands {}
        foreach kind {inf short two_terminal} {
            set changes($kind) {}
        }
        for {set band 1} {$band <= $count} {incr band} {
            set reduced [reduced_network $stack $geometry $band]
            set figures [schur_figures $reduced]
            set row [list $band]
            foreach kind {inf short two_terminal} {
                set change [schur_change_of $kind $exact $figures]
                lappend changes($kind) [list $band $change]
                lappend row [schur_percent $change]
            }
            if {![dict get $reduced band_checked]} {
                error "band_residual of band $band on $stack was not measured"
            }
            lappend row [resistors_of $reduced] [dict get $reduced window_elements] \
                [format %.2f [dict get $reduced seconds]] [format %.2g [dict get $reduced band_residual]]
            lappend rows $row
        }
        puts [schur_table "two_rows on $stack, $count contacts, [dict get $full elements] elements, largest change against the full network" \
            {Band ":math:`R_{i\\infty}` (%)" ":math:`R_{is}` (%)" "Two-terminal (%)" Resistors "Window elements" Seconds band_residual} $rows]
        puts ""
        set least {}
        foreach kind {inf short two_terminal} {
            set band [schur_band_within $changes($kind) $limit]
            lappend least [expr {$band eq "" ? "none" : $band}]
        }
        puts "least band from which every wider band is within [schur_percent $limit] % on $stack (R_i_inf, R_is, two-terminal): [join $least {, }]"
        puts "scanline of two_rows on $stack: [dict get $reduced scanline]"
        puts ""
    }
} message]} {
    puts stderr "schur_study.tcl: $message"
    exit 1
}
