source [file join [file dirname [info script]] setup.tcl]
package require ubiety

proc stack_error {text} {
    set file [scratch_file bad.stack $text]
    catch {::ubiety::read_stack $file} message
    return [string map [list $file FILE] $message]
}

proc geometry_error {text} {
    set file [scratch_file bad.geom $text]
    catch {::ubiety::read_geometry $file} message
    return [string map [list $file FILE] $message]
}

# stack files

test stack-1.1 {uniform15 is one open layer in ohm cm} -body {
    set stack [::ubiety::read_stack [file join $::root stacks uniform15.stack]]
    list [dict get $stack name] [dict get $stack bottom] [dict get [lindex [dict get $stack layers] 0] resistivity]
} -result {uniform15 open 15.0}

test stack-1.2 {epi thickness stays in micrometres} -body {
    set stack [::ubiety::read_stack [file join $::root stacks epi7_p0p05_open.stack]]
    lmap layer [dict get $stack layers] {list [dict get $layer thickness] [dict get $layer resistivity]}
} -result {{7.0 15.0} {{} 0.05}}

test stack-2.1 {unknown word refused with file and line} -body {
    stack_error "stack s\nlayer a -resistivity 1\nsubstrate b\nbottom open\n"
} -result {FILE:3: invalid command name "substrate"}

test stack-2.2 {negative thickness refused} -body {
    stack_error "stack s\nlayer a -thickness -7 -resistivity 15\nlayer b -resistivity 1\nbottom open\n"
} -result {FILE:2: layer a thickness must be positive, got -7}

test stack-2.3 {thickness on the last layer of an open bottom refused} -body {
    stack_error "stack s\nlayer a -thickness 7 -resistivity 15\nlayer b -thickness 293 -resistivity 1\nbottom open\n"
} -result {FILE:4: layer b: a thickness is given but the bottom is open, so the last layer is semi-infinite}

test stack-2.4 {missing resistivity refused} -body {
    stack_error "stack s\nlayer a -thickness 7\nbottom open\n"
} -result {FILE:2: layer a: -resistivity is missing}

test stack-2.5 {option without value refused} -body {
    stack_error "stack s\nlayer a -resistivity\nbottom open\n"
} -result {FILE:2: layer: option -resistivity has no value}

test stack-2.6 {unknown option refused} -body {
    stack_error "stack s\nlayer a -resistivity 1 -doping 3\nbottom open\n"
} -result {FILE:2: layer: unknown option -doping, expected one of -thickness, -resistivity}

test stack-2.7 {finite bottom needs every thickness} -body {
    stack_error "stack s\nlayer a -thickness 7 -resistivity 15\nlayer b -resistivity 1\nbottom insulating\n"
} -result {FILE:4: layer b: -thickness is missing}

test stack-2.12 {a backside needs a finite thickness} -body {
    stack_error "stack s\nlayer a -thickness 7 -resistivity 15\nlayer b -resistivity 0.05\nbottom backside\n"
} -result {FILE:4: layer b: -thickness is missing}

test stack-2.13 {a misspelt bottom mode refused} -body {
    stack_error "stack s\nlayer a -thickness 7 -resistivity 15\nlayer b -thickness 293 -resistivity 0.05\nbottom backsides\n"
} -result {FILE:4: bottom: unknown mode "backsides", expected open, insulating or backside}

test stack-2.8 {unknown bottom refused} -body {
    stack_error "stack s\nlayer a -resistivity 15\nbottom floating\n"
} -result {FILE:3: bottom: unknown mode "floating", expected open, insulating or backside}

test stack-2.9 {no bottom line refused} -body {
    stack_error "stack s\nlayer a -resistivity 15\n"
} -result {FILE: no bottom line}

test stack-2.10 {garbled file refused with its line} -body {
    stack_error "stack s\nlayer a -resistivity \{15\nbottom open\n"
} -result {FILE:2: unbalanced braces or quotes}

test stack-2.11 {missing file refused} -body {
    catch {::ubiety::read_stack /nonexistent/none.stack} message
    set message
} -result {/nonexistent/none.stack: cannot read file}

