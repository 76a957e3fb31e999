namespace eval ::proof {
    variable reader
}

# file to commands with line numbers
proc ::proof::script_commands {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        error "$path: cannot read: $message"
    }
    set commands {}
    set chunk ""
    set start 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$chunk eq ""} {
            set start $number
            set chunk $line
        } else {
            append chunk \n $line
        }
        if {[info complete $chunk]} {
            if {[string trim $chunk] ne ""} {
                lappend commands $start $chunk
            }
            set chunk ""
        }
    }
    if {[string trim $chunk] ne ""} {
        error "$path:$start: unterminated command"
    }
    return $commands
}

# run a file in a bare safe interpreter that knows only the given words
proc ::proof::run_script {path words} {
    variable reader
    set commands [script_commands $path]
    set slave [interp create -safe]
    foreach command [$slave eval {info commands}] {
        $slave hide $command
    }
    foreach {word handler} $words {
        interp alias $slave $word {} {*}$handler
    }
    set reader(path) $path
    set failure ""
    foreach {line text} $commands {
        set reader(line) $line
        if {[catch {$slave eval $text} message options]} {
            set code [dict get $options -errorcode]
            if {[lrange $code 0 2] eq {TCL LOOKUP COMMAND}} {
                set message "unknown word [lindex $code 3]"
            } elseif {[string match "invalid command name *" $message]} {
                set message "unknown word [lindex $message 3]"
            }
            if {![string match "$path:*" $message]} {
                set message "$path:$line: $message"
            }
            set failure $message
            break
        }
    }
    interp delete $slave
    if {$failure ne ""} {
        error $failure
    }
    return [llength $commands]
}

proc ::proof::fail {message} {
    variable reader
    error "$reader(path):$reader(line): $message"
}

proc ::proof::fail_at {line message} {
    variable reader
    error "$reader(path):$line: $message"
}

# option words, each with exactly one value
proc ::proof::options {word arguments allowed} {
    set result {}
    if {[llength $arguments] % 2} {
        set last [lindex $arguments end]
        if {$last in $allowed} {
            fail "$word: missing value for $last"
        }
        fail "$word: unknown word $last"
    }
    foreach {option value} $arguments {
        if {$option ni $allowed} {
            fail "$word: unknown word $option"
        }
        if {[dict exists $result $option]} {
            fail "$word: $option given twice"
        }
        dict set result $option $value
    }
    return $result
}

proc ::proof::number {word option value {positive 1}} {
    if {$value eq ""} {
        fail "$word: missing value for $option"
    }
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        fail "$word: $option is not a number: $value"
    }
    if {$value < 0} {
        fail "$word: negative value for $option: $value"
    }
    if {$positive && $value == 0} {
        fail "$word: $option must be positive"
    }
    return [expr {double($value)}]
}

proc ::proof::name {word arguments} {
    if {[llength $arguments] < 1} {
        fail "$word: missing name"
    }
    set name [lindex $arguments 0]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $name]} {
        fail "$word: bad name \"$name\""
    }
    return $name
}

# stack files

proc ::proof::read_stack {path} {
    variable stack
    set stack [dict create name "" layers {} bottom "" stack_line 0 bottom_line 0]
    run_script $path {
        stack  {::proof::stack_word stack}
        layer  {::proof::stack_word layer}
        bottom {::proof::stack_word bottom}
        well   {::proof::stack_word well}
    }
    variable reader
    set reader(path) $path
    if {[dict get $stack name] eq ""} {
        fail_at 1 "missing stack name"
    }
    set layers [dict get $stack layers]
    if {![llength $layers]} {
        fail_at [dict get $stack stack_line] "no layer"
    }
    if {[dict get $stack bottom] eq ""} {
        fail_at [dict get $stack stack_line] "missing bottom"
    }
    set bottom [dict get $stack bottom]
    set index 0
    foreach layer $layers {
        incr index
        set lastlayer [expr {$index == [llength $layers]}]
        if {$lastlayer && $bottom eq "open"} {
            if {[dict get $layer thickness] ne ""} {
                fail_at [dict get $layer line] "thickness on the last layer of an open bottom"
            }
        } elseif {$lastlayer && [dict get $layer thickness] eq ""} {
            fail_at [dict get $layer line] "layer [dict get $layer name]: no finite thickness, which bottom $bottom needs"
        } elseif {[dict get $layer thickness] eq ""} {
            fail_at [dict get $layer line] "layer [dict get $layer name]: missing -thickness"
        }
    }
    return $stack
}

