source [file join [file dirname [info script]] setup.tcl]
package require ubiety

::ubiety::define_stack [file join $::root stacks uniform15.stack]
::ubiety::define_stack [file join $::root stacks epi7_p0p05_open.stack]

proc pair_value {handle from to} {
    foreach pair [dict get [::ubiety::result $handle] pairs] {
        if {[lindex $pair 0] eq $from && [lindex $pair 1] eq $to} {
            return [lindex $pair 2]
        }
    }
    error "no pair $from $to"
}

# closed form of a square plate on a half space: rho / (2 pi 0.3667874 a)
test extract-1.1 {10 um square on uniform15 against the square plate} -body {
    set handle [::ubiety::extract_substrate -stack uniform15 -geometry [case_file proof tuning uniform15 square10.geom] -out [file join $::root build tests square10]]
    set closed [expr {15e4 / (2 * acos(-1) * 0.3667874 * 10)}]
    set error [expr {abs([pair_value $handle c1 reference] / $closed - 1)}]
    expr {$error < 0.01 ? "ok" : "off by [expr {$error * 100}] %"}
} -result ok

# two contacts and the reference: the two-terminal value from the three
# conductances by hand, series of the two reference branches across g12
test extract-2.1 {two-terminal pair from the admittance by hand} -body {
    set handle [::ubiety::extract_substrate -stack epi7_p0p05_open -geometry [case_file proof heldout epi7_p0p05_open squares7_d35.geom] -out [file join $::root build tests squares7]]
    set y [dict get [::ubiety::result $handle] admittance]
    set g12 [expr {-[lindex $y 1]}]
    set g1r [expr {-[lindex $y 2]}]
    set g2r [expr {-[lindex $y 5]}]
    set hand [expr {1.0 / ($g12 + 1.0 / (1.0 / $g1r + 1.0 / $g2r))}]
    set reported [pair_value $handle c1 c2]
    expr {abs($reported / $hand - 1) < 1e-9 ? "ok" : "$reported against $hand"}
} -result ok

test extract-2.2 {resistance to the reference is one over the conductance when the other contact floats} -body {
    set y [dict get [::ubiety::result $handle] admittance]
    set g12 [expr {-[lindex $y 1]}]
    set g1r [expr {-[lindex $y 2]}]
    set g2r [expr {-[lindex $y 5]}]
    set hand [expr {1.0 / ($g1r + 1.0 / (1.0 / $g12 + 1.0 / $g2r))}]
    set reported [pair_value $handle c1 reference]
    expr {abs($reported / $hand - 1) < 1e-9 ? "ok" : "$reported against $hand"}
} -result ok

test extract-2.3 {direct resistance and R_is from the admittance} -body {
    set result [::ubiety::result $handle]
    set y [dict get $result admittance]
    set direct [lindex [lindex [dict get $result pairs] 0] 3]
    set short [lindex [dict get $result short_circuit] 0]
    list [expr {abs($direct * -[lindex $y 1] - 1) < 1e-12}] [expr {abs($short * [lindex $y 0] - 1) < 1e-12}]
} -result {1 1}

test extract-3.1 {contact list input gives the same values as the geometry file} -body {
    set geometry [::ubiety::read_geometry [case_file proof heldout uniform15 cell_pair_unequal.geom]]
    set first [::ubiety::extract_substrate -stack uniform15 -geometry [case_file proof heldout uniform15 cell_pair_unequal.geom] -out [file join $::root build tests pair_a]]
    set second [::ubiety::extract_substrate -stack uniform15 -contacts [dict get $geometry contacts] -out [file join $::root build tests pair_b]]
    expr {[pair_value $first c1 c2] == [pair_value $second c1 c2]}
} -result 1

test extract-3.2 {overlapping contact list refused} -body {
    ::ubiety::extract_substrate -stack uniform15 -contacts {{a 0 0 2 2} {b 1 1 3 3}}
} -returnCodes error -result {contacts a and b overlap}

