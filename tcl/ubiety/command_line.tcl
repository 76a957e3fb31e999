namespace eval ::ubiety {}

# bin/extract.tcl and bin/reduce.tcl: COMMAND on a stack file and a geometry
# file, its report on stdout and the exit status returned; REQUIRED holds
# further options of COMMAND with the word of their value, {-band B}, and
# -spice FILE writes the network as a subcircuit as well
proc ::ubiety::command_line {script command arguments required} {
    set usage "usage: $script -stack FILE -geometry FILE"
    foreach {option word} $required {
        append usage " $option $word"
    }
    append usage " ?-format table|list? ?-out DIR? ?-spice FILE?"

    set format table
    set options {}
    set allowed [list -geometry -out {*}[dict keys $required]]
    if {[llength $arguments] % 2} {
        puts stderr $usage
        return 2
    }
    foreach {option value} $arguments {
        if {$option eq "-stack"} {
            set stack_file $value
        } elseif {$option eq "-format"} {
            set format $value
        } elseif {$option eq "-spice"} {
            set spice_file $value
        } elseif {$option in $allowed} {
            dict set options $option $value
        } else {
            puts stderr $usage
            return 2
        }
    }
    foreach option [list -geometry {*}[dict keys $required]] {
        if {![dict exists $options $option]} {
            puts stderr $usage
            return 2
        }
    }
    if {![info exists stack_file]} {
        puts stderr $usage
        return 2
    }

    if {[catch {
        set stack [define_stack $stack_file]
        set handle [$command -stack $stack {*}$options]
        puts [report_substrate -format $format $handle]
        if {[info exists spice_file]} {
            set written [write_substrate_spice -file $spice_file $handle]
            if {$format eq "list"} {
                puts "spice [dict get $written file]"
            } else {
                puts [format "subcircuit %s written to %s: %d ports, %d resistors, %d of them negative, %d bytes" \
                    [dict get $written subcircuit] [dict get $written file] [llength [dict get $written ports]] \
                    [dict get $written resistors] [dict get $written negative] [dict get $written bytes]]
            }
        }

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
        puts stderr "$script: $message"
        return 1
    }
    return 0
}
