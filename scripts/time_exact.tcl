#!/usr/bin/env tclsh
# time of the exact network of one uniform15 contact divided into 20 x N/20
# equal panels, and the process's peak memory
# usage: tclsh scripts/time_exact.tcl ELEMENTS
set root [file dirname [file dirname [file normalize [info script]]]]
load [file join $root build kernel ubiety_kernel.so] Ubiety_kernel

if {[llength $argv] != 1 || ![string is integer -strict [lindex $argv 0]] || [lindex $argv 0] % 20 || [lindex $argv 0] <= 0} {
    puts stderr "usage: tclsh scripts/time_exact.tcl ELEMENTS (a positive multiple of 20)"
    exit 2
}
set elements [lindex $argv 0]

set substrate [::ubiety_kernel::Substrate]
$substrate set_stack {} {15} open
$substrate set_discretisation 1 1 0.05
$substrate add_contact a 0 0 1 [expr {$elements / 400.0}]
set start [clock microseconds]
$substrate extract
set seconds [expr {([clock microseconds] - $start) * 1e-6}]
if {[$substrate element_count] != $elements} {
    puts stderr "time_exact.tcl: [$substrate element_count] elements built, expected $elements"
    exit 1
}

set channel [open /proc/self/status r]
set status [read $channel]
close $channel
if {![regexp -line {^VmHWM:\s+(\d+) kB$} $status -> peak]} {
    puts stderr "time_exact.tcl: no VmHWM line in /proc/self/status"
    exit 1
}
puts [format "elements %d seconds %.2f peak_mb %.0f resistance %.6g" $elements $seconds [expr {$peak / 1024.0}] [$substrate two_terminal 0 1]]
