#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
source [file join $here saturation.tcl]
source [file join $here plot.tcl]

proc usage {} {
    puts stderr "usage: tclsh proof/observations.tcl ?-part separation|sidewall? ?-epi THICKNESSES?"
    exit 2
}

# the paper's Figure 6: two 10 x 100 um strips at separation s on an open bulk
set epi_thicknesses {1.04 4.15 16.6}
set epi_resistivities {10 20 40}
set bulk_resistivity 3.5
set ratios {1 1.5 2 3 4 5 6 8 10 12 16 20}

# the paper's Figure 5: the strips of Figure 4 in a die whose walls are D um
# from the contacts' bounding box
set walls {0 2.5 5 10 15 20 30 40 60 80 120}
set sidewall_family epi22_bulk3p5
set sidewall_contacts {c1 {-25 -50 -15 50} c2 {15 -50 25 50}}

# the paper's rules of thumb, in epi thicknesses, quoted for comparison only
set paper_saturation 4
set paper_sidewall 2

set parts {separation sidewall}
if {[llength $argv] % 2} {
    usage
}
foreach {option value} $argv {
    switch -- $option {
        -part {
            if {$value ni {separation sidewall}} {
                usage
            }
            set parts [list $value]
        }
        -epi {
            if {![llength $value]} {
                usage
            }
            foreach thickness $value {
                if {$thickness ni $epi_thicknesses} {
                    puts stderr "observations: epi thickness $thickness is none of $epi_thicknesses"
                    exit 2
                }
            }
            set chosen {}
            foreach thickness $epi_thicknesses {
                if {$thickness in $value} {
                    lappend chosen $thickness
                }
            }
            set epi_thicknesses $chosen
        }
        default {
            usage
        }
    }
}
set words [lmap word $argv {expr {[regexp {\s} $word] ? "\"$word\"" : $word}}]
set command [string trim "tclsh proof/observations.tcl [join $words]"]

proc tag {value} {
    string map {. p} [format %.10g $value]
}

