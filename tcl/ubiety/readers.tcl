namespace eval ::ubiety {
    variable stacks
    array set stacks {}
    variable current_stack ""
    namespace export define_stack read_geometry
}

# evaluate a file one command at a time in a safe interpreter that knows
# only the given words, so every error can carry the file and line
proc ::ubiety::eval_restricted {file words} {
    if {![file readable $file]} {
        error "$file: cannot read file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    set interp [interp create -safe]
    try {
        foreach command [$interp eval {info commands}] {
            if {$command ne "info"} {
                $interp hide $command
            }
        }
        $interp hide info
        foreach {word handler} $words {
            $interp alias $word {*}$handler
        }

        set line 1
        set start 1
        set command ""
        foreach row [split $text \n] {
            if {$command eq ""} {
                set start $line
            }
            append command $row \n
            incr line
            if {![info complete $command]} {
                continue
            }
            if {[string trim $command] ne "" && [string index [string trim $command] 0] ne "#"} {
                if {[catch {$interp eval $command} message]} {
                    error "$file:$start: $message"
                }
            }
            set command ""
        }
        if {[string trim $command] ne ""} {
            error "$file:$start: unbalanced braces or quotes"
        }
    } finally {
        interp delete $interp
    }
}

proc ::ubiety::parse_options {word arguments allowed} {
    if {[llength $arguments] % 2} {
        error "$word: option [lindex $arguments end] has no value"
    }
    set options [dict create]
    foreach {option value} $arguments {
        if {$option ni $allowed} {
            error "$word: unknown option $option, expected one of [join $allowed {, }]"
        }
        if {[dict exists $options $option]} {
            error "$word: option $option given twice"
        }
        dict set options $option $value
    }
    return $options
}

proc ::ubiety::positive {what value} {
    if {![string is double -strict $value] || $value in {Inf -Inf NaN}} {
        error "$what must be a number, got \"$value\""
    }
    if {$value <= 0} {
        error "$what must be positive, got $value"
    }
    return [expr {double($value)}]
}

# stack files

proc ::ubiety::stack_word_stack {state args} {
    upvar #0 $state stack
    if {[llength $args] != 1} {
        error "stack: expected one name"
    }
    if {[dict get $stack name] ne ""} {
        error "stack: name given twice"
    }
    dict set stack name [lindex $args 0]
}

proc ::ubiety::stack_word_layer {state args} {
    upvar #0 $state stack
    if {[llength $args] < 1} {
        error "layer: expected a name"
    }
    if {[dict get $stack bottom] ne ""} {
        error "layer: every layer must come before the bottom line"
    }
    set name [lindex $args 0]
    set options [parse_options layer [lrange $args 1 end] {-thickness -resistivity}]
    if {![dict exists $options -resistivity]} {
        error "layer $name: -resistivity is missing"
    }
    set resistivity [positive "layer $name resistivity" [dict get $options -resistivity]]
    set thickness ""
    if {[dict exists $options -thickness]} {
        set thickness [positive "layer $name thickness" [dict get $options -thickness]]
    }
    foreach layer [dict get $stack layers] {
        if {[dict get $layer name] eq $name} {
            error "layer $name: given twice"
        }
    }
    dict lappend stack layers [dict create name $name thickness $thickness resistivity $resistivity]
}

proc ::ubiety::stack_word_bottom {state args} {
    upvar #0 $state stack
    if {[llength $args] != 1} {
        error "bottom: expected one of open, insulating, backside"
    }
    set mode [lindex $args 0]
    if {$mode ni {open insulating backside}} {
        error "bottom: unknown mode \"$mode\", expected open, insulating or backside"
    }
    if {[dict get $stack bottom] ne ""} {
        error "bottom: given twice"
    }
    set layers [dict get $stack layers]
    if {[llength $layers] == 0} {
        error "bottom: no layer before it"
    }
    set index 0
    foreach layer $layers {
        set last [expr {$index == [llength $layers] - 1}]
        set name [dict get $layer name]
        if {$last && $mode eq "open" && [dict get $layer thickness] ne ""} {
            error "layer $name: a thickness is given but the bottom is open, so the last layer is semi-infinite"
        }
        if {(!$last || $mode ne "open") && [dict get $layer thickness] eq ""} {
            error "layer $name: -thickness is missing"
        }
        incr index
    }
    dict set stack bottom $mode
}

proc ::ubiety::stack_word_well {state args} {
    upvar #0 $state stack
    set options [parse_options well $args {-sheet -depth}]
    foreach option {-sheet -depth} {
        if {![dict exists $options $option]} {
            error "well: $option is missing"
        }
    }
    dict set stack well [dict create \
        sheet [positive "well sheet resistance" [dict get $options -sheet]] \
        depth [positive "well depth" [dict get $options -depth]]]
}

proc ::ubiety::read_stack {file} {
    set state ::ubiety::reading_stack
    set $state [dict create name "" layers {} bottom "" well {} file $file]
    set words {}
    foreach word {stack layer bottom well} {
        lappend words $word [list ::ubiety::stack_word_$word $state]
    }
    eval_restricted $file $words

    set stack [set $state]
    unset $state
    if {[dict get $stack name] eq ""} {
        error "$file: no stack line"
    }
    if {[llength [dict get $stack layers]] == 0} {
        error "$file: no layer"
    }
    if {[dict get $stack bottom] eq ""} {
        error "$file: no bottom line"
    }
    return $stack
}

proc ::ubiety::define_stack {file} {
    variable stacks
    variable current_stack
    set stack [read_stack $file]
    set name [dict get $stack name]
    set stacks($name) $stack
    set current_stack $name
    return $name
}

proc ::ubiety::stack {name} {
    variable stacks
    if {![info exists stacks($name)]} {
        error "no stack named $name, load it with define_stack"
    }
    return $stacks($name)
}

# geometry files

proc ::ubiety::box {what value} {
    if {[llength $value] != 4} {
        error "$what: -box needs four numbers {x1 y1 x2 y2}"
    }
    foreach number $value {
        if {![string is double -strict $number] || $number in {Inf -Inf NaN}} {
            error "$what: -box holds \"$number\", which is not a number"
        }
    }
    lassign $value x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "$what: -box must have x1 < x2 and y1 < y2"
    }
    return [lmap number $value {expr {double($number)}}]
}