test extract-3.3 {garbled contact list refused} -body {
    ::ubiety::extract_substrate -stack uniform15 -contacts {{a 0 0 2}}
} -returnCodes error -result {extract_substrate: contact "a 0 0 2" is not {name x1 y1 x2 y2}}

test extract-3.4 {finite bottoms name the last node and report the leak} -body {
    set file [scratch_file chip.stack "stack chip10\nlayer a -thickness 10 -resistivity 20\nbottom insulating\n"]
    ::ubiety::define_stack $file
    set insulating [::ubiety::result [::ubiety::extract_substrate -stack chip10 -contacts {{a 0 0 2 2} {b 6 0 8 2}}]]
    set file [scratch_file back.stack "stack back10\nlayer a -thickness 10 -resistivity 20\nbottom backside\n"]
    ::ubiety::define_stack $file
    set backside [::ubiety::result [::ubiety::extract_substrate -stack back10 -contacts {{a 0 0 2 2} {b 6 0 8 2}}]]
    list [lmap pair [dict get $insulating pairs] {lrange $pair 0 1}] [llength [dict get $insulating leak]] \
        [lmap pair [dict get $backside pairs] {lrange $pair 0 1}] [expr {[dict get $backside bottom_elements] > 0}]
} -result {{{a b} {a reference} {b reference}} 2 {{a b} {a backside} {b backside}} 1}