proc coordinate {value} {
    format %.10g $value
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# every extraction runs bin/extract.tcl in its own tclsh, at most workers at a
# time; jobs are {label stackfile geometryfile}
proc extract_all {jobs workers} {
    global pool
    array unset pool
    set pool(running) 0
    set pool(results) {}
    set pool(failures) {}
    set script [file join $::proof::root bin extract.tcl]
    if {![file isfile $script]} {
        error "extractor $script: no such file"
    }
    set waiting $jobs
    while {[llength $waiting] || $pool(running)} {
        while {[llength $waiting] && $pool(running) < $workers} {
            set waiting [lassign $waiting job]
            lassign $job label stackfile geometryfile
            set channel [open |[list [info nameofexecutable] $script -stack $stackfile -geometry $geometryfile \
                -format list 2>@1] r]
            fconfigure $channel -blocking 0
            set pool(output,$label) ""
            fileevent $channel readable [list extract_done $channel $label $geometryfile]
            incr pool(running)
        }
        vwait pool(running)
    }
    if {[llength $pool(failures)]} {
        error [join $pool(failures) \n]
    }
    return $pool(results)
}

proc extract_done {channel label geometryfile} {
    global pool
    append pool(output,$label) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    set output [string trimright $pool(output,$label) \n]
    unset pool(output,$label)
    if {$status} {
        lappend pool(failures) "$label: extractor failed on $geometryfile: $output"
    } elseif {[catch {::proof::parse_extractor $output} result]} {
        lappend pool(failures) "$label: $result (geometry $geometryfile)"
    } else {
        dict set pool(results) $label $result
    }
    incr pool(running) -1
}

proc same_box {a b} {
    expr {[lmap value $a {expr {double($value)}}] eq [lmap value $b {expr {double($value)}}]}
}

# the committed mesh result of a geometry in either proof set, as {ohm nodes
# set}, or an empty list; the geometry file beside it must hold the contacts
# and die built here, since the result names its geometry only
proc committed_mesh {family stackname geometry contacts die} {
    set found {}
    foreach set {heldout tuning} {
        if {[file exists [::proof::result_file $family $set $geometry]]} {
            lappend found $set
        }
    }
    if {![llength $found]} {
        return {}
    }
    if {[llength $found] > 1} {
        error "sidewall: $geometry has mesh results in both the held-out and the tuning set of $family"
    }
    set set [lindex $found 0]
    set path [::proof::result_file $family $set $geometry]
    set result [::proof::read_result $path]
    if {[dict get $result geometry] ne $geometry || [dict get $result stack] ne $stackname} {
        error "sidewall: $path holds [dict get $result geometry] on [dict get $result stack],\
            expected $geometry on $stackname"
    }

    set sources [glob -nocomplain [file join $::proof::root tests cases proof $set * $geometry.geom]]
    if {![llength $sources]} {
        error "sidewall: no geometry $geometry.geom in the $set set for the mesh result $path"
    }
    foreach source $sources {
        set held [::proof::read_geometry $source]
        set same [expr {[dict size [dict get $held contacts]] == [dict size $contacts]}]
        dict for {name box} $contacts {
            if {![dict exists $held contacts $name] || ![same_box [dict get $held contacts $name] $box]} {
                set same 0
            }
        }
        set heldbox [expr {[dict get $held die] eq "" ? "" : [dict get $held die box]}]
        if {!$same || ![same_box $heldbox $die]} {
            error "sidewall: geometry $source differs from $geometry as built here"
        }
    }
    set value [::proof::pair_value [dict get $result pairs] c1 c2]
    if {$value eq "" || $value eq "Inf"} {
        error "sidewall: $path has no finite c1-c2 resistance"
    }
    return [list $value [dict get $result nodes] $set]
}

proc finding_text {finding key} {
    if {[dict get $finding status] eq "never"} {
        return never
    }
    format "%.4g um, %.3g t" [dict get $finding $key] [dict get $finding thicknesses]
}

proc curve_label {thickness resistivity} {
    return "$thickness um, $resistivity ohm cm"
}

if {[catch {
    set started [clock milliseconds]
    set workers [::proof::workers]
    set ::env(OMP_NUM_THREADS) 1
    set folder [file join [::proof::workdir] observations]
    file mkdir $folder
    set results [file join $::proof::root doc results]

    # stacks and geometries
    set jobs {}
    set curves {}
    if {"separation" in $parts} {
        foreach thickness $epi_thicknesses {
            foreach resistivity $epi_resistivities {
                set name epi[tag $thickness]_r[tag $resistivity]_bulk[tag $bulk_resistivity]_open
                set stackfile [write_file [file join $folder $name.stack] \
                    "stack $name\nlayer epi -thickness $thickness -resistivity $resistivity\nlayer bulk -resistivity $bulk_resistivity\nbottom open\n"]
                set labels {}
                foreach ratio $ratios {
                    set half [expr {$ratio * $thickness / 2.0}]
                    set geometry strips_t[tag $thickness]_s[tag $ratio]
                    set geometryfile [file join $folder $geometry.geom]
                    write_file $geometryfile [join [list "geometry $geometry" \
                        "contact c1 -box {[coordinate [expr {-$half - 10}]] -50 [coordinate [expr {-$half}]] 50}" \
                        "contact c2 -box {[coordinate $half] -50 [coordinate [expr {$half + 10}]] 50}"] \n]\n
                    set label ${name}_s[tag $ratio]
                    lappend jobs [list $label $stackfile $geometryfile]
                    lappend labels $label
                }
                dict set curves [list $thickness $resistivity] [dict create stack $stackfile labels $labels]
            }
        }
    }

    if {"sidewall" in $parts} {
        set sidewall_stack [file join $::proof::root stacks $sidewall_family.stack]
        if {![file isfile $sidewall_stack]} {
            error "sidewall: stack $sidewall_stack: no such file"
        }
        set stack [::proof::read_stack $sidewall_stack]
        set sidewall_thickness [dict get [lindex [dict get $stack layers] 0] thickness]
        lassign [dict get $sidewall_contacts c1] x1 y1 x2 y2
        lassign [dict get $sidewall_contacts c2] u1 v1 u2 v2
        set bounds [list [expr {min($x1, $u1)}] [expr {min($y1, $v1)}] [expr {max($x2, $u2)}] [expr {max($y2, $v2)}]]
        set dies {}
        foreach wall [list {*}$walls nodie] {
            set geometry [expr {$wall eq "nodie" ? "fig5_nodie" : "fig5_d[tag $wall]"}]
            set lines [list "geometry $geometry"]
            dict for {name box} $sidewall_contacts {
                lappend lines "contact $name -box {$box}"
            }
            set die ""
            if {$wall ne "nodie"} {
                lassign $bounds bx1 by1 bx2 by2
                set die [lmap value [list [expr {$bx1 - $wall}] [expr {$by1 - $wall}] [expr {$bx2 + $wall}] \
                    [expr {$by2 + $wall}]] {coordinate $value}]
                lappend lines "die -box {$die}"
            }
            dict set dies $wall $die
            set geometryfile [write_file [file join $folder $geometry.geom] [join $lines \n]\n]
            lappend jobs [list $geometry $sidewall_stack $geometryfile]
        }
    }

    set extracted [extract_all $jobs $workers]
    foreach job $jobs {
        lassign $job label stackfile geometryfile
        set entry [dict get $extracted $label]
        ::proof::check_extracted $entry [::proof::read_geometry $geometryfile]
        ::proof::check_bottom $entry [dict get [::proof::read_stack $stackfile] bottom]
    }

    set lines [list "# generated by proof/observations.tcl ($command) on [::proof::today]"]
    set limit [format %g [expr {$::proof::observation_limit * 100}]]

    if {"separation" in $parts} {
        # resistance against separation
        lappend lines "" "# separation: two 10 x 100 um strips side by side at separation s, on an epi of\
            [join $epi_resistivities {, }] ohm cm and [join $epi_thicknesses {, }] um over a $bulk_resistivity ohm cm bulk with\
            an open bottom (no chip bottom, no die), c1-c2 two-terminal resistance in ohm"
        lappend lines "# saturation: the least sampled s from which every later step changes R by less than\
            $limit % per epi thickness t of added separation; the paper's rule is about $paper_saturation t"
        set header [format %-6s s/t]
        dict for {key curve} $curves {
            lassign $key thickness resistivity
            append header [format " %12s" $thickness/$resistivity]
        }
        lappend lines $header
        set curve_values {}
        set index 0
        foreach ratio $ratios {
            set row [format %-6s $ratio]
            dict for {key curve} $curves {
                set entry [dict get $extracted [lindex [dict get $curve labels] $index]]
                set value [::proof::pair_value [dict get $entry pairs] c1 c2]
                if {$value eq "" || $value eq "Inf"} {
                    error "separation [lindex [dict get $curve labels] $index]: no finite c1-c2 resistance"
                }
                append row [format " %12.6g" $value]
                dict lappend curve_values $key $value
            }
            lappend lines $row
            incr index
        }

        lappend lines [format "%-22s %11s %9s %14s %9s %8s" curve elements seconds "saturation um" "s/t" paper]
        set findings {}
        set plotted {}
        set colours [dict create 1.04 #2e8b57 4.15 #c0392b 16.6 #1f5fa8]
        set styles [dict create 10 dotted 20 solid 40 dashed]
        set shapes [dict create 1.04 diamond 4.15 plus 16.6 square]
        dict for {key curve} $curves {
            lassign $key thickness resistivity
            set separations [lmap ratio $ratios {expr {$ratio * $thickness}}]
            set values [dict get $curve_values $key]
            set finding [::proof::saturation $separations $values $thickness]
            set label [curve_label $thickness $resistivity]
            dict set findings $label $finding
            set elements [lmap job [dict get $curve labels] {dict get $extracted $job elements}]
            set seconds [lmap job [dict get $curve labels] {dict get $extracted $job seconds}]
            set shown [expr {[dict get $finding status] eq "never" ? {never -} : [list \
                [format %.4g [dict get $finding separation]] [format %.3g [dict get $finding thicknesses]]]}]
            lappend lines [format "%-22s %11s %9.3f %14s %9s %8s" $label \
                [tcl::mathfunc::min {*}$elements]-[tcl::mathfunc::max {*}$elements] \
                [tcl::mathfunc::max {*}$seconds] {*}$shown "~$paper_saturation"]
            set points {}
            foreach separation $separations value $values {
                lappend points $separation $value
            }
            lappend plotted [dict create label $label points $points colour [dict get $colours $thickness] \
                line [dict get $styles $resistivity] marker [dict get $shapes $thickness]]
        }
        set span [::proof::finding_span $findings]
        if {[llength [dict get $span never]]} {
            lappend lines "never saturated: [join [dict get $span never] {; }]"
        }
        if {[dict get $span least] ne ""} {
            lassign [dict get $span least] low lowest
            lassign [dict get $span largest] high highest
            lappend lines [format "saturation spans %.3g t (%s) to %.3g t (%s)" $lowest $low $highest $high]
        }

        set svg [write_file [file join $folder observations_separation.svg] [::proof::plot::svg [dict create \
            title "Two 10 x 100 um strips against separation, open $bulk_resistivity ohm cm bulk" \
            xlabel "separation s (um)" ylabel "R c1-c2 (ohm)" xlog 1 series $plotted]]]
        ::proof::plot::png $svg [file join $results observations_separation.png]
    }

    if {"sidewall" in $parts} {
        # resistance against wall distance
        set reference [dict get $extracted fig5_nodie]
        set reference_value [::proof::pair_value [dict get $reference pairs] c1 c2]
        if {$reference_value eq "" || $reference_value eq "Inf"} {
            error "sidewall fig5_nodie: no finite c1-c2 resistance"
        }
        set mesh {}
        foreach wall [list {*}$walls nodie] {
            set geometry [expr {$wall eq "nodie" ? "fig5_nodie" : "fig5_d[tag $wall]"}]
            set found [committed_mesh $sidewall_family [dict get $stack name] $geometry $sidewall_contacts \
                [dict get $dies $wall]]
            if {[llength $found]} {
                dict set mesh $wall $found
            }
        }
        if {![dict exists $mesh nodie] || [dict size $mesh] < 3} {
            error "sidewall: the mesh needs a committed result with no die and at least two with one\
                (proof/results/$sidewall_family)"
        }

        lappend lines "" "# sidewall: strips c1 {[dict get $sidewall_contacts c1]} and c2 {[dict get $sidewall_contacts c2]}\
            on $sidewall_family ($sidewall_thickness um epi, [dict get $stack bottom] bottom) in a die whose walls are D um\
            from the contacts' bounding box, c1-c2 two-terminal resistance in ohm; extractor with wall images,\
            mesh from the committed results of the proof sets"
        lappend lines "# negligible: the least sampled D from which every later R is within $limit % of R with\
            no die; the paper's rule is about $paper_sidewall t"
        lappend lines [format "%-6s %6s %14s %14s %9s %14s %9s %9s %s" D_um D/t "extractor ohm" "mesh ohm" "error %" \
            "no die ext %" elements nodes set]
        set distances {}
        set values {}
        set mesh_distances {}
        set mesh_values {}
        set mesh_reference [lindex [dict get $mesh nodie] 0]
        set extractor_points {}
        set mesh_points {}
        foreach wall [list {*}$walls nodie] {
            set geometry [expr {$wall eq "nodie" ? "fig5_nodie" : "fig5_d[tag $wall]"}]
            set entry [dict get $extracted $geometry]
            set value [::proof::pair_value [dict get $entry pairs] c1 c2]
            if {$value eq "" || $value eq "Inf"} {
                error "sidewall $geometry: no finite c1-c2 resistance"
            }
            set shown [list - - - -]
            if {[dict exists $mesh $wall]} {
                lassign [dict get $mesh $wall] other nodes set
                set shown [list [format %.6g $other] [format %+.3f [expr {($value - $other) / $other * 100.0}]] \
                    $nodes $set]
            }
            set ratio [expr {$wall eq "nodie" ? "-" : [format %.3g [expr {$wall / $sidewall_thickness}]]}]
            lappend lines [format "%-6s %6s %14.6g %14s %9s %+14.3f %9d %9s %s" $wall $ratio $value {*}[lrange $shown 0 1] \
                [expr {($value - $reference_value) / $reference_value * 100.0}] [dict get $entry elements] \
                {*}[lrange $shown 2 3]]
            if {$wall eq "nodie"} continue
            lappend distances $wall
            lappend values $value
            lappend extractor_points $wall $value
            if {[dict exists $mesh $wall]} {
                lappend mesh_distances $wall
                lappend mesh_values [lindex [dict get $mesh $wall] 0]
                lappend mesh_points $wall [lindex [dict get $mesh $wall] 0]
            }
        }
        set from_extractor [::proof::negligible_distance $distances $values $reference_value $sidewall_thickness]
        set from_mesh [::proof::negligible_distance $mesh_distances $mesh_values $mesh_reference $sidewall_thickness]
        lappend lines "negligible extractor [finding_text $from_extractor distance] (paper about $paper_sidewall t)"
        lappend lines "negligible mesh [finding_text $from_mesh distance] (paper about $paper_sidewall t)"

        set far [lindex $walls end]
        set svg [write_file [file join $folder observations_sidewall.svg] [::proof::plot::svg [dict create \
            title "Strips c1 and c2 on $sidewall_family against wall distance" \
            xlabel "distance D from the contacts' bounding box to the die walls (um)" ylabel "R c1-c2 (ohm)" \
            series [list \
                [dict create label "extractor, wall images" points $extractor_points colour #1f5fa8 line solid marker circle] \
                [dict create label "extractor, no die" points [list 0 $reference_value $far $reference_value] \
                    colour #1f5fa8 line dashed marker none] \
                [dict create label "mesh" points $mesh_points colour #c0392b line none marker square] \
                [dict create label "mesh, no die" points [list 0 $mesh_reference $far $mesh_reference] \
                    colour #c0392b line dotted marker none]]]]]
        ::proof::plot::png $svg [file join $results observations_sidewall.png]
    }

    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    lappend lines "" [format "wall time %.0f s, %d extractions, %d workers" $seconds [llength $jobs] $workers]
} message]} {
    puts stderr "observations: $message"
    exit 1
}

::proof::write_result [file join $::proof::root proof results observations_report.txt] [join $lines \n]\n
puts [join $lines \n]
