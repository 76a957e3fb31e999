source [file join [file dirname [info script]] setup.tcl]
package require ubiety

foreach name {uniform15 epi7_p0p05_open epi7_p0p05_backside} {
    ::ubiety::define_stack [file join $::root stacks $name.stack]
}
set quad [case_file schur quad.geom]

# coarse panels and a near bottom, as in tests/reduce.test
proc coarse {script} {
    set saved [list $::ubiety::parameters::panels_across $::ubiety::parameters::bottom_reach]
    set ::ubiety::parameters::panels_across 6
    set ::ubiety::parameters::bottom_reach 1.5
    try {
        uplevel 1 $script
    } finally {
        lassign $saved ::ubiety::parameters::panels_across ::ubiety::parameters::bottom_reach
    }
}

proc out {name} {
    file join $::root build tests spice-[pid] $name
}

proc message {script} {
    catch {uplevel 1 $script} text
    return $text
}

proc lines {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    split [string trimright $text \n] \n
}

# a result in the package's store with the given contacts and admittance rows
proc crafted {handle contacts bottom rows} {
    set ::ubiety::results($handle) [dict create geometry crafted stack nokit contacts $contacts \
        bottom $bottom network full band [llength $contacts] admittance [concat {*}$rows] \
        out [out crafted]]
    return $handle
}

# largest relative difference of the readback from the extractor's pairs
proc readback_difference {handle written pairs} {
    set result [::ubiety::result $handle]
    set extracted {}
    foreach pair [dict get $result pairs] {
        lassign $pair from to value
        dict set extracted [lsort [list $from $to]] $value
    }
    set contact_of {}
    foreach port [dict get $written ports] contact [dict get $written contacts] {
        dict set contact_of $port $contact
    }
    set largest 0.0
    foreach pair $pairs {
        lassign $pair from to value
        set key [lsort [list [dict get $contact_of $from] [dict get $contact_of $to]]]
        set largest [expr {max($largest, abs($value / [dict get $extracted $key] - 1))}]
    }
    return $largest
}

# ports

test spice-1.1 {ports in dictionary order whatever the order of the contacts} -body {
    set contacts {{tap10 0 0 1 1} {tap2 3 0 4 1} {Inv 6 0 7 1} {buf 0 3 1 4}}
    set reversed [lreverse $contacts]
    coarse {
        set first [::ubiety::extract_substrate -stack uniform15 -contacts $contacts -out [out order_a]]
        set second [::ubiety::extract_substrate -stack uniform15 -contacts $reversed -out [out order_b]]
    }
    set one [::ubiety::write_substrate_spice $first]
    set two [::ubiety::write_substrate_spice $second]
    set wiring {}
    foreach written [list $one $two] {
        lappend wiring [lmap line [lines [dict get $written file]] {lrange $line 0 2}]
    }
    list [dict get $one ports] [dict get $two ports] [expr {[lindex $wiring 0] eq [lindex $wiring 1]}] \
        [dict get $one resistors] [lsearch -inline [lines [dict get $one file]] .subckt*]
} -result {{buf Inv tap2 tap10} {buf Inv tap2 tap10} 1 10 {.subckt substrate_block buf Inv tap2 tap10}}

test spice-1.2 {names made safe for SPICE} -body {
    set y {{3 -1 -1 -1 0} {-1 3 -1 -1 0} {-1 -1 3 -1 0} {-1 -1 -1 3 0} {0 0 0 0 0}}
    set handle [crafted odd {x12/vnb 0 gnd {x1.a b}} open $y]
    set written [::ubiety::write_substrate_spice -file [out odd.spice] $handle]
    list [dict get $written ports] [dict get $written contacts] [dict get $written subcircuit]
} -result {{c_0 c_gnd x1_a_b x12_vnb} {0 gnd {x1.a b} x12/vnb} substrate_crafted}

test spice-1.3 {ports that ngspice would take for one node are refused} -body {
    set y {{1 0 -1} {0 1 -1} {-1 -1 2}}
    list [message {::ubiety::write_substrate_spice [crafted case {Tap tap} open $y]}] \
        [message {::ubiety::write_substrate_spice [crafted dot {a.b a_b} open $y]}] \
        [message {::ubiety::write_substrate_spice [crafted back {a Backside} backside $y]}]
} -result {{write_substrate_spice: contacts Tap and tap of crafted would both be port tap (ngspice node names are not case-sensitive)} {write_substrate_spice: contacts a.b and a_b of crafted would both be port a_b (ngspice node names are not case-sensitive)} {write_substrate_spice: contact Backside of crafted would be port backside, which is the backside of stack nokit}}