proc ::proof::stack_word {word args} {
    variable stack
    variable reader
    switch -- $word {
        stack {
            if {[dict get $stack name] ne ""} {
                fail "stack given twice"
            }
            set name [name stack $args]
            if {[llength $args] > 1} {
                fail "stack: unknown word [lindex $args 1]"
            }
            dict set stack name $name
            dict set stack stack_line $reader(line)
        }
        layer {
            if {[dict get $stack name] eq ""} {
                fail "layer before stack"
            }
            if {[dict get $stack bottom] ne ""} {
                fail "layer after bottom"
            }
            set name [name layer $args]
            foreach layer [dict get $stack layers] {
                if {[dict get $layer name] eq $name} {
                    fail "layer $name given twice"
                }
            }
            set values [options layer [lrange $args 1 end] {-thickness -resistivity}]
            if {![dict exists $values -resistivity]} {
                fail "layer $name: missing -resistivity"
            }
            set rho [number layer -resistivity [dict get $values -resistivity]]
            set thickness ""
            if {[dict exists $values -thickness]} {
                set thickness [number layer -thickness [dict get $values -thickness]]
            }
            dict lappend stack layers [dict create name $name thickness $thickness \
                resistivity $rho line $reader(line)]
        }
        bottom {
            if {[dict get $stack name] eq ""} {
                fail "bottom before stack"
            }
            if {[dict get $stack bottom] ne ""} {
                fail "bottom given twice"
            }
            if {[llength $args] != 1} {
                if {![llength $args]} {
                    fail "bottom: missing value"
                }
                fail "bottom: unknown word [lindex $args 1]"
            }
            set kind [lindex $args 0]
            if {$kind ni {open insulating backside}} {
                fail "bottom: unknown word $kind"
            }
            dict set stack bottom $kind
            dict set stack bottom_line $reader(line)
        }
        well {
            set values [options well $args {-sheet -depth}]
            foreach option {-sheet -depth} {
                if {![dict exists $values $option]} {
                    fail "well: missing $option"
                }
                number well $option [dict get $values $option]
            }
        }
    }
    return
}

# geometry files

proc ::proof::read_geometry {path} {
    variable geometry
    variable reader
    set geometry [dict create name "" contacts {} die "" line 0]
    run_script $path {
        geometry {::proof::geometry_word geometry}
        contact  {::proof::geometry_word contact}
        die      {::proof::geometry_word die}
    }
    set reader(path) $path
    if {[dict get $geometry name] eq ""} {
        fail_at 1 "missing geometry name"
    }
    set contacts [dict get $geometry contacts]
    if {![dict size $contacts]} {
        fail_at [dict get $geometry line] "no contact"
    }
    set names [dict keys $contacts]
    for {set i 0} {$i < [llength $names]} {incr i} {
        set a [dict get $contacts [lindex $names $i]]
        for {set j [expr {$i + 1}]} {$j < [llength $names]} {incr j} {
            set b [dict get $contacts [lindex $names $j]]
            lassign [dict get $a box] ax1 ay1 ax2 ay2
            lassign [dict get $b box] bx1 by1 bx2 by2
            if {min($ax2, $bx2) > max($ax1, $bx1) && min($ay2, $by2) > max($ay1, $by1)} {
                fail_at [dict get $b line] "contact [lindex $names $j] overlaps contact [lindex $names $i]"
            }
            # contacts that touch are one conductor and have no resistance between them
            if {min($ax2, $bx2) >= max($ax1, $bx1) && min($ay2, $by2) >= max($ay1, $by1)} {
                fail_at [dict get $b line] "contact [lindex $names $j] touches contact [lindex $names $i]"
            }
        }
    }
    set die [dict get $geometry die]
    if {$die ne ""} {
        lassign [dict get $die box] dx1 dy1 dx2 dy2
        dict for {name contact} $contacts {
            lassign [dict get $contact box] x1 y1 x2 y2
            if {$x1 < $dx1 || $y1 < $dy1 || $x2 > $dx2 || $y2 > $dy2} {
                fail_at [dict get $die line] "die does not enclose contact $name"
            }
        }
    }
    dict set geometry contacts [dict map {name contact} $contacts {dict get $contact box}]
    return $geometry
}

proc ::proof::box {word values} {
    if {![dict exists $values -box]} {
        fail "$word: missing -box"
    }
    set box [dict get $values -box]
    if {[catch {llength $box} count] || $count != 4} {
        fail "$word: -box needs four numbers {x1 y1 x2 y2}"
    }
    set result {}
    foreach value $box {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            fail "$word: -box value is not a number: $value"
        }
        lappend result [expr {double($value)}]
    }
    lassign $result x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        fail "$word: -box has zero or negative size"
    }
    return $result
}

proc ::proof::geometry_word {word args} {
    variable geometry
    variable reader
    if {$word ne "geometry" && [dict get $geometry name] eq ""} {
        fail "$word before geometry"
    }
    switch -- $word {
        geometry {
            if {[dict get $geometry name] ne ""} {
                fail "geometry given twice"
            }
            set name [name geometry $args]
            if {[llength $args] > 1} {
                fail "geometry: unknown word [lindex $args 1]"
            }
            dict set geometry name $name
            dict set geometry line $reader(line)
        }
        contact {
            set name [name contact $args]
            if {[dict exists $geometry contacts $name]} {
                fail "contact $name given twice"
            }
            set box [box "contact $name" [options "contact $name" [lrange $args 1 end] {-box}]]
            dict set geometry contacts $name [dict create box $box line $reader(line)]
        }
        die {
            if {[dict get $geometry die] ne ""} {
                fail "die given twice"
            }
            set box [box die [options die $args {-box}]]
            dict set geometry die [dict create box $box line $reader(line)]
        }
    }
    return
}
