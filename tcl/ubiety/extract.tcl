namespace eval ::ubiety {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable results
    array set results {}
    variable result_count 0
    namespace export extract_substrate reduce_substrate
}

# UBIETY_KERNEL names another build of the kernel to load
proc ::ubiety::load_kernel {} {
    variable root
    set chosen [expr {[info exists ::env(UBIETY_KERNEL)] && $::env(UBIETY_KERNEL) ne ""}]
    if {$chosen} {
        set library [file normalize $::env(UBIETY_KERNEL)]
    } else {
        set library [file join $root build kernel ubiety_kernel.so]
    }

    # a kernel loaded before, as tests/setup.tcl does, must be the one chosen
    if {[namespace exists ::ubiety_kernel]} {
        if {$chosen} {
            set loaded [lmap entry [info loaded] {
                if {[lindex $entry 1] ne "Ubiety_kernel"} continue
                file normalize [lindex $entry 0]
            }]
            if {$library ni $loaded} {
                error "kernel mismatch: UBIETY_KERNEL names $library, but the kernel loaded is [join $loaded {, }]"
            }
        }
        return
    }

    if {![file exists $library]} {
        if {$chosen} {
            error "kernel not found: UBIETY_KERNEL names $library, which is missing"
        }
        error "kernel not built: $library is missing (run make kernel)"
    }
    load $library Ubiety_kernel
}

# contacts are {name x1 y1 x2 y2} in um; a name may repeat for a contact
# made of several rectangles
proc ::ubiety::extract_substrate {args} {
    set job [substrate_job extract_substrate $args {}]
    return [run_substrate $job extract substrate_[dict get $job stack_name]]
}

# the approximate Schur inversion with a band of B contacts along the scanline
proc ::ubiety::reduce_substrate {args} {
    set job [substrate_job reduce_substrate $args {-band}]
    if {![dict exists $job options -band]} {
        error "reduce_substrate: -band B is missing"
    }
    set band [dict get $job options -band]
    set count [llength [lsort -unique [lmap contact [dict get $job contacts] {lindex $contact 0}]]]
    if {![regexp {^[1-9][0-9]{0,8}$} $band] || $band > $count} {
        error "reduce_substrate: band \"$band\" is not a whole number from 1 to $count, the contact count of [dict get $job name]"
    }
    return [run_substrate $job [list reduce $band] substrate_[dict get $job stack_name]_b$band]
}

# options, stack and contacts of an extraction, checked
proc ::ubiety::substrate_job {word arguments extra} {
    variable current_stack

    set options [parse_options $word $arguments [list -stack -geometry -contacts -name -out {*}$extra]]
    if {[dict exists $options -geometry] == [dict exists $options -contacts]} {
        error "$word: give exactly one of -geometry FILE and -contacts LIST"
    }
    if {[dict exists $options -stack]} {
        set stack_name [dict get $options -stack]
    } elseif {$current_stack ne ""} {
        set stack_name $current_stack
    } else {
        error "$word: no stack, load one with define_stack"
    }
    set stack [stack $stack_name]
    set leak_limit [positive "$word: ::ubiety::parameters::leak_limit" $parameters::leak_limit]

    if {[dict exists $options -geometry]} {
        set geometry [read_geometry [dict get $options -geometry]]
        set name [dict get $geometry name]
        set contacts [dict get $geometry contacts]
        set die [dict get $geometry die]
    } else {
        set contacts [dict get $options -contacts]
        set name block
        foreach contact $contacts {
            if {[llength $contact] != 5} {
                error "$word: contact \"$contact\" is not {name x1 y1 x2 y2}"
            }
            box "contact [lindex $contact 0]" [lrange $contact 1 end]
        }
        check_contacts $contacts ""
        set die ""
    }
    if {[dict exists $options -name]} {
        set name [dict get $options -name]
    }
    if {[llength $contacts] == 0} {
        error "$word: no contact"
    }
    if {$die ne "" && [dict get $stack bottom] eq "open"} {
        error "$word: geometry $name has a die line on the open bottom of stack $stack_name: the column under a die has no potential at infinity"
    }
    return [dict create word $word options $options stack_name $stack_name stack $stack name $name \
        contacts $contacts die $die leak_limit $leak_limit]
}