# values

# 1234.5678 ohm to the reference rounds to 1.23457e+03, and a positive Y_ab of
# 1e-4 is a resistor of -1e4 ohm; with 1/1234.5678 to the reference from b as
# well, the pair reads 1 / (-1e-4 + 1 / 2469.1356) = 3278.69 ohm
test spice-2.1 {a negative conductance is written as it is and counted, six digits against the hand value} -body {
    set g [expr {1.0 / 1234.5678}]
    set y [list [list [expr {$g - 1e-4}] 1e-4 [expr {-$g}]] [list 1e-4 [expr {$g - 1e-4}] [expr {-$g}]] \
        [list [expr {-$g}] [expr {-$g}] [expr {2 * $g}]]]
    set written [::ubiety::write_substrate_spice -file [out negative.spice] [crafted negative {b a} open $y]]
    set pairs [::ubiety::measure_substrate_spice [dict get $written file]]
    set hand [expr {1.0 / (-1e-4 + 1.0 / (2 * 1234.5678))}]
    list [dict get $written negative] [dict get $written resistors] [lrange [lines [dict get $written file]] 2 end] \
        [lrange [lindex $pairs 0] 0 1] [expr {abs([lindex $pairs 0 2] / $hand - 1) < 1e-5}]
} -result {1 3 {{.subckt substrate_crafted a b} {r1 a b -1.00000e+04} {r2 a _reference 1.23457e+03} {r3 b _reference 1.23457e+03} .ends} {a b} 1}

test spice-2.2 {a zero entry gives no resistor} -body {
    set y {{2 0 -2} {0 1 -1} {-2 -1 3}}
    set written [::ubiety::write_substrate_spice -file [out zero.spice] [crafted zero {a b} open $y]]
    list [dict get $written resistors] [lrange [lines [dict get $written file]] 3 end-1]
} -result {2 {{r1 a _reference 5.00000e-01} {r2 b _reference 1.00000e+00}}}

# written networks and their readback

set written_files {}
foreach {number stack band} {1 epi7_p0p05_open 0 2 epi7_p0p05_open 2 3 epi7_p0p05_backside 0 4 epi7_p0p05_backside 2} {
    test spice-3.$number "readback of stack $stack band $band in ngspice against the extractor" -body {
        coarse {
            if {$band} {
                set handle [::ubiety::reduce_substrate -stack $stack -geometry $quad -band $band -out [out $stack]]
                set tail substrate_${stack}_b$band.spice
            } else {
                set handle [::ubiety::extract_substrate -stack $stack -geometry $quad -out [out $stack]]
                set tail substrate_$stack.spice
            }
        }
        set written [::ubiety::write_substrate_spice $handle]
        lappend written_files [dict get $written file]
        set pairs [::ubiety::measure_substrate_spice [dict get $written file]]
        set lines [lines [dict get $written file]]
        set values [lmap line [lrange $lines 0 end-1] {
            if {![string match r* $line]} continue
            lindex $line 3
        }]
        list [expr {[dict get $written file] eq [file join [out $stack] $tail]}] [dict get $written ports] \
            [expr {[dict get $written resistors] == [dict get [::ubiety::result $handle] resistors]}] \
            [llength $pairs] [expr {[readback_difference $handle $written $pairs] < 1e-4}] \
            [lsearch -all -inline -not -regexp $values {^-?[1-9]\.[0-9]{5}e[-+][0-9]{2,3}$}] \
            [string match "* written by write_substrate_spice *" [lindex $lines 0]] \
            [expr {[dict get $written bytes] == [file size [dict get $written file]]}]
    } -result [dict get {
        1 {1 {c1 c2 c3 c4} 1 6 1 {} 1 1}
        2 {1 {c1 c2 c3 c4} 1 6 1 {} 1 1}
        3 {1 {c1 c2 c3 c4 backside} 1 10 1 {} 1 1}
        4 {1 {c1 c2 c3 c4 backside} 1 10 1 {} 1 1}
    } $number]
}

