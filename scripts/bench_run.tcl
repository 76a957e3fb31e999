#!/usr/bin/env tclsh
# one timed banded reduction of a row of inverters; only the kernel's reduce
# is timed, because reduce_substrate also builds the pair table in Tcl
# usage: tclsh scripts/bench_run.tcl STACK INVERTERS BAND
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ubiety
source [file join $root scripts bench_measure.tcl]

if {[llength $argv] != 3 || ![string is integer -strict [lindex $argv 1]] || ![string is integer -strict [lindex $argv 2]]} {
    puts stderr "usage: tclsh scripts/bench_run.tcl STACK INVERTERS BAND"
    exit 2
}
lassign $argv stack_file inverters band

if {[catch {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set contacts [bench_row $inverters [bench_kit_cells $::env(PDK_ROOT)]]
    set taps [llength [lsearch -all $contacts */ptap*]]
    set stack [::ubiety::define_stack $stack_file]
    set job [::ubiety::substrate_job bench_run [list -stack $stack -contacts $contacts] {}]
    if {$band < 1 || $band > [llength $contacts]} {
        error "band $band is not from 1 to [llength $contacts]"
    }

    set substrate [::ubiety::kernel_substrate $job]
    set start [clock microseconds]
    $substrate reduce $band
    set seconds [expr {([clock microseconds] - $start) * 1e-6}]

    puts [format "inverters %d taps %d contacts %d elements %d window_elements %d band %d seconds %.3f" \
        $inverters $taps [$substrate contact_count] [$substrate element_count] \
        [$substrate window_elements] [$substrate band] $seconds]
    rename $substrate ""
} message]} {
    puts stderr "bench_run.tcl: $message"
    exit 1
}
