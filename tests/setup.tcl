package require tcltest 2.5
namespace import -force ::tcltest::*
configure -verbose {body error skip}

set ::root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $::root tcl]
if {![namespace exists ::ubiety_kernel]} {
    load [file join $::root build kernel ubiety_kernel.so] Ubiety_kernel
}

# a failing case that stays in as a listed miss is marked with knownMiss; the
# normal run skips it, and tests/all.tcl runs it again with UBIETY_MISSES=1
# (only the listed misses) to report whether it still fails
if {[info exists ::env(UBIETY_MISSES)] && $::env(UBIETY_MISSES) eq "1"} {
    testConstraint knownMiss 1
    configure -match [split $::env(UBIETY_MISS_NAMES) ,]
} else {
    testConstraint knownMiss 0
}

proc case_file {args} {
    file join $::root tests cases {*}$args
}

# writes text to a scratch file under build/tests and returns its path
proc scratch_file {name text} {
    set folder [file join $::root build tests [pid]]
    file mkdir $folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