test spice-3.5 {the backside is the last port and the reference is internal on an open stack} -body {
    lmap file [lrange $written_files 1 2] {
        set lines [lines $file]
        list [lsearch -inline $lines .subckt*] [llength [lsearch -all -regexp $lines {^r\d+ \S+ _reference }]] \
            [llength [lsearch -all -regexp $lines {^r\d+ \S+ backside }]] [llength [lsearch -all $lines *_reference*]]
    }
} -result {{{.subckt substrate_quad c1 c2 c3 c4} 4 0 5} {{.subckt substrate_quad c1 c2 c3 c4 backside} 0 4 0}}

test spice-3.6 {no m= in a written file, and every line is a comment, the subcircuit or a resistor} -body {
    set faults {}
    foreach file [list {*}$written_files [out negative.spice] [out odd.spice]] {
        set number 0
        foreach line [lines $file] {
            incr number
            if {[string match -nocase *m=* $line]} {
                lappend faults "$file:$number: $line"
            }
            if {![regexp {^(\* .*|\.subckt( \S+)+|r\d+ \S+ \S+ \S+|\.ends)$} $line]} {
                lappend faults "$file:$number: $line"
            }
        }
    }
    list [llength $written_files] $faults
} -result {4 {}}

# refusals of the writer

test spice-4.1 {a missing or garbled handle or result is refused} -body {
    set result [::ubiety::result [::ubiety::extract_substrate -stack uniform15 -contacts {{a 0 0 1 1} {b 3 0 4 1}} -out [out garbled]]]
    set ::ubiety::results(short) [dict replace $result admittance {1 -1 -1 1}]
    set ::ubiety::results(word) [dict replace $result admittance {1 -1 0 -1 1 0 0 0 x}]
    set ::ubiety::results(nan) [dict replace $result admittance {1 -1 0 -1 1 0 0 0 NaN}]
    set ::ubiety::results(asymmetric) [dict replace $result admittance {1 -1 0 -0.5 1 0 0 0 0}]
    set ::ubiety::results(keyless) [dict remove $result admittance]
    set ::ubiety::results(text) "three loose words"
    join [list \
        [message {::ubiety::write_substrate_spice substrate0}] \
        [message {::ubiety::write_substrate_spice}] \
        [message {::ubiety::write_substrate_spice -name x substrate0}] \
        [message {::ubiety::write_substrate_spice short}] \
        [message {::ubiety::write_substrate_spice word}] \
        [message {::ubiety::write_substrate_spice nan}] \
        [message {::ubiety::write_substrate_spice asymmetric}] \
        [message {::ubiety::write_substrate_spice keyless}] \
        [message {::ubiety::write_substrate_spice text}]] \n
} -result {write_substrate_spice: no extraction named "substrate0"
write_substrate_spice: expected ?-file FILE? HANDLE
write_substrate_spice: unknown option -name, expected one of -file
write_substrate_spice: result short has 4 admittance values, expected 3 x 3 for 2 contacts and the reference
write_substrate_spice: result word has admittance entry 2,2 "x", which is not a number
write_substrate_spice: result nan has admittance entry 2,2 "NaN", which is not a number
write_substrate_spice: result asymmetric has an admittance matrix that is not symmetric at 0,1
write_substrate_spice: result keyless has no admittance
write_substrate_spice: result text is not a dict}

# the readback's ngspice output

set probes {d1 d2 d3}
proc output {args} {
    set lines {"" "Note: No compatibility mode selected!" "" "Circuit: two-terminal readback of a substrate subcircuit" ""
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" "" "Using SPARSE 1.3 as Direct Linear Solver" ""
        "No. of Data Rows : 1" "v(d1) = 1.109031683606661e+05" "v(d2) = 1.133185078824536e+05"
        "v(d3) = 1.078244170809930e+05" "ngspice-45 done"}
    foreach {index line} $args {
        set lines [expr {$line eq "" ? [lreplace $lines $index $index] : [lreplace $lines $index $index $line]}]
    }
    join $lines \n
}

test spice-5.1 {a good output is read} -body {
    ::ubiety::parse_readback [output] $probes
} -result {d1 1.109031683606661e+05 d2 1.133185078824536e+05 d3 1.078244170809930e+05}

