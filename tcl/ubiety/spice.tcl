namespace eval ::ubiety {
    # the virtual reference starts with an underscore, which no port does
    variable spice_reference _reference
    namespace export write_substrate_spice measure_substrate_spice
}

# ngspice takes 0 and gnd for the global ground even inside a subcircuit, so
# a name that does not start with a letter, or is gnd, is prefixed with c_
proc ::ubiety::spice_name {name} {
    regsub -all {[^A-Za-z0-9_]} $name _ safe
    if {![regexp {^[A-Za-z]} $safe] || [string tolower $safe] eq "gnd"} {
        set safe c_$safe
    }
    return $safe
}

proc ::ubiety::spice_result {word handle} {
    variable results
    if {![info exists results($handle)]} {
        error "$word: no extraction named \"$handle\""
    }
    set result $results($handle)
    if {[catch {dict size $result}]} {
        error "$word: result $handle is not a dict"
    }
    foreach key {geometry stack contacts bottom network band admittance} {
        if {![dict exists $result $key]} {
            error "$word: result $handle has no $key"
        }
    }
    set contacts [dict get $result contacts]
    if {[llength $contacts] == 0} {
        error "$word: result $handle has no contact"
    }
    if {[llength [lsort -unique $contacts]] != [llength $contacts]} {
        error "$word: result $handle names a contact twice"
    }
    if {[dict get $result bottom] ni {open insulating backside}} {
        error "$word: result $handle has bottom \"[dict get $result bottom]\", expected open, insulating or backside"
    }
    set network [dict get $result network]
    if {$network ni {full reduced}} {
        error "$word: result $handle has network \"$network\", expected full or reduced"
    }
    if {$network eq "reduced" && ![regexp {^[1-9][0-9]*$} [dict get $result band]]} {
        error "$word: result $handle has band \"[dict get $result band]\", expected a whole number"
    }
    set nodes [expr {[llength $contacts] + 1}]
    set admittance [dict get $result admittance]
    if {[llength $admittance] != $nodes * $nodes} {
        error "$word: result $handle has [llength $admittance] admittance values, expected $nodes x $nodes for [llength $contacts] contacts and the [expr {[dict get $result bottom] eq "backside" ? "backside" : "reference"}]"
    }
    set index 0
    foreach value $admittance {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$word: result $handle has admittance entry [expr {$index / $nodes}],[expr {$index % $nodes}] \"$value\", which is not a number"
        }
        incr index
    }

    # one resistor stands for Y_ij and Y_ji, so they must agree
    for {set i 0} {$i < $nodes} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $nodes} {incr j} {
            if {[lindex $admittance [expr {$i * $nodes + $j}]] != [lindex $admittance [expr {$j * $nodes + $i}]]} {
                error "$word: result $handle has an admittance matrix that is not symmetric at $i,$j"
            }
        }
    }
    return $result
}

