#!/usr/bin/env tclsh
# scaling benchmark: banded reductions of rows of inverters and the exact
# network from 1,000 to 16,000 elements, each run a fresh process under GNU
# time; writes its tables to build/bench/tables.rst and the plot to
# doc/results/bench.png
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bench_measure.tcl]
source [file join $root proof plot.tcl]

set usage "usage: tclsh scripts/bench.tcl ?-slots \"CORES CORES ...\"? ?-wide CORES|none? ?-runs N? ?-part all|banded|exact|wide|report?"
set options [dict create -slots 0,1 -wide 0-[expr {[exec nproc] - 1}] -runs 3 -part all]
if {[llength $argv] % 2} {
    puts stderr $usage
    exit 2
}
foreach {option value} $argv {
    if {![dict exists $options $option]} {
        puts stderr $usage
        exit 2
    }
    dict set options $option $value
}
set slots [dict get $options -slots]
set wide [dict get $options -wide]
set runs [dict get $options -runs]
set part [dict get $options -part]
if {![llength $slots] || ![string is integer -strict $runs] || $runs < 1 || $part ni {all banded exact wide report}} {
    puts stderr $usage
    exit 2
}

set stacks {uniform15 epi7_p0p05_open}
set bands {3 9}
set counts {10 30 100 300 1000}
set element_counts {1000 2000 4000 8000 12000 16000}
set folder [file join $root build bench]
set raw [file join $folder raw]

# cores of a taskset list such as 4,5 or 0-7
proc core_count {cores} {
    set count 0
    foreach piece [split $cores ,] {
        if {[regexp {^(\d+)-(\d+)$} $piece -> first last] && $last >= $first} {
            incr count [expr {$last - $first + 1}]
        } elseif {[regexp {^\d+$} $piece]} {
            incr count
        } else {
            error "cores \"$cores\" is not a taskset list"
        }
    }
    return $count
}

proc commit {} {
    global root
    set head [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} {
        append head +changes
    }
    return $head
}

# jobs

proc banded_jobs {} {
    global stacks bands counts runs
    set jobs {}
    foreach inverters [lreverse $counts] {
        foreach band [lreverse $bands] {
            foreach stack $stacks {
                for {set run 1} {$run <= $runs} {incr run} {
                    lappend jobs [list banded_${stack}_b${band}_n$inverters.r$run \
                        [list scripts/bench_run.tcl stacks/$stack.stack $inverters $band]]
                }
            }
        }
    }
    return $jobs
}

proc exact_jobs {label} {
    global element_counts runs
    set jobs {}
    foreach elements [lreverse $element_counts] {
        for {set run 1} {$run <= $runs} {incr run} {
            lappend jobs [list ${label}_e$elements.r$run [list scripts/time_exact.tcl $elements]]
        }
    }
    return $jobs
}

# runs JOBS {name {script args}} on the core lists of SLOTS, one job a slot at
# a time, with as many threads as the slot has cores
proc run_jobs {jobs slots} {
    global root raw
    file mkdir $raw
    set ::pending $jobs
    set ::running 0
    set ::failed {}
    foreach cores $slots {
        start_next $cores
    }
    while {$::running} {
        vwait ::running
    }
    if {[llength $::failed]} {
        puts stderr "bench: runs failed: [join $::failed {, }]"
    }
}

proc start_next {cores} {
    global root raw
    if {![llength $::pending]} {
        return
    }
    set ::pending [lassign $::pending job]
    lassign $job name command
    set threads [core_count $cores]
    foreach variable {OMP_NUM_THREADS OPENBLAS_NUM_THREADS UBIETY_WORKERS} {
        set ::env($variable) $threads
    }
    foreach suffix {out err time} {
        file delete [file join $raw $name.$suffix]
    }
    set line [list taskset -c $cores /usr/bin/time -v -o [file join $raw $name.time] tclsh {*}$command]
    set channel [open [file join $raw $name.run] w]
    puts $channel "commit [commit] cores $cores threads $threads started [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S}]"
    puts $channel "command cd [list $root] && OMP_NUM_THREADS=$threads $line"
    close $channel
    set pipe [open |[concat $line [list 2> [file join $raw $name.err] < /dev/null]] r]
    set ::output($name) ""
    fileevent $pipe readable [list finished $pipe $cores $name]
    incr ::running
    puts "bench: $name started on cores $cores"
}

proc finished {pipe cores name} {
    global raw
    append ::output($name) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    set channel [open [file join $raw $name.out] w]
    puts -nonewline $channel $::output($name)
    close $channel
    unset ::output($name)
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        lappend ::failed $name
        puts stderr "bench: $name failed: $message"
    } else {
        puts "bench: $name done"
    }
    start_next $cores
    incr ::running -1
}

# results

proc read_run {name parser} {
    global raw
    set run [$parser [bench_read_file [file join $raw $name.out]]]
    dict set run peak_mb [bench_parse_time [bench_read_file [file join $raw $name.time]]]
    return $run
}

proc runs_of {prefix parser} {
    global runs
    set list {}
    for {set run 1} {$run <= $runs} {incr run} {
        if {[catch {read_run $prefix.r$run $parser} result]} {
            error "$prefix.r$run: $result"
        }
        lappend list $result
    }
    return $list
}