proc ::ubiety::geometry_word_geometry {state args} {
    upvar #0 $state geometry
    if {[llength $args] != 1} {
        error "geometry: expected one name"
    }
    if {[dict get $geometry name] ne ""} {
        error "geometry: name given twice"
    }
    dict set geometry name [lindex $args 0]
}

proc ::ubiety::geometry_word_contact {state args} {
    upvar #0 $state geometry
    if {[llength $args] < 1} {
        error "contact: expected a name"
    }
    set name [lindex $args 0]
    set options [parse_options contact [lrange $args 1 end] {-box}]
    if {![dict exists $options -box]} {
        error "contact $name: -box is missing"
    }
    foreach contact [dict get $geometry contacts] {
        if {[lindex $contact 0] eq $name} {
            error "contact $name: given twice"
        }
    }
    set contact [list $name {*}[box "contact $name" [dict get $options -box]]]
    check_contacts [list {*}[dict get $geometry contacts] $contact] ""
    dict lappend geometry contacts $contact
}

proc ::ubiety::geometry_word_die {state args} {
    upvar #0 $state geometry
    set options [parse_options die $args {-box}]
    if {![dict exists $options -box]} {
        error "die: -box is missing"
    }
    if {[dict get $geometry die] ne ""} {
        error "die: given twice"
    }
    dict set geometry die [box die [dict get $options -box]]
}

proc ::ubiety::check_contacts {contacts die} {
    set count [llength $contacts]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $contacts $i] name ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $contacts $j] other bx1 by1 bx2 by2
            if {min($ax2, $bx2) > max($ax1, $bx1) && min($ay2, $by2) > max($ay1, $by1)} {
                error "contacts $name and $other overlap"
            }
            # touching contacts would be one conductor, so they are refused;
            # rectangles of one contact may touch
            if {$name ne $other && min($ax2, $bx2) >= max($ax1, $bx1) && min($ay2, $by2) >= max($ay1, $by1)} {
                error "contacts $name and $other touch"
            }
        }
        if {$die ne ""} {
            lassign $die dx1 dy1 dx2 dy2
            if {$ax2 <= $dx1 || $ax1 >= $dx2 || $ay2 <= $dy1 || $ay1 >= $dy2} {
                error "contact $name lies outside the die"
            }
            if {$ax1 < $dx1 || $ay1 < $dy1 || $ax2 > $dx2 || $ay2 > $dy2} {
                error "contact $name crosses a die wall"
            }
        }
    }
}

proc ::ubiety::read_geometry {file} {
    set state ::ubiety::reading_geometry
    set $state [dict create name "" contacts {} die "" file $file]
    set words {}
    foreach word {geometry contact die} {
        lappend words $word [list ::ubiety::geometry_word_$word $state]
    }
    eval_restricted $file $words

    set geometry [set $state]
    unset $state
    if {[dict get $geometry name] eq ""} {
        error "$file: no geometry line"
    }
    if {[llength [dict get $geometry contacts]] == 0} {
        error "$file: no contact"
    }
    if {[catch {check_contacts [dict get $geometry contacts] [dict get $geometry die]} message]} {
        error "$file: $message"
    }
    return $geometry
}
