# kit cells

proc bench_read_file {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# nanometres of one unit of a Magic file, from the technology's CIF output
# scale and the file's own magscale
proc bench_mag_unit {tech_text mag_text} {
    if {![regexp -line {^\s*scalefactor\s+(\d+)\s+nanometers\s*$} $tech_text -> scale]} {
        error "no \"scalefactor N nanometers\" line in the Magic technology file"
    }
    set numerator 1
    set denominator 1
    if {[regexp -line {^magscale\s+(\d+)\s+(\d+)\s*$} $mag_text -> numerator denominator]} {
        if {$numerator == 0 || $denominator == 0} {
            error "magscale $numerator $denominator is not a scale"
        }
    }
    set unit [expr {double($scale) * $numerator / $denominator}]
    if {$unit != round($unit)} {
        error "a Magic unit of $unit nm is not a whole number of nanometres"
    }
    return [expr {int(round($unit))}]
}

# rectangles {x1 y1 x2 y2} of a Magic file on the given layers, in its units
proc bench_mag_rectangles {mag_text layers} {
    set layer ""
    set rectangles {}
    foreach line [split $mag_text \n] {
        if {[regexp {^<< (\S+) >>$} [string trim $line] -> layer]} {
            continue
        }
        if {$layer in $layers && [regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s*$} $line -> x1 y1 x2 y2]} {
            lappend rectangles [list $x1 $y1 $x2 $y2]
        }
    }
    return $rectangles
}

proc bench_mag_width {mag_text} {
    if {![regexp -line {^string FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s*$} $mag_text -> x1 y1 x2 y2]} {
        error "no FIXED_BBOX property"
    }
    return [expr {$x2 - $x1}]
}

# the one rectangle that a set of rectangles covers exactly; a union with a
# notch or a gap is refused, because one contact must be one rectangle here
proc bench_union {rectangles what} {
    if {![llength $rectangles]} {
        error "$what: no rectangle"
    }
    set xs {}
    set ys {}
    foreach rectangle $rectangles {
        lassign $rectangle x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    foreach x [lrange $xs 0 end-1] nextx [lrange $xs 1 end] {
        foreach y [lrange $ys 0 end-1] nexty [lrange $ys 1 end] {
            set covered 0
            foreach rectangle $rectangles {
                lassign $rectangle x1 y1 x2 y2
                if {$x1 <= $x && $nextx <= $x2 && $y1 <= $y && $nexty <= $y2} {
                    set covered 1
                    break
                }
            }
            if {!$covered} {
                error "$what: the rectangles do not cover their bounding box ($x $y to $nextx $nexty is open)"
            }
        }
    }
    return [list [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]]
}

proc bench_site_width {tlef_text site} {
    if {![regexp "SITE $site\\s.*?SIZE\\s+(\[0-9.\]+)\\s+BY\\s+(\[0-9.\]+)\\s*;.*?END $site" $tlef_text -> width height]} {
        error "no SIZE of site $site in the technology LEF"
    }
    return [expr {int(round($width * 1000))}]
}

# the cells of a row in nanometres: site width, and for the inverter and the
# tap their width and contact rectangle (NMOS diffusion with its gate, and the
# tap's p-substrate diffusion)
proc bench_kit_cells {pdk_root} {
    set library [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd]
    set tech [bench_read_file [file join $pdk_root sky130A libs.tech magic sky130A.tech]]
    set site [bench_site_width [bench_read_file [file join $library techlef sky130_fd_sc_hd__nom.tlef]] unithd]

    set cells [dict create site $site]
    foreach {role cell layers} {
        inverter sky130_fd_sc_hd__inv_1 {ndiff ndiffc scnmos}
        tap sky130_fd_sc_hd__tapvpwrvgnd_1 {psubdiff psubdiffcont}
    } {
        set path [file join $library mag $cell.mag]
        set text [bench_read_file $path]
        set unit [bench_mag_unit $tech $text]
        set width [expr {[bench_mag_width $text] * $unit}]
        if {$width % $site} {
            error "$path: width $width nm is not a whole number of $site nm sites"
        }
        set rectangle [lmap value [bench_union [bench_mag_rectangles $text $layers] "$path, [join $layers +]"] {
            expr {$value * $unit}
        }]
        dict set cells $role [dict create cell $cell file $path layers $layers width $width contact $rectangle]
    }
    return $cells
}

# row

# inverters between two taps, the most whose tap pitch stays within the limit
proc bench_group {cells limit_nm} {
    set tap [dict get $cells tap width]
    set inverter [dict get $cells inverter width]
    set group [expr {($limit_nm - $tap) / $inverter}]
    if {$group < 1} {
        error "no inverter fits between two taps $limit_nm nm apart"
    }
    return $group
}

# contacts {name x1 y1 x2 y2} in um of a row of abutted cells: a tap, then
# groups of inverters each closed by a tap
proc bench_row {inverters cells {limit_nm 14000}} {
    if {![string is integer -strict $inverters] || $inverters < 1} {
        error "bench row: inverter count \"$inverters\" is not a whole number from 1"
    }
    set group [bench_group $cells $limit_nm]
    set contacts {}
    set x 0
    set taps 0
    set placed 0
    while 1 {
        if {$placed % $group == 0 || $placed == $inverters} {
            incr taps
            lappend contacts [bench_contact tap$taps/ptap $x [dict get $cells tap contact]]
            incr x [dict get $cells tap width]
            if {$placed == $inverters} {
                break
            }
        }
        incr placed
        lappend contacts [bench_contact inv$placed/vnb $x [dict get $cells inverter contact]]
        incr x [dict get $cells inverter width]
    }
    return $contacts
}

proc bench_contact {name x rectangle} {
    lassign $rectangle x1 y1 x2 y2
    list $name [expr {($x + $x1) / 1000.0}] [expr {$y1 / 1000.0}] [expr {($x + $x2) / 1000.0}] [expr {$y2 / 1000.0}]
}

# largest distance between the centres of neighbouring taps, in um
proc bench_tap_pitch {contacts} {
    set centres {}
    foreach contact $contacts {
        lassign $contact name x1 y1 x2 y2
        if {[string match */ptap $name]} {
            lappend centres [expr {($x1 + $x2) / 2.0}]
        }
    }
    set centres [lsort -real $centres]
    set pitch 0.0
    foreach x [lrange $centres 0 end-1] next [lrange $centres 1 end] {
        set pitch [expr {max($pitch, $next - $x)}]
    }
    return [expr {round($pitch * 1e6) / 1e6}]
}

# run outputs

# the fields of a run's one output line, each a finite number; WORDS maps each
# field to integer or double
proc bench_parse_run {text words} {
    set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*$}]
    if {[llength $lines] != 1} {
        error "run output has [llength $lines] lines, expected one: [string range $text 0 200]"
    }
    set values [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $values] != 2 * [dict size $words]} {
        error "run output \"[lindex $lines 0]\" is not the fields [join [dict keys $words] {, }]"
    }
    set run [dict create]
    foreach {key value} $values {
        if {![dict exists $words $key] || [dict exists $run $key]} {
            error "run output \"[lindex $lines 0]\": unexpected field $key"
        }
        set kind [dict get $words $key]
        if {![string is $kind -strict $value] || [string match -nocase *n* $value] || $value < 0} {
            error "run output \"[lindex $lines 0]\": $key \"$value\" is not a $kind"
        }
        dict set run $key $value
    }
    return $run
}

