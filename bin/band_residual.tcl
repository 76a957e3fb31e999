#!/usr/bin/env tclsh
namespace eval ::band_residual {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
}

# the figures of one run of bin/reduce.tcl -format list; a line that is not
# of the list format, a repeated or garbled figure, or a missing one fails
proc ::band_residual::parse {text} {
    if {[string trim $text] eq ""} {
        error "no output"
    }
    set figures [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set word [lindex $words 0]
        set value [lrange $words 1 end]
        switch -- $word {
            pair - leak - seconds - wall_rings - memory - resistors {
                continue
            }
            geometry - stack - network {
                set good [expr {[llength $value] == 1}]
            }
            contacts - scanline {
                set good [expr {[llength $value] > 0}]
            }
            elements - band - window_elements {
                set good [regexp {^[1-9][0-9]*$} $value]
            }
            band_checked {
                set good [expr {$value in {0 1}}]
            }
            band_residual {
                set good [expr {$value eq "none" || ([llength $value] == 1 && [string is double -strict $value]
                    && ![string match -nocase *n* $value] && $value >= 0)}]
            }
            default {
                error "line $number: unparsed line: $line"
            }
        }
        if {!$good} {
            error "line $number: garbled $word: $line"
        }
        if {[dict exists $figures $word]} {
            error "line $number: $word given twice"
        }
        dict set figures $word $value
    }

    foreach word {geometry stack contacts elements network band band_checked band_residual window_elements scanline} {
        if {![dict exists $figures $word]} {
            error "no $word line"
        }
    }
    if {[dict get $figures network] ne "reduced"} {
        error "network [dict get $figures network], not reduced"
    }
    if {![dict get $figures band_checked]} {
        error "band_checked 0: band_residual was not measured ([dict get $figures elements] elements)"
    }
    if {[dict get $figures band_residual] eq "none"} {
        error "band_residual none with band_checked 1"
    }
    set count [llength [dict get $figures contacts]]
    set band [dict get $figures band]
    if {$band <= 1 || $band >= $count} {
        error "band $band is not strictly between 1 and the $count contacts"
    }
    return $figures
}

# the run of the largest band_residual among {label figures} runs
proc ::band_residual::largest {runs} {
    if {![llength $runs]} {
        error "no run"
    }
    set worst [lindex $runs 0]
    foreach run [lrange $runs 1 end] {
        if {[dict get [lindex $run 1] band_residual] > [dict get [lindex $worst 1] band_residual]} {
            set worst $run
        }
    }
    return $worst
}

# bin/reduce.tcl on one case {stack geometry band}
proc ::band_residual::reduce {case} {
    variable root
    lassign $case stackfile geometryfile band
    set command [list [info nameofexecutable] [file join $root bin reduce.tcl] \
        -stack [file join $root $stackfile] -geometry [file join $root $geometryfile] -band $band -format list]
    if {[catch {exec {*}$command 2>@1} text]} {
        error "reduce.tcl failed on $geometryfile with band $band: $text"
    }
    if {[catch {parse $text} figures]} {
        error "reduce.tcl output of $geometryfile with band $band: $figures"
    }
    return $figures
}

proc ::band_residual::main {arguments} {
    variable root
    if {[llength $arguments] > 1} {
        puts stderr "usage: tclsh bin/band_residual.tcl ?CASES?"
        return 2
    }
    set file [file join $root tests cases schur band_residual_cases.tcl]
    if {[llength $arguments]} {
        set file [file normalize [lindex $arguments 0]]
    }

    if {[catch {
        set cases [apply {{file} {source $file}} $file]
        if {![llength $cases]} {
            error "$file: no case"
        }

        # one reduction at a time, on the threads the caller allows
        if {![info exists ::env(OMP_NUM_THREADS)]} {
            set ::env(OMP_NUM_THREADS) 1
        }
        set runs {}
        foreach case $cases {
            if {[llength $case] != 3} {
                error "$file: case \"$case\" is not {stack geometry band}"
            }
            set figures [reduce $case]
            set label "[dict get $figures geometry] on [dict get $figures stack] with band [dict get $figures band]"
            lappend runs [list $label $figures]
        }
        if {[llength $runs] != [llength $cases]} {
            error "[llength $runs] runs for [llength $cases] cases"
        }
        lassign [largest $runs] worst figures
    } message]} {
        puts stderr "band_residual: $message"
        return 1
    }

    puts [format "band_residual = %.6e" [dict get $figures band_residual]]
    puts "cases = [llength $runs]"
    foreach run $runs {
        lassign $run label own
        puts [format "# %s: %d elements, %d in the largest window, band_residual %.6e" $label \
            [dict get $own elements] [dict get $own window_elements] [dict get $own band_residual]]
    }
    puts "# largest: $worst"
    return 0
}

# sourced by the tests for its procs alone
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::band_residual::main $argv]
}
