# fails when a row of signoff/pending names a configured accuracy gate
# (NAME:spec:ROW), or a row can't be read. Parts not built yet stand under
# the project's own keys (ubiety:PART:ITEM) until their bench lands.
set accuracy_rows {proof_* quiet_delay_* *kit_median*}

proc check_pending {file accuracy_rows} {
    if {![file readable $file]} {
        error "$file: cannot read the pending list"
    }
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel

    set rows 0
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$file:$number: a row needs a key and a reason"
        }
        set parts [split $key :]
        if {[llength $parts] < 2 || "" in $parts} {
            error "$file:$number: key $key is not NAME:CHECK or NAME:CHECK:ITEM"
        }
        foreach pattern $accuracy_rows {
            if {[lindex $parts 1] eq "spec" && [string match $pattern [lindex $parts 2]]} {
                error "$file:$number: $key names an accuracy gate, which may not stand on the pending list"
            }
        }
        incr rows
    }
    return $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: pending_check.tcl FILE"
        exit 2
    }
    if {[catch {check_pending [lindex $argv 0] $accuracy_rows} message]} {
        puts stderr "pending_check: $message"
        exit 1
    }
    puts "pending_check: $message open rows, none of them an accuracy gate"
}
