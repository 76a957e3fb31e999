namespace eval ::proof {
    variable workdir ""
    variable version ""
    variable pool
}

proc ::proof::workdir {} {
    variable workdir
    if {$workdir eq ""} {
        set workdir [file join $::proof::root build proof]
    }
    return $workdir
}

proc ::proof::sha256 {text} {
    return [lindex [exec sha256sum << $text] 0]
}

proc ::proof::ngspice_version {} {
    variable version
    if {$version eq ""} {
        if {[catch {exec ngspice --version 2>@1} text]} {
            error "ngspice: cannot run: $text"
        }
        foreach line [split $text \n] {
            if {[regexp {^\*\* (ngspice-\S+ : .*)$} $line - found]} {
                set version [string trim $found]
            }
        }
        if {$version eq ""} {
            error "ngspice: no version line in: $text"
        }
    }
    return $version
}

# deck text of a plan; one op per excitation, every mesh in the same op
proc ::proof::deck {plan title} {
    set resistors {}
    set sources {}
    set nodes 0
    foreach mesh [dict get $plan meshes] {
        set built [network $mesh resistors]
        incr nodes [dict get $built nodes]
        lappend sources [list [dict get $mesh mode] [dict get $built sources]]
    }
    set lines [list $title .options\ klu {*}$resistors]
    set excitations {}
    foreach entry $sources {
        lassign $entry mode list
        set driven {}
        foreach source $list {
            lassign $source name node contact kind
            lappend lines "$name $node 0 dc 0"
            if {!($mode eq "odd" && $kind eq "self")} {
                lappend driven $name
            }
        }
        lappend excitations $driven
    }
    set count 0
    foreach driven $excitations {
        set count [expr {max($count, [llength $driven])}]
    }
    set names {}
    foreach entry $sources {
        foreach source [lindex $entry 1] {
            lappend names [lindex $source 0]
        }
    }
    lappend lines .control "set numdgt=15"
    set on {}
    for {set k 0} {$k < $count} {incr k} {
        foreach name $on {
            lappend lines "alter $name dc = 0"
        }
        set on {}
        foreach driven $excitations {
            if {$k < [llength $driven]} {
                lappend on [lindex $driven $k]
                lappend lines "alter [lindex $driven $k] dc = 1"
            }
        }
        lappend lines op "echo excitation [expr {$k + 1}]"
        foreach name $names {
            lappend lines "print i($name)"
        }
    }
    lappend lines quit .endc .end
    set text [join $lines \n]\n
    return [dict create text $text nodes $nodes sources $sources excitations $excitations \
        count $count names $names]
}