test stack-2.12 {a script cannot reach Tcl commands} -body {
    stack_error "stack s\nset x 1\nlayer a -resistivity 15\nbottom open\n"
} -result {FILE:2: invalid command name "set"}

test stack-2.13 {text for a number refused} -body {
    stack_error "stack s\nlayer a -resistivity fifteen\nbottom open\n"
} -result {FILE:2: layer a resistivity must be a number, got "fifteen"}

test stack-3.1 {well line read} -body {
    set file [scratch_file well.stack "stack s\nlayer a -resistivity 15\nbottom open\nwell -sheet 1000 -depth 1.2\n"]
    dict get [::ubiety::read_stack $file] well
} -result {sheet 1000.0 depth 1.2}

test stack-3.2 {define_stack makes the stack current} -body {
    ::ubiety::define_stack [file join $::root stacks uniform15.stack]
    set ::ubiety::current_stack
} -result uniform15

# geometry files

test geometry-1.1 {a proof geometry reads} -body {
    set geometry [::ubiety::read_geometry [case_file proof heldout uniform15 cell_three.geom]]
    list [dict get $geometry name] [lmap contact [dict get $geometry contacts] {lindex $contact 0}]
} -result {cell_three {c1 c2 c3}}

test geometry-2.1 {overlapping contacts refused} -body {
    geometry_error "geometry g\ncontact a -box {0 0 2 2}\ncontact b -box {1.9 1.9 3 3}\n"
} -result {FILE:3: contacts a and b overlap}

test geometry-2.2 {touching contacts refused} -body {
    geometry_error "geometry g\ncontact a -box {0 0 2 2}\ncontact b -box {2 0 3 2}\n"
} -result {FILE:3: contacts a and b touch}

test geometry-2.2a {contacts a hair apart accepted} -body {
    set file [scratch_file apart.geom "geometry g\ncontact a -box {0 0 2 2}\ncontact b -box {2.001 0 3 2}\n"]
    llength [dict get [::ubiety::read_geometry $file] contacts]
} -result 2

test geometry-2.2b {rectangles of one contact may touch in a contact list} -body {
    ::ubiety::check_contacts {{a 0 0 2 2} {a 2 0 3 2}} ""
} -result {}

test geometry-2.3 {unknown word refused} -body {
    geometry_error "geometry g\ncontact a -box {0 0 2 2}\nwell a -box {0 0 1 1}\n"
} -result {FILE:3: invalid command name "well"}

test geometry-2.4 {inverted box refused} -body {
    geometry_error "geometry g\ncontact a -box {2 0 0 2}\n"
} -result {FILE:2: contact a: -box must have x1 < x2 and y1 < y2}

test geometry-2.5 {die that does not enclose a contact refused} -body {
    geometry_error "geometry g\ncontact a -box {0 0 2 2}\ncontact b -box {20 0 22 2}\ndie -box {-10 -10 10 10}\n"
} -result {FILE: contact b lies outside the die}

test geometry-2.5.1 {contact across a die wall refused, one touching it accepted} -body {
    list [geometry_error "geometry g\ncontact a -box {0 0 2 2}\ndie -box {0.5 -10 10 10}\n"] \
        [geometry_error "geometry g\ncontact a -box {0 0 2 2}\ndie -box {-10 -10 10 1.5}\n"] \
        [::ubiety::check_contacts {{a 0 0 2 2}} {0 0 10 10}]
} -result {{FILE: contact a crosses a die wall} {FILE: contact a crosses a die wall} {}}

test geometry-2.6 {repeated contact name refused} -body {
    geometry_error "geometry g\ncontact a -box {0 0 2 2}\ncontact a -box {5 0 6 2}\n"
} -result {FILE:3: contact a: given twice}

test geometry-2.7 {garbled box refused} -body {
    geometry_error "geometry g\ncontact a -box {0 0 2}\n"
} -result {FILE:2: contact a: -box needs four numbers {x1 y1 x2 y2}}

test geometry-2.8 {geometry without contacts refused} -body {
    geometry_error "geometry g\n"
} -result {FILE: no contact}

cleanupTests