# a kernel substrate set up for a job with the package's parameters; the
# caller owns it and must rename it to ""
proc ::ubiety::kernel_substrate {job} {
    dict with job {}

    # stack into the kernel
    set bottom [dict get $stack bottom]
    set thicknesses {}
    set resistivities {}
    foreach layer [dict get $stack layers] {
        if {[dict get $layer thickness] ne ""} {
            lappend thicknesses [dict get $layer thickness]
        }
        lappend resistivities [dict get $layer resistivity]
    }

    load_kernel
    set substrate [::ubiety_kernel::Substrate]
    try {
        $substrate set_stack $thicknesses $resistivities $bottom
        $substrate set_discretisation $parameters::panels_across $parameters::grading $parameters::largest_fraction
        $substrate set_bottom_discretisation $parameters::under_fraction $parameters::bottom_reach \
            $parameters::span_reach $parameters::growth
        foreach contact $contacts {
            $substrate add_contact {*}$contact
        }
        if {$die ne ""} {
            $substrate set_die {*}$die
            $substrate set_wall_rings $parameters::wall_tolerance $parameters::wall_ring_limit \
                $parameters::wall_evaluation_limit
        }
    } on error {message options} {
        rename $substrate ""
        return -options $options $message
    }
    return $substrate
}

# sets up the kernel for a job, runs CALL (extract, or reduce B) on it and
# keeps the result; the matrices stay in memory, and are written as
# DIR/PREFIX.* only when -out DIR is given, since a dense P of the proof
# geometries runs to hundreds of MB
proc ::ubiety::run_substrate {job call prefix} {
    variable root
    variable results
    variable result_count

    dict with job {}

    set substrate [kernel_substrate $job]
    try {
        set start [clock microseconds]
        $substrate {*}$call
        set seconds [expr {([clock microseconds] - $start) * 1e-6}]

        set out [file join $root build $name]
        set matrices ""
        if {[dict exists $options -out]} {
            set out [dict get $options -out]
            set matrices [file join $out $prefix]
        }
        set result [collect_result $job $substrate $seconds $out]
        dict set result matrices $matrices
        if {$matrices ne ""} {
            file mkdir $out
            $substrate write_matrices $matrices
        }
    } finally {
        rename $substrate ""
    }

    set handle substrate[incr result_count]
    set results($handle) $result
    return $handle
}

