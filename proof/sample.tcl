namespace eval ::proof {
    # family -> stack file, geometry folder name, CI sample; the refinement
    # geometry of CI is the hardest of the committed tuning estimates
    variable families [dict create \
        uniform15 [dict create \
            stack stacks/uniform15.stack \
            folder uniform15 \
            sample {squares10_d30 cell_pair_unequal}] \
        epi7_p0p05 [dict create \
            stack stacks/epi7_p0p05_open.stack \
            folder epi7_p0p05_open \
            sample {strips_d30 cell_pair_unequal}] \
        epi7_p0p05_backside [dict create \
            stack stacks/epi7_p0p05_backside.stack \
            folder epi7_p0p05_backside \
            sample {strips_d30 cell_pair_unequal}]]

    # the nine epi20 stacks share one geometry folder; the 10 um chips have a
    # second one of pairs far apart against the chip thickness
    foreach bulk {b0p05 b1 b100} {
        foreach bottom {open t10 t300} {
            set folders epi20_7um
            if {$bottom eq "t10"} {
                lappend folders epi20_7um_t10
            }
            dict set families epi20_7um_${bulk}_$bottom [dict create \
                stack stacks/epi20_7um_${bulk}_$bottom.stack \
                folder $folders \
                sample {strips_d30 cell_pair_unequal}]
        }
    }
    unset folders
    unset bulk bottom

    dict set families epi22_bulk3p5 [dict create \
        stack stacks/epi22_bulk3p5.stack \
        folder epi22_bulk3p5 \
        sample {fig5_d2p5 cell_pair_narrow}]

    # group -> families; each group is one bench and one set of spec rows
    variable groups [dict create \
        uniform15 {uniform15} \
        epi7_p0p05 {epi7_p0p05} \
        epi7_p0p05_backside {epi7_p0p05_backside} \
        epi20_7um_open {epi20_7um_b0p05_open epi20_7um_b1_open epi20_7um_b100_open} \
        epi20_7um_t10 {epi20_7um_b0p05_t10 epi20_7um_b1_t10 epi20_7um_b100_t10} \
        epi20_7um_t300 {epi20_7um_b0p05_t300 epi20_7um_b1_t300 epi20_7um_b100_t300} \
        epi22_bulk3p5 {epi22_bulk3p5}]

    # why each sample geometry is there
    variable reasons [dict create \
        squares10_d30 "paper-scale pair that catches the planted faults on uniform15" \
        strips_d30 "paper-scale pair that catches the planted faults on epi7_p0p05, and the structure of the paper's Figure 4 on the finite and epi20 stacks" \
        cell_pair_unequal "cell-scale pair of unequal contacts, the cheapest cell-scale deck" \
        fig5_d2p5 "the strips of the paper's Figure 5 with die walls 2.5 um away, a paper-scale pair whose walls bear on it most" \
        cell_pair_narrow "cell-scale pair in a die 8 um wide, where the images of all four walls bear on it"]
}

proc ::proof::family {name} {
    variable families
    if {![dict exists $families $name]} {
        error "unknown family $name (known: [join [dict keys $families] {, }])"
    }
    return [dict get $families $name]
}

proc ::proof::group {name} {
    variable groups
    if {![dict exists $groups $name]} {
        error "unknown group $name (known: [join [dict keys $groups] {, }])"
    }
    return [dict get $groups $name]
}

# families chosen on a command line by -family F or -group G, all by default
proc ::proof::chosen_families {{option ""} {value ""}} {
    switch -- $option {
        -family {
            family $value
            return [list $value]
        }
        -group {
            return [group $value]
        }
        "" {
            return [dict keys $::proof::families]
        }
        default {
            error "unknown option $option (known: -family, -group)"
        }
    }
}

proc ::proof::family_stack {name} {
    return [file join $::proof::root [dict get [family $name] stack]]
}

proc ::proof::geometry_files {name set} {
    if {$set ni {heldout tuning}} {
        error "unknown set $set (known: heldout, tuning)"
    }
    set files {}
    foreach folder [dict get [family $name] folder] {
        set path [file join $::proof::root tests cases proof $set $folder]
        lappend files {*}[glob -nocomplain -directory $path *.geom]
    }
    if {![llength $files]} {
        error "no geometry in [join [dict get [family $name] folder] {, }] of the $set set"
    }
    set names [lmap file $files {file tail $file}]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "two geometries of one name in the $set folders of $name"
    }
    return [lsort $files]
}

proc ::proof::result_file {name set geometry} {
    return [file join $::proof::root proof results $name $set $geometry.txt]
}

# families with a committed held-out folder; a family that has one must have
# every result in it, which read_result checks where the folder is used
proc ::proof::committed_families {} {
    set found {}
    foreach name [dict keys $::proof::families] {
        if {[file isdirectory [file join $::proof::root proof results $name heldout]]} {
            lappend found $name
        }
    }
    return $found
}

proc ::proof::uncommitted_families {} {
    set committed [committed_families]
    set missing {}
    foreach name [dict keys $::proof::families] {
        if {$name ni $committed} {
            lappend missing $name
        }
    }
    return $missing
}

# node budget of a geometry's base mesh: held-out geometries outside the CI
# sample may be larger, since they are solved once and committed
proc ::proof::budget_of {family set name} {
    if {$set eq "heldout" && $name ni [dict get [family $family] sample]} {
        return [dict get $::proof::recipe heldout_budget]
    }
    return [dict get $::proof::recipe budget]
}

# hardest tuning geometry over several families as {family geometry}; the
# first family listed wins a tie
proc ::proof::hardest_of {estimates families} {
    set chosen ""
    foreach family $families {
        set geometry [hardest $estimates $family]
        set pct [lindex [dict get $estimates $family $geometry] 1]
        if {$chosen eq "" || $pct > $largest} {
            set chosen [list $family $geometry]
            set largest $pct
        }
    }
    if {$chosen eq ""} {
        error "tuning estimates: no family given"
    }
    return $chosen
}