test spice-5.2 {a missing, garbled or doubled value, an unknown line or an error fails the readback} -body {
    join [list \
        [message {::ubiety::parse_readback [output 11 ""] $probes}] \
        [message {::ubiety::parse_readback [output 11 "v(d2) = 1.13318507x824536e+05"] $probes}] \
        [message {::ubiety::parse_readback [output 11 "v(d2) = nan"] $probes}] \
        [message {::ubiety::parse_readback [output 11 "v(d1) = 1.0e+05"] $probes}] \
        [message {::ubiety::parse_readback [output 11 "v(d9) = 1.0e+05"] $probes}] \
        [message {::ubiety::parse_readback [output 11 "v(d2) 1.0e+05"] $probes}] \
        [message {::ubiety::parse_readback [output 9 "Warning: singular matrix:  check node f2_3"] $probes}] \
        [message {::ubiety::parse_readback "" $probes}]] \n
} -result {ngspice output: no value for v(d2)
ngspice output line 12: not a number: v(d2) = 1.13318507x824536e+05
ngspice output line 12: not a number: v(d2) = nan
ngspice output line 12: v(d1) given twice
ngspice output line 12: no probe d9 in the deck: v(d9) = 1.0e+05
ngspice output line 12: unparsed line: v(d2) 1.0e+05
ngspice output line 10: Warning: singular matrix:  check node f2_3
ngspice output: no value for v(d1)}

test spice-5.3 {a failing ngspice, a missing ngspice and a garbled subcircuit fail the readback} -body {
    set file [lindex $written_files 0]
    set fake [file join [out fake] ngspice]
    file mkdir [file dirname $fake]
    set channel [open $fake w]
    puts $channel "#!/bin/sh\necho 'Error: no such deck'\nexit 3"
    close $channel
    file attributes $fake -permissions 0755
    set path $::env(PATH)
    try {
        set ::env(PATH) [file dirname $fake]:$path
        set failing [message {::ubiety::measure_substrate_spice -folder [out fake_run] $file}]
        set ::env(PATH) [out nowhere]
        set missing [message {::ubiety::measure_substrate_spice -folder [out fake_run] $file}]
    } finally {
        set ::env(PATH) $path
    }
    set garbled [scratch_file garbled.spice ".subckt s a b\nr1 a b 1e3\nc1 a b 1p\n.ends\n"]
    set single [scratch_file single.spice ".subckt s a\nr1 a n 1e3\n.ends\n"]
    list [string match "measure_substrate_spice: ngspice failed on *deck.cir: child process exited abnormally, last line \"Error: no such deck\" (log *ngspice.log)" $failing] \
        $missing [string map [list $garbled GARBLED] [message {::ubiety::measure_substrate_spice $garbled}]] \
        [string map [list $single SINGLE] [message {::ubiety::measure_substrate_spice $single}]] \
        [message {::ubiety::measure_substrate_spice [out none.spice]}]
} -result [list 1 {measure_substrate_spice: ngspice is not on PATH} {measure_substrate_spice: GARBLED:3: not a resistor of the subcircuit: c1 a b 1p} {measure_substrate_spice: SINGLE has one port, so there is no pair to measure} "measure_substrate_spice: [out none.spice]: no such file"]

# the main job's option

test spice-6.1 {bin/extract.tcl -spice writes the subcircuit and says where} -body {
    set file [out cell_three.spice]
    set script [file join $::root bin extract.tcl]
    set stack [file join $::root stacks uniform15.stack]
    set geometry [case_file proof heldout uniform15 cell_three.geom]
    set table [exec [info nameofexecutable] $script -stack $stack -geometry $geometry -out [out cell_three] -spice $file]
    set list [exec [info nameofexecutable] $script -stack $stack -geometry $geometry -out [out cell_three] -format list -spice $file]
    set plain [exec [info nameofexecutable] $script -stack $stack -geometry $geometry -out [out cell_three] -format list]
    list [lsearch -inline [split $table \n] subcircuit*] [lsearch -inline [split $list \n] spice*] \
        [expr {[lmap line [lsearch -all -inline -not [split $list \n] spice*] {lindex $line 0}] eq [lmap line [split $plain \n] {lindex $line 0}]}] \
        [lindex [lines $file] 2]
} -match glob -result [list "subcircuit substrate_cell_three written to [out cell_three.spice]: 3 ports, 6 resistors, 0 of them negative, * bytes" \
    "spice [out cell_three.spice]" 1 {.subckt substrate_cell_three c1 c2 c3}]

cleanupTests