# a contact pair in a die corner of a finite chip reads higher than the same
# pair with no die, and a die on an open bottom is refused
test extract-3.6 {a geometry with a die line takes the images of the die walls} -body {
    set file [scratch_file chip300.stack "stack chip300\nlayer a -thickness 22 -resistivity 20\nlayer b -thickness 278 -resistivity 3.5\nbottom insulating\n"]
    ::ubiety::define_stack $file
    set walled [scratch_file walled.geom "geometry walled\ncontact a -box {0 0 2 2}\ncontact b -box {20 0 22 2}\ndie -box {0 0 100 100}\n"]
    set open [scratch_file open.geom "geometry open\ncontact a -box {0 0 2 2}\ncontact b -box {20 0 22 2}\n"]
    set inside [::ubiety::extract_substrate -stack chip300 -geometry $walled]
    set outside [::ubiety::extract_substrate -stack chip300 -geometry $open]
    set ratio [expr {[lindex [dict get [::ubiety::result $inside] pairs] 0 2] / [lindex [dict get [::ubiety::result $outside] pairs] 0 2]}]
    catch {::ubiety::extract_substrate -stack uniform15 -geometry $walled} refused
    list [dict get [::ubiety::result $inside] die] [dict get [::ubiety::result $outside] die] \
        [expr {$ratio > 1.2 && $ratio < 2.0}] \
        [regexp -line {^die 0 0 100 100: \d+ rings of wall images, estimated remainder \S+ of a pair's resistance \(tolerance 0\.001\)\ndie on an insulating chip: the resistances to the reference and the leaks depend on the ring count$} [::ubiety::report_substrate $inside]] \
        $refused
} -result {{0.0 0.0 100.0 100.0} {} 1 1 {extract_substrate: geometry walled has a die line on the open bottom of stack uniform15: the column under a die has no potential at infinity}}

test extract-3.7 {contacts outside the die or across a wall are refused} -body {
    set outside [scratch_file outside.geom "geometry outside\ncontact a -box {20 0 22 2}\ndie -box {0 0 10 10}\n"]
    set across [scratch_file across.geom "geometry across\ncontact a -box {9 0 11 2}\ndie -box {0 0 10 10}\n"]
    lmap file [list $outside $across] {
        catch {::ubiety::extract_substrate -stack uniform15 -geometry $file} message
        string map [list $file FILE] $message
    }
} -result {{FILE: contact a lies outside the die} {FILE: contact a crosses a die wall}}

# One ring of wall images left out the images that a die narrow against the
# contact separation needs (design review, finding 43); the rings of walls are
# added until they converge. The mesh value is from
# tclsh proof/prove.tcl -stack stacks/epi22_bulk3p5.stack -geometry
# tests/cases/die/channel20.geom on 2026-12-23 (14,488 nodes, deck sha256
# c86841f3...), and the bound is that of the proof rows.
test extract-3.8 {a pair far apart in a narrow die against its mesh} -body {
    ::ubiety::define_stack [file join $::root stacks epi22_bulk3p5.stack]
    set handle [::ubiety::extract_substrate -stack epi22_bulk3p5 -geometry [file join $::root tests cases die channel20.geom]]
    set value [lindex [dict get [::ubiety::result $handle] pairs] 0 2]
    set error [expr {($value - 20269.4) / 20269.4 * 100.0}]
    if {abs($error) <= 5.0} {
        return ok
    }
    format "%.6g ohm against the mesh's 20269.4, %+.2f %%" $value $error
} -result ok

test extract-3.5 {unknown stack refused} -body {
    ::ubiety::extract_substrate -stack nokit -contacts {{a 0 0 2 2}}
} -returnCodes error -result {no stack named nokit, load it with define_stack}

test report-1.1 {list report has one line per pair and the reference} -body {
    set handle [::ubiety::extract_substrate -stack uniform15 -geometry [case_file proof heldout uniform15 cell_three.geom] -out [file join $::root build tests three]]
    set lines [split [::ubiety::report_substrate -format list $handle] \n]
    list [lindex $lines 0] [lindex $lines 2] [llength [lsearch -all $lines "pair *"]] [lrange [lindex [lsearch -inline -all $lines "pair *"] end] 0 2]
} -result {{geometry cell_three} {contacts c1 c2 c3} 6 {pair c3 reference}}

test report-1.2 {unknown report format refused} -body {
    ::ubiety::report_substrate -format csv $handle
} -returnCodes error -result {report_substrate: unknown format "csv", expected table or list}

test report-1.3 {inf is printed as inf} -body {
    ::ubiety::format_ohms Inf
} -result inf

test cli-1.1 {command line prints the table and fails on a missing file} -body {
    set status [catch {exec [info nameofexecutable] [file join $::root bin extract.tcl] -stack [file join $::root stacks uniform15.stack] -geometry /nonexistent/g.geom} message]
    list $status [string match "*cannot read file*" $message]
} -result {1 1}

# matrices read back as the later steps read them

proc written_matrices {} {
    set substrate [::ubiety_kernel::Substrate]
    $substrate set_stack {7} {15 0.05} open
    $substrate set_discretisation 4 1.5 0.5
    $substrate add_contact a 0 0 2 1
    $substrate add_contact b 5 0 6 3
    $substrate extract
    set folder [file join $::root build tests matrices-[pid]]
    file mkdir $folder
    set prefix [file join $folder pair]
    $substrate write_matrices $prefix
    return [list $substrate $prefix]
}

proc copy_with {prefix suffix change} {
    set copy [file join [file dirname $prefix] changed]
    foreach other {P F Y} {
        file copy -force $prefix.$other $copy.$other
    }
    set channel [open $copy.$suffix r+b]
    set bytes [read $channel]
    seek $channel 0
    chan truncate $channel 0
    puts -nonewline $channel [{*}$change $bytes]
    close $channel
    return $copy
}

test extract-5.1 {the written panel matrix reads back bit for bit, with F and Y} -body {
    lassign [written_matrices] substrate prefix
    set read [::ubiety::read_matrices $prefix]
    set memory [$substrate panel_matrix]
    set columns {}
    foreach {x1 y1 x2 y2 contact} [$substrate elements] {
        lappend columns $contact
    }
    set nodes [expr {[$substrate contact_count] + 1}]
    set same 1
    foreach row [dict get $read admittance] i [lsearch -all [lrepeat $nodes x] x] {
        foreach value $row j [lsearch -all [lrepeat $nodes x] x] {
            if {$value != [lindex [$substrate admittance] [expr {$i * $nodes + $j}]]} {
                set same 0
            }
        }
    }
    list [expr {[binary format q* [dict get $read panel]] eq [binary format q* $memory]}] \
        [expr {[llength $memory] == [$substrate element_count] ** 2}] \
        [expr {[dict get $read contacts] eq $columns}] $same
} -cleanup {
    rename $substrate ""
} -result {1 1 1 1}

test extract-5.2 {a panel matrix one double short is refused} -body {
    lassign [written_matrices] substrate prefix
    set copy [copy_with $prefix P {apply {{bytes} {string range $bytes 0 end-8}}}]
    catch {::ubiety::read_matrices $copy} message
    set message
} -cleanup {
    rename $substrate ""
} -match glob -result {*changed.P: * bytes, expected * for * elements}

test extract-5.3 {a garbled contact index is refused} -body {
    lassign [written_matrices] substrate prefix
    set copy [copy_with $prefix F {apply {{bytes} {string cat "x\n" $bytes}}}]
    catch {::ubiety::read_matrices $copy} message
    set message
} -cleanup {
    rename $substrate ""
} -match glob -result {*changed.F:1: not a contact index: x}

test extract-5.4 {a garbled admittance row is refused} -body {
    lassign [written_matrices] substrate prefix
    set copy [copy_with $prefix Y {apply {{bytes} {regsub {^\S+} $bytes nan}}}]
    catch {::ubiety::read_matrices $copy} message
    set message
} -cleanup {
    rename $substrate ""
} -match glob -result {*changed.Y:1: not a number: nan}

test extract-5.5 {missing matrices are refused} -body {
    catch {::ubiety::read_matrices [file join $::root build tests none]} message
    set message
} -match glob -result {*none.P: no such file}

test extract-5.6 {matrices are written only when -out is given} -body {
    set name unwritten-[pid]
    set folder [file join $::root build $name]
    file delete -force $folder
    set quiet [::ubiety::extract_substrate -stack uniform15 -geometry [case_file proof tuning uniform15 pair1_gap2.geom] -name $name]
    set unwritten [list [file exists $folder] [dict get [::ubiety::result $quiet] matrices]]
    set out [file join $::root build tests written-[pid]]
    set asked [::ubiety::extract_substrate -stack uniform15 -geometry [case_file proof tuning uniform15 pair1_gap2.geom] -name $name -out $out]
    set prefix [dict get [::ubiety::result $asked] matrices]
    list {*}$unwritten [expr {$prefix eq [file join $out substrate_uniform15]}] \
        [file exists $prefix.P] [file exists $prefix.F] [file exists $prefix.Y] [file exists $folder]
} -result {0 {} 1 1 1 1 0}

test extract-5.7 {a kernel named by UBIETY_KERNEL that is missing is refused with its path} -body {
    set script "lappend auto_path [list [file join $::root tcl]]; package require ubiety; ::ubiety::load_kernel"
    set file [scratch_file load_kernel.tcl "$script\nputs loaded\n"]
    set status [catch {exec env UBIETY_KERNEL=/nonexistent/ubiety_kernel.so [info nameofexecutable] $file 2>@1} message]
    list $status [string match "*UBIETY_KERNEL names /nonexistent/ubiety_kernel.so, which is missing*" $message] [string match *loaded* $message]
} -result {1 1 0}

test extract-5.8 {a kernel loaded before that is not the one UBIETY_KERNEL names is refused} -body {
    set other [file join $::root build tests other-[pid].so]
    file mkdir [file dirname $other]
    file copy -force [file join $::root build kernel ubiety_kernel.so] $other
    set script "load [list [file join $::root build kernel ubiety_kernel.so]] Ubiety_kernel\nlappend auto_path [list [file join $::root tcl]]\npackage require ubiety\n::ubiety::load_kernel\nputs loaded"
    set file [scratch_file mismatch.tcl "$script\n"]
    set status [catch {exec env UBIETY_KERNEL=$other [info nameofexecutable] $file 2>@1} message]
    list $status [string match "*kernel mismatch: UBIETY_KERNEL names $other, but the kernel loaded is *" $message] [string match *loaded $message]
} -result {1 1 0}

cleanupTests
