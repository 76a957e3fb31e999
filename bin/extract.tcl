#!/usr/bin/env tclsh
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require ubiety

proc usage {} {
    puts stderr "usage: extract.tcl -stack FILE -geometry FILE ?-format table|list? ?-out DIR?"
    exit 2
}

if {[llength $argv] % 2} {
    usage
}
set format table
set extra {}
foreach {option value} $argv {
    switch -- $option {
        -stack { set stack_file $value }
        -geometry { set geometry_file $value }
        -format { set format $value }
        -out { lappend extra -out $value }
        default { usage }
    }
}
if {![info exists stack_file] || ![info exists geometry_file]} {
    usage
}

if {[catch {
    set stack [::ubiety::define_stack $stack_file]
    set handle [::ubiety::extract_substrate -stack $stack -geometry $geometry_file {*}$extra]
    puts [::ubiety::report_substrate -format $format $handle]

    # peak resident memory of this process
    set channel [open /proc/self/status r]
    set status [read $channel]
    close $channel
    if {![regexp -line {^VmHWM:\s+(\d+) kB$} $status - peak]} {
        error "no VmHWM line in /proc/self/status"
    }
    if {$format eq "list"} {
        puts "memory $peak"
    } else {
        puts "peak memory $peak kB"
    }
} message]} {
    puts stderr "extract.tcl: $message"
    exit 1
}