proc bench_parse_reduce {text} {
    bench_parse_run $text {inverters integer taps integer contacts integer elements integer
        window_elements integer band integer seconds double}
}

proc bench_parse_exact {text} {
    bench_parse_run $text {elements integer seconds double peak_mb double resistance double}
}

# peak memory in MB from the report of GNU time -v
proc bench_parse_time {text} {
    set found [regexp -all -inline -line {^[ \t]*Maximum resident set size \(kbytes\):[ \t]*(.*?)[ \t]*$} $text]
    if {[llength $found] != 2} {
        error "GNU time output has [expr {[llength $found] / 2}] maximum resident set size lines, expected one"
    }
    set kilobytes [lindex $found 1]
    if {![regexp {^[0-9]+$} $kilobytes] || $kilobytes == 0} {
        error "GNU time output: maximum resident set size \"$kilobytes\" is not a positive whole number of kbytes"
    }
    if {![regexp -line {^[ \t]*Exit status:[ \t]*0[ \t]*$} $text]} {
        error "GNU time output: the run did not exit with status 0"
    }
    return [expr {$kilobytes / 1024.0}]
}

# statistics

proc bench_median {values} {
    if {![llength $values]} {
        error "median of no value"
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# largest over smallest of positive values
proc bench_spread {values} {
    if {![llength $values]} {
        error "spread of no value"
    }
    foreach value $values {
        if {![string is double -strict $value] || !($value > 0)} {
            error "spread: \"$value\" is not a positive number"
        }
    }
    expr {[tcl::mathfunc::max {*}$values] / double([tcl::mathfunc::min {*}$values])}
}

# linearity of one series: POINTS maps inverters to {seconds_per_contact
# peak_mb}; the result holds both spreads over the counts from FROM upwards and
# whether each is within LIMIT
proc bench_linearity {points {from 30} {limit 2.0}} {
    set times {}
    set memories {}
    foreach inverters [lsort -integer [dict keys $points]] {
        if {$inverters < $from} {
            continue
        }
        lassign [dict get $points $inverters] per_contact peak
        lappend times $per_contact
        lappend memories $peak
    }
    if {[llength $times] < 2} {
        error "linearity needs two points from $from inverters, got [llength $times]"
    }
    set time_spread [bench_spread $times]
    set memory_spread [bench_spread $memories]
    dict create time $time_spread time_within [expr {$time_spread <= $limit}] \
        memory $memory_spread memory_within [expr {$memory_spread <= $limit}]
}