# a resistor for every non-zero entry above the diagonal of the admittance
# matrix, nodes in port order with the last node last
proc ::ubiety::write_substrate_spice {args} {
    variable root
    variable spice_reference
    set word write_substrate_spice
    if {[llength $args] < 1} {
        error "$word: expected ?-file FILE? HANDLE"
    }
    set handle [lindex $args end]
    set options [parse_options $word [lrange $args 0 end-1] {-file}]
    set result [spice_result $word $handle]
    set geometry [dict get $result geometry]
    set stack [dict get $result stack]
    set contacts [dict get $result contacts]
    set bottom [dict get $result bottom]
    set network [dict get $result network]
    set band [dict get $result band]
    set admittance [dict get $result admittance]

    # ports
    set ports {}
    foreach contact $contacts {
        set port [spice_name $contact]
        set key [string tolower $port]
        if {[info exists taken($key)]} {
            error "$word: contacts $taken($key) and $contact of $geometry would both be port $port (ngspice node names are not case-sensitive)"
        }
        set taken($key) $contact
        dict set ports $port $contact
    }
    if {$bottom eq "backside" && [info exists taken(backside)]} {
        error "$word: contact $taken(backside) of $geometry would be port backside, which is the backside of stack $stack"
    }
    set order [lsort -dictionary [dict keys $ports]]
    set named [lmap port $order {dict get $ports $port}]
    set nodes [lmap contact $named {lsearch -exact $contacts $contact}]
    set count [llength $contacts]
    lappend nodes $count
    set node_names $order
    if {$bottom eq "backside"} {
        lappend order backside
        lappend named backside
        lappend node_names backside
    } else {
        lappend node_names $spice_reference
    }

    set subcircuit substrate_[spice_name $geometry]
    if {[dict exists $options -file]} {
        set file [dict get $options -file]
    } else {
        set folder [file join $root build $geometry]
        if {[dict exists $result out]} {
            set folder [dict get $result out]
        }
        set tail substrate_$stack
        if {$network eq "reduced"} {
            append tail _b$band
        }
        set file [file join $folder $tail.spice]
    }

    # the text
    if {$network eq "reduced"} {
        set what "banded network of $count contacts, band $band"
    } else {
        set what "full network of $count contacts"
    }
    set title "substrate resistor network of $geometry on stack $stack, $what, written by write_substrate_spice (package ubiety)"
    set lines [list "* [regsub -all {[\r\n]} $title " "]"]
    if {$bottom ne "backside"} {
        lappend lines "* node $spice_reference is the virtual reference of the $bottom bottom"
    }
    lappend lines ".subckt $subcircuit [join $order]"
    set size [expr {$count + 1}]
    set resistors 0
    set negative 0
    for {set i 0} {$i < $size} {incr i} {
        set row [lindex $nodes $i]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set column [lindex $nodes $j]
            set value [lindex $admittance [expr {$row * $size + $column}]]
            if {$value == 0.0} {
                continue
            }
            set resistance [expr {-1.0 / $value}]
            if {$resistance < 0.0} {
                incr negative
            }
            incr resistors
            lappend lines [format "r%d %s %s %.5e" $resistors [lindex $node_names $i] [lindex $node_names $j] $resistance]
        }
    }
    lappend lines .ends
    set text [join $lines \n]\n

    set bytes [encoding convertto utf-8 $text]
    file mkdir [file dirname $file]
    set channel [open $file wb]
    puts -nonewline $channel $bytes
    close $channel

    return [dict create file $file subcircuit $subcircuit ports $order contacts $named \
        resistors $resistors negative $negative bytes [string length $bytes]]
}

# a subcircuit as write_substrate_spice writes it: name, ports and resistors
proc ::ubiety::read_substrate_spice {file} {
    if {![file isfile $file]} {
        error "$file: no such file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    set name ""
    set ports {}
    set resistors {}
    set ended 0
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {$ended} {
            error "$file:$number: line after .ends: $line"
        }
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            if {$name ne ""} {
                error "$file:$number: a second .subckt"
            }
            if {[llength $words] < 3} {
                error "$file:$number: .subckt without ports"
            }
            set name [lindex $words 1]
            set ports [lrange $words 2 end]
            if {[llength [lsort -unique [lmap port $ports {string tolower $port}]]] != [llength $ports]} {
                error "$file:$number: a port is named twice"
            }
            continue
        }
        if {$name eq ""} {
            error "$file:$number: line before .subckt: $line"
        }
        if {[string tolower $line] eq ".ends"} {
            set ended 1
            continue
        }
        if {[llength $words] == 4 && [regexp -nocase {^r} [lindex $words 0]]} {
            lassign $words resistor from to value
            if {![string is double -strict $value] || [string match -nocase *n* $value] || $value == 0.0} {
                error "$file:$number: resistor $resistor has value \"$value\""
            }
            lappend resistors [list $resistor $from $to $value]
            continue
        }
        error "$file:$number: not a resistor of the subcircuit: $line"
    }
    if {$name eq ""} {
        error "$file: no .subckt line"
    }
    if {!$ended} {
        error "$file: no .ends line"
    }
    return [dict create name $name ports $ports resistors $resistors]
}

# one instance a pair, 1 A into its first port and the second grounded, every
# other port floating, so the first port's voltage is the pair's resistance
proc ::ubiety::readback_deck {subcircuit ports include} {
    set count [llength $ports]
    set lines [list "two-terminal readback of a substrate subcircuit" ".include $include"]
    set probes {}
    set pairs {}
    set pair 0
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            incr pair
            set nodes {}
            for {set k 0} {$k < $count} {incr k} {
                if {$k == $i} {
                    lappend nodes d$pair
                } elseif {$k == $j} {
                    lappend nodes 0
                } else {
                    lappend nodes f${pair}_$k
                }
            }
            lappend lines "i$pair 0 d$pair dc 1" "x$pair [join $nodes] $subcircuit"
            lappend probes d$pair
            lappend pairs [list [lindex $ports $i] [lindex $ports $j]]
        }
    }
    lappend lines .control "set numdgt=15" op
    foreach probe $probes {
        lappend lines "print v($probe)"
    }
    lappend lines quit .endc .end
    return [dict create text [join $lines \n]\n probes $probes pairs $pairs]
}