proc list_table {title header rows} {
    set lines [list ".. list-table:: $title" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return [join $lines \n]\n
}

proc commits_of {names} {
    global raw
    set commits {}
    set cores {}
    foreach name $names {
        set text [bench_read_file [file join $raw $name.run]]
        regexp -line {^commit (\S+) cores (\S+)} $text -> commit core_list
        lappend commits $commit
        lappend cores $core_list
    }
    return "commit [join [lsort -unique $commits] {, }] on cores [join [lsort -unique $cores] {, }]"
}

proc report {} {
    global stacks bands counts element_counts runs folder wide root
    set text ""
    set names {}
    set plotted {}
    set colours {uniform15 {#1f4e9c #6a9fe0} epi7_p0p05_open {#b03a2e #e8907f}}
    set verdicts {}
    set misses 0

    foreach stack $stacks {
        foreach band $bands {
            set rows {}
            set points {}
            set series {}
            foreach inverters $counts {
                set prefix banded_${stack}_b${band}_n$inverters
                set measured [runs_of $prefix bench_parse_reduce]
                for {set run 1} {$run <= $runs} {incr run} {
                    lappend names $prefix.r$run
                }
                set first [lindex $measured 0]
                foreach run $measured {
                    foreach key {inverters contacts elements window_elements band} {
                        if {[dict get $run $key] != [dict get $first $key]} {
                            error "$prefix: runs disagree on $key"
                        }
                    }
                }
                set seconds [bench_median [lmap run $measured {dict get $run seconds}]]
                set peak [bench_median [lmap run $measured {dict get $run peak_mb}]]
                set contacts [dict get $first contacts]
                set per_contact [expr {$seconds / $contacts}]
                dict set points $inverters [list $per_contact $peak]
                lappend series $inverters $seconds
                lappend rows [list $inverters $contacts [dict get $first elements] [dict get $first window_elements] \
                    [format %.2f $seconds] [format %.2f [expr {1000 * $per_contact}]] [format %.0f $peak]]
            }
            append text [list_table "$stack, band $band" \
                {Inverters Contacts Elements {Window elements} {Median time (s)} {Time per contact (ms)} {Median peak memory (MB)}} \
                $rows] \n
            set linearity [bench_linearity $points]
            foreach {figure within} {time time_within memory memory_within} {
                set verdict [expr {[dict get $linearity $within] ? "within" : "MISS"}]
                if {$verdict eq "MISS"} {
                    incr misses
                }
                lappend verdicts [list $stack $band [expr {$figure eq "time" ? "time per contact" : "peak memory"}] \
                    [format %.2f [dict get $linearity $figure]] $verdict]
            }
            lappend plotted [dict create label "$stack, band $band" points $series \
                colour [lindex [dict get $colours $stack] [expr {$band == 9 ? 0 : 1}]] \
                line [expr {$band == 9 ? "solid" : "dashed"}] marker [expr {$stack eq "uniform15" ? "circle" : "square"}]]
        }
    }
    append text [list_table "Linearity from 30 to 1,000 inverters, largest over smallest, limit 2" \
        {Stack Band Figure Ratio Verdict} $verdicts] \n
    set banded_runs [commits_of $names]

    # exact network
    set rows {}
    set exact_names {}
    foreach elements $element_counts {
        set row [list $elements]
        foreach label {exact wide} {
            if {$label eq "wide" && $wide eq "none"} {
                lappend row "not run" "not run"
                continue
            }
            set prefix ${label}_e$elements
            set measured [runs_of $prefix bench_parse_exact]
            for {set run 1} {$run <= $runs} {incr run} {
                lappend exact_names $prefix.r$run
                if {[dict get [lindex $measured $run-1] elements] != $elements} {
                    error "$prefix.r$run: [dict get [lindex $measured $run-1] elements] elements"
                }
            }
            lappend row [format %.2f [bench_median [lmap run $measured {dict get $run seconds}]]] \
                [format %.0f [bench_median [lmap run $measured {dict get $run peak_mb}]]]
        }
        lappend rows $row
    }
    append text [list_table "Exact network, medians of $runs runs" \
        {Elements {2 cores (s)} {2 cores (MB)} {8 cores (s)} {8 cores (MB)}} $rows] \n
    set exact_runs [commits_of $exact_names]

    # plot
    file mkdir $folder
    set svg [file join $folder bench.svg]
    set channel [open $svg w]
    puts -nonewline $channel [::proof::plot::svg [dict create title "Banded reduction of a row of inverters" \
        xlabel "inverters" ylabel "median time (s)" xlog 1 ylog 1 series $plotted]]
    close $channel
    ::proof::plot::png $svg [file join $root doc results bench.png]

    set channel [open [file join $folder tables.rst] w]
    puts -nonewline $channel $text
    close $channel
    puts $text
    puts "banded runs: $banded_runs"
    puts "exact runs: $exact_runs"
    puts "linearity: [expr {[llength $verdicts] - $misses}] of [llength $verdicts] figures within a factor of 2"
    foreach verdict $verdicts {
        if {[lindex $verdict end] eq "MISS"} {
            puts "linearity miss: [lindex $verdict 0], band [lindex $verdict 1], [lindex $verdict 2] varies by [lindex $verdict 3]"
        }
    }
    return $misses
}

if {[catch {
    foreach cores [concat $slots [expr {$wide eq "none" ? {} : [list $wide]}]] {
        core_count $cores
    }
    if {$part in {all banded}} {
        run_jobs [banded_jobs] $slots
    }
    if {$part in {all exact}} {
        run_jobs [exact_jobs exact] $slots
    }
    if {$part in {all wide} && $wide ne "none"} {
        run_jobs [exact_jobs wide] [list $wide]
    }
    set misses 0
    if {$part in {all report}} {
        set misses [report]
    }
} message]} {
    puts stderr "bench: $message"
    exit 1
}
exit [expr {$misses ? 1 : 0}]