# the result dict of a solved kernel substrate
proc ::ubiety::collect_result {job substrate seconds out} {
    dict with job {}
    set bottom [dict get $stack bottom]

    set count [$substrate contact_count]
    set names {}
    for {set i 0} {$i < $count} {incr i} {
        lappend names [$substrate contact_name $i]
    }
    set reference [$substrate reference_name]
    set resistances [$substrate two_terminals]
    set nodes [expr {$count + 1}]
    set pairs {}
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j <= $count} {incr j} {
            set to [expr {$j == $count ? $reference : [lindex $names $j]}]
            lappend pairs [list [lindex $names $i] $to \
                [lindex $resistances [expr {$i * $nodes + $j}]] \
                [$substrate direct $i $j]]
        }
    }
    set short_circuit {}
    for {set i 0} {$i < $count} {incr i} {
        lappend short_circuit [$substrate short_circuit $i]
    }

    # a pair that the semispace past the bottom still moves is refused; in a
    # banded network pairs that share no window meet through the reference
    # alone, whose conductances follow the bottom's end, so their leak is
    # reported and not judged
    set band [$substrate band]
    set position [lrepeat $count 0]
    set place 0
    foreach index [$substrate scanline] {
        lset position $index $place
        incr place
    }
    set pair_leak {}
    if {$bottom eq "insulating"} {
        for {set i 0} {$i < $count} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                set pct [expr {max([$substrate pair_leak $i $j], [$substrate pair_leak $j $i])}]
                lappend pair_leak [list [lindex $names $i] [lindex $names $j] $pct]
                set shared [expr {$band == 0 || abs([lindex $position $i] - [lindex $position $j]) < $band}]
                if {$shared && $pct > $leak_limit} {
                    error [format "%s: pair %s-%s of %s leaks %.4g %%, over the limit of %s %%: its resistance moves that much when the bottom ends at half its reach" \
                        $word [lindex $names $i] [lindex $names $j] $name $pct $leak_limit]
                }
            }
        }
    }

    # the full network has no band of its own
    if {$band == 0} {
        set network full
        set band $count
        set window_elements [$substrate element_count]
    } else {
        set network reduced
        set window_elements [$substrate window_elements]
    }
    set band_checked [$substrate band_checked]
    set band_residual [expr {$band_checked ? [$substrate band_residual] : ""}]
    set scanline [lmap index [$substrate scanline] {lindex $names $index}]

    return [dict create \
        geometry $name stack $stack_name contacts $names bottom $bottom reference $reference die $die \
        elements [$substrate element_count] bottom_elements [$substrate bottom_count] \
        leak [$substrate reference_leak] pair_leak $pair_leak images [$substrate image_count] \
        wall_rings [$substrate wall_rings] ring_change [$substrate ring_change] \
        ring_remainder [$substrate ring_remainder] \
        wall_tolerance $parameters::wall_tolerance \
        nimages [::ubiety_kernel::nimages] asymmetry [$substrate asymmetry] \
        seconds $seconds pairs $pairs short_circuit $short_circuit \
        admittance [$substrate admittance] out $out \
        parameters [list $parameters::panels_across $parameters::grading $parameters::largest_fraction \
            $parameters::under_fraction $parameters::bottom_reach $parameters::span_reach $parameters::growth] \
        network $network band $band band_checked $band_checked band_residual $band_residual \
        window_elements $window_elements resistors [$substrate resistor_count] scanline $scanline]
}

proc ::ubiety::result {handle} {
    variable results
    if {![info exists results($handle)]} {
        error "no extraction named $handle"
    }
    return $results($handle)
}

# the matrices that extract_substrate writes: PREFIX.P (the panel matrix as
# little-endian doubles, row-major), PREFIX.F (the contact of each element, one
# a line, or bottom for an element of the chip bottom) and PREFIX.Y (the
# admittance matrix, one row a line, the reference or backside last)
proc ::ubiety::read_matrices {prefix} {
    foreach suffix {P F Y} {
        if {![file isfile $prefix.$suffix]} {
            error "$prefix.$suffix: no such file"
        }
    }

    set channel [open $prefix.F r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set contacts {}
    set number 0
    foreach line $lines {
        incr number
        if {$line eq "bottom"} {
            lappend contacts bottom
            continue
        }
        if {![string is digit -strict $line]} {
            error "$prefix.F:$number: not a contact index: $line"
        }
        lappend contacts [scan $line %d]
    }
    set count [llength $contacts]
    if {!$count} {
        error "$prefix.F: no element"
    }

    set channel [open $prefix.P rb]
    set bytes [read $channel]
    close $channel
    set expected [expr {$count * $count * 8}]
    if {[string length $bytes] != $expected} {
        error "$prefix.P: [string length $bytes] bytes, expected $expected for $count elements"
    }
    binary scan $bytes q* panel

    set channel [open $prefix.Y r]
    set rows [split [string trimright [read $channel] \n] \n]
    close $channel
    set admittance {}
    set number 0
    foreach row $rows {
        incr number
        set values [regexp -all -inline {\S+} $row]
        if {[llength $values] != [llength $rows]} {
            error "$prefix.Y:$number: [llength $values] values in a matrix of [llength $rows] rows"
        }
        foreach value $values {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "$prefix.Y:$number: not a number: $value"
            }
        }
        lappend admittance $values
    }
    set surface [lsort -integer -unique [lsearch -all -inline -not -exact $contacts bottom]]
    if {[llength $admittance] != [llength $surface] + 1} {
        error "$prefix.Y: [llength $admittance] rows for [llength $surface] contacts and the reference"
    }
    return [dict create contacts $contacts panel $panel admittance $admittance]
}