# ngspice's output of a readback deck: the voltage of every probe, and no
# line that the deck does not account for
proc ::ubiety::parse_readback {text probes} {
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {error|warning|singular|fatal|abort|cannot|can't|not found|unknown|gmin|source stepping|no convergence} $line]} {
            error "ngspice output line $number: $line"
        }
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^v\((d\d+)\) = (\S+)$} $line - probe value]} {
            if {$probe ni $probes} {
                error "ngspice output line $number: no probe $probe in the deck: $line"
            }
            if {[dict exists $values $probe]} {
                error "ngspice output line $number: v($probe) given twice"
            }
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "ngspice output line $number: not a number: $line"
            }
            dict set values $probe $value
            continue
        }
        if {[regexp {^(Note: No compatibility mode selected!|Circuit: .*|Doing analysis at TEMP = .*|Using (SPARSE 1\.3|KLU) as Direct Linear Solver|No\. of Data Rows : 1|ngspice-45 done)$} $line]} {
            continue
        }
        error "ngspice output line $number: unparsed line: $line"
    }
    foreach probe $probes {
        if {![dict exists $values $probe]} {
            error "ngspice output: no value for v($probe)"
        }
    }
    return $values
}

proc ::ubiety::find_program {name} {
    if {![info exists ::env(PATH)]} {
        return ""
    }
    foreach folder [split $::env(PATH) :] {
        if {$folder eq ""} {
            set folder .
        }
        set path [file join $folder $name]
        if {[file isfile $path] && [file executable $path]} {
            return $path
        }
    }
    return ""
}

# every pair of ports of a written subcircuit measured by ngspice in one run
# of one thread; returns {from to ohms} in port order
proc ::ubiety::measure_substrate_spice {args} {
    set word measure_substrate_spice
    if {[llength $args] < 1} {
        error "$word: expected ?-folder DIR? FILE"
    }
    set file [file normalize [lindex $args end]]
    set options [parse_options $word [lrange $args 0 end-1] {-folder}]
    set folder [file rootname $file]_readback
    if {[dict exists $options -folder]} {
        set folder [file normalize [dict get $options -folder]]
    }

    if {[catch {read_substrate_spice $file} circuit]} {
        error "$word: $circuit"
    }
    set ports [dict get $circuit ports]
    if {[llength $ports] < 2} {
        error "$word: $file has one port, so there is no pair to measure"
    }
    set ngspice [find_program ngspice]
    if {$ngspice eq ""} {
        error "$word: ngspice is not on PATH"
    }

    # the run folder holds a copy of the subcircuit, so the deck stands alone
    file mkdir $folder
    foreach name {deck.cir ngspice.log substrate.spice} {
        file delete [file join $folder $name]
    }
    file copy $file [file join $folder substrate.spice]
    set deck [readback_deck [dict get $circuit name] $ports substrate.spice]
    set channel [open [file join $folder deck.cir] w]
    puts -nonewline $channel [dict get $deck text]
    close $channel

    set log [file join $folder ngspice.log]
    if {[catch {exec env -C $folder OMP_NUM_THREADS=1 $ngspice -b deck.cir >& $log} message]} {
        set last ""
        if {[file isfile $log]} {
            set channel [open $log r]
            set last [lindex [lsearch -all -inline -not -exact [split [read $channel] \n] ""] end]
            close $channel
        }
        error "$word: ngspice failed on [file join $folder deck.cir]: $message, last line \"$last\" (log $log)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[catch {parse_readback $text [dict get $deck probes]} values]} {
        error "$word: $values (log $log)"
    }

    set pairs {}
    foreach pair [dict get $deck pairs] probe [dict get $deck probes] {
        lappend pairs [list {*}$pair [dict get $values $probe]]
    }
    return $pairs
}