# log of one run: terminal currents by excitation
proc ::proof::parse_log {path names count} {
    if {![file isfile $path]} {
        error "ngspice log $path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set currents {}
    set excitation 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {error|singular|gmin|source stepping|transient|timestep too small|no convergence|warning|fatal|abort|cannot|can't|not found|unknown} $line]} {
            error "ngspice log $path:$number: $line"
        }
        if {[string trim $line] eq ""} continue
        if {[regexp {^excitation (\d+)$} $line - excitation]} {
            continue
        }
        if {[regexp {^i\((v[a-z0-9]+)\) = (\S+)$} $line - name value]} {
            if {!$excitation || ![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "ngspice log $path:$number: unparsed line: $line"
            }
            dict set currents $excitation $name $value
            continue
        }
        if {[regexp {^(Note: No compatibility mode selected!|Circuit: .*|Doing analysis at TEMP = .*|Using KLU as Direct Linear Solver| Reference value : .*|No\. of Data Rows : 1|ngspice-\S+ done)$} $line]} {
            continue
        }
        error "ngspice log $path:$number: unparsed line: $line"
    }
    for {set k 1} {$k <= $count} {incr k} {
        foreach name $names {
            if {![dict exists $currents $k $name]} {
                error "ngspice log $path: no value for i($name) in excitation $k"
            }
        }
    }
    if {[dict size $currents] != $count} {
        error "ngspice log $path: [dict size $currents] excitations, expected $count"
    }
    return $currents
}

proc ::proof::cache_path {key} {
    return [file join [workdir] cache $key.txt]
}

proc ::proof::cache_load {key names count} {
    set path [cache_path $key]
    if {![file isfile $path]} {
        return ""
    }
    set channel [open $path r]
    set entry [read $channel]
    close $channel
    if {[catch {dict get $entry currents} currents] || [catch {dict get $entry seconds}]} {
        error "cache $path: garbled"
    }
    for {set k 1} {$k <= $count} {incr k} {
        foreach name $names {
            if {![dict exists $currents $k $name]} {
                error "cache $path: no value for i($name) in excitation $k"
            }
        }
    }
    return $entry
}

proc ::proof::cache_store {key entry} {
    set path [cache_path $key]
    file mkdir [file dirname $path]
    set channel [open $path.new w]
    puts $channel $entry
    close $channel
    file rename -force $path.new $path
}

# solve decks with a pool of ngspice runs, one thread each
# a job is {label deck}; the result of each is a dict with currents, seconds, key, log
proc ::proof::solve {jobs {workers 1}} {
    variable pool
    set version [ngspice_version]
    array unset pool
    set pool(results) {}
    set pool(failures) {}
    set pool(running) 0
    set waiting {}
    foreach job $jobs {
        lassign $job label deck
        set key [sha256 "[dict get $deck text]\n$version"]
        set entry [cache_load $key [dict get $deck names] [dict get $deck count]]
        if {$entry ne ""} {
            dict set pool(results) $label [dict merge $entry [dict create key $key cached 1]]
            continue
        }
        set folder [file join [workdir] runs $label]
        file delete -force $folder
        file mkdir $folder
        set channel [open [file join $folder deck.cir] w]
        puts -nonewline $channel [dict get $deck text]
        close $channel
        set channel [open [file join $folder .spiceinit] w]
        puts $channel "set num_threads=1"
        close $channel
        lappend waiting [list $label $deck $key $folder]
    }
    # largest decks first, so the pool ends together
    set waiting [lsort -decreasing -command ::proof::by_nodes $waiting]
    while {[llength $waiting] || $pool(running)} {
        while {[llength $waiting] && $pool(running) < $workers} {
            set job [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            lassign $job label deck key folder
            # the pipe stays open until ngspice exits, so its end times the run
            set log [open [file join $folder ngspice.log] w]
            set channel [open |[list env -C $folder OMP_NUM_THREADS=1 ngspice -b deck.cir 2>@1] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list ::proof::solve_done $channel $log $job [clock milliseconds]]
            incr pool(running)
        }
        vwait ::proof::pool(running)
    }
    if {[llength $pool(failures)]} {
        error [join $pool(failures) \n]
    }
    return $pool(results)
}

proc ::proof::by_nodes {a b} {
    expr {[dict get [lindex $a 1] nodes] - [dict get [lindex $b 1] nodes]}
}

proc ::proof::solve_done {channel output job started} {
    variable pool
    puts -nonewline $output [read $channel]
    if {![eof $channel]} {
        return
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    close $output
    lassign $job label deck key folder
    set log [file join $folder ngspice.log]
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    if {$status} {
        lappend pool(failures) "ngspice failed on $label: $message (log $log)"
    } elseif {[catch {parse_log $log [dict get $deck names] [dict get $deck count]} currents]} {
        lappend pool(failures) "$currents (run $label)"
    } else {
        set channel [open $log r]
        set tail [lrange [split [string trim [read $channel]] \n] end-5 end]
        close $channel
        set entry [dict create currents $currents seconds $seconds version [ngspice_version] \
            nodes [dict get $deck nodes] log $tail]
        cache_store $key $entry
        dict set pool(results) $label [dict merge $entry [dict create key $key cached 0]]
    }
    incr pool(running) -1
}
