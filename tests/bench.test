source [file join [file dirname [info script]] setup.tcl]
source [file join $::root scripts bench_measure.tcl]

proc message {script} {
    if {![catch {uplevel 1 $script} result]} {
        return "no error: $result"
    }
    return $result
}

# the cells of the kit's rows in nanometres, written out here from
# sky130_fd_sc_hd__inv_1.mag and sky130_fd_sc_hd__tapvpwrvgnd_1.mag
set hand_cells [dict create site 460 \
    inverter [dict create width 1380 contact {340 235 1010 885}] \
    tap [dict create width 460 contact {145 320 315 845}]]

set kit_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
testConstraint kit [file isfile [file join $kit_root sky130A libs.ref sky130_fd_sc_hd mag sky130_fd_sc_hd__inv_1.mag]]

proc time_report {args} {
    set lines {
        {	Command being timed: "tclsh scripts/bench_run.tcl stacks/uniform15.stack 30 9"}
        {	User time (seconds): 14.18}
        {	Elapsed (wall clock) time (h:mm:ss or m:ss): 0:07.81}
        {	Maximum resident set size (kbytes): 165564}
        {	Page size (bytes): 4096}
        {	Exit status: 0}
    }
    foreach {from to} $args {
        set index [lsearch -glob $lines "*$from*"]
        if {$to eq ""} {
            set lines [lreplace $lines $index $index]
        } else {
            lset lines $index $to
        }
    }
    return [join $lines \n]\n
}

set run_line "inverters 30 taps 5 contacts 35 elements 9360 window_elements 2464 band 9 seconds 7.748"

# linearity

test bench-1.1 {a time per contact just within a factor of 2 passes} -body {
    set result [bench_linearity {10 {9.0 500} 30 {1.00 100} 100 {1.50 101} 300 {1.99 102} 1000 {1.20 103}}]
    list [format %.3f [dict get $result time]] [dict get $result time_within] \
        [format %.3f [dict get $result memory]] [dict get $result memory_within]
} -result {1.990 1 1.030 1}

test bench-1.2 {a time per contact just past a factor of 2 misses} -body {
    set result [bench_linearity {30 {1.00 100} 100 {1.50 100} 300 {2.01 100} 1000 {1.20 100}}]
    list [format %.3f [dict get $result time]] [dict get $result time_within] [dict get $result memory_within]
} -result {2.010 0 1}

test bench-1.3 {a factor of exactly 2 is within} -body {
    dict get [bench_linearity {30 {0.5 100} 1000 {1.0 100}}] time_within
} -result 1

test bench-1.4 {a peak memory just past a factor of 2 misses, and 10 inverters are left out} -body {
    set result [bench_linearity {10 {5.0 900} 30 {1.0 100} 100 {1.0 150} 300 {1.0 180} 1000 {1.0 201}}]
    list [dict get $result time_within] [format %.3f [dict get $result memory]] [dict get $result memory_within]
} -result {1 2.010 0}

test bench-1.5 {the largest over the smallest, in either order} -body {
    list [bench_spread {4.0 1.0 2.0 3.0}] [bench_spread {1.0 3.0 2.0 4.0}] [bench_spread {2.0 4.0 1.0}] \
        [bench_spread {3.0 3.0}]
} -result {4.0 4.0 4.0 1.0}

test bench-1.6 {linearity picks the largest and the smallest wherever they lie} -body {
    set ascending [bench_linearity {30 {1.0 100} 100 {1.2 120} 300 {1.4 140} 1000 {2.5 250}}]
    set descending [bench_linearity {30 {2.5 250} 100 {1.4 140} 300 {1.2 120} 1000 {1.0 100}}]
    list [dict get $ascending time] [dict get $descending time] [dict get $ascending memory] [dict get $descending memory] \
        [dict get $ascending time_within] [dict get $descending time_within]
} -result {2.5 2.5 2.5 2.5 0 0}

test bench-1.7 {a series with too few points or a value that is not positive fails} -body {
    list [message {bench_linearity {10 {1.0 100} 30 {1.0 100}}}] [message {bench_spread {1.0 0.0}}] \
        [message {bench_spread {1.0 x}}] [message {bench_spread {}}]
} -result {{linearity needs two points from 30 inverters, got 1} {spread: "0.0" is not a positive number} {spread: "x" is not a positive number} {spread of no value}}

test bench-1.8 {medians of odd and even counts} -body {
    list [bench_median {3.0 1.0 2.0}] [bench_median {4.0 1.0 3.0 2.0}] [message {bench_median {}}]
} -result {2.0 2.5 {median of no value}}

# GNU time

test bench-2.1 {peak memory is the maximum resident set size in MB} -body {
    bench_parse_time [time_report]
} -result 161.68359375

test bench-2.2 {a report without the maximum resident set size fails} -body {
    message {bench_parse_time [time_report "Maximum resident" ""]}
} -result {GNU time output has 0 maximum resident set size lines, expected one}

test bench-2.3 {a garbled maximum resident set size fails} -body {
    set results {}
    foreach value {1655x4 "" -12 0 1.5e5 "165564 165564"} {
        lappend results [message [list bench_parse_time [time_report "Maximum resident" \
            "\tMaximum resident set size (kbytes): $value"]]]
    }
    set results
} -result [list \
    {GNU time output: maximum resident set size "1655x4" is not a positive whole number of kbytes} \
    {GNU time output: maximum resident set size "" is not a positive whole number of kbytes} \
    {GNU time output: maximum resident set size "-12" is not a positive whole number of kbytes} \
    {GNU time output: maximum resident set size "0" is not a positive whole number of kbytes} \
    {GNU time output: maximum resident set size "1.5e5" is not a positive whole number of kbytes} \
    {GNU time output: maximum resident set size "165564 165564" is not a positive whole number of kbytes}]

test bench-2.4 {an empty report, a doubled line or a failed run fails} -body {
    list [message {bench_parse_time ""}] \
        [message {bench_parse_time "[time_report][time_report]"}] \
        [message {bench_parse_time [time_report "Exit status" "\tExit status: 1"]}] \
        [message {bench_parse_time [time_report "Exit status" ""]}]
} -result {{GNU time output has 0 maximum resident set size lines, expected one} {GNU time output has 2 maximum resident set size lines, expected one} {GNU time output: the run did not exit with status 0} {GNU time output: the run did not exit with status 0}}

# run output

test bench-3.1 {a run's line is read into its fields} -body {
    set run [bench_parse_reduce $run_line\n]
    list [dict get $run contacts] [dict get $run window_elements] [dict get $run seconds] [dict size $run]
} -result {35 2464 7.748 7}

test bench-3.2 {a missing run output fails} -body {
    list [message {bench_parse_reduce ""}] [message {bench_parse_reduce "\n\n"}]
} -result {{run output has 0 lines, expected one: } {run output has 0 lines, expected one: 

}}

test bench-3.3 {a garbled run output fails} -body {
    set results {}
    foreach text [list \
        [string map {7.748 7,748} $run_line] \
        [string map {7.748 NaN} $run_line] \
        [string map {"elements 9360" "elements 93.6"} $run_line] \
        [string map {"seconds 7.748" ""} $run_line] \
        [string map {"seconds 7.748" "seconds 7.748 seconds 7.8"} $run_line] \
        [string map {"band 9" "width 9"} $run_line] \
        "$run_line\n$run_line" \
        [string range $run_line 0 end-6]] {
        lappend results [expr {[catch {bench_parse_reduce $text}] == 1}]
    }
    set results
} -result {1 1 1 1 1 1 1 1}

test bench-3.4 {the exact path's line is read and a garbled one fails} -body {
    set run [bench_parse_exact "elements 16000 seconds 101.25 peak_mb 4102 resistance 12345.6\n"]
    list [dict get $run elements] [dict get $run seconds] \
        [catch {bench_parse_exact "elements 16000 seconds - peak_mb 4102 resistance 12345.6"}] \
        [catch {bench_parse_exact "time_exact.tcl: 15980 elements built, expected 16000"}]
} -result {16000 101.25 1 1}

# row generator

test bench-4.1 {a row of 10 inverters written out: tap, nine inverters, tap, one inverter, tap} -body {
    set contacts [bench_row 10 $hand_cells]
    list [llength $contacts] [lmap contact $contacts {lindex $contact 0}] \
        [lindex $contacts 0] [lindex $contacts 1] [lindex $contacts 10] [lindex $contacts 11] [lindex $contacts 12]
} -result {13 {tap1/ptap inv1/vnb inv2/vnb inv3/vnb inv4/vnb inv5/vnb inv6/vnb inv7/vnb inv8/vnb inv9/vnb tap2/ptap inv10/vnb tap3/ptap} {tap1/ptap 0.145 0.32 0.315 0.845} {inv1/vnb 0.8 0.235 1.47 0.885} {tap2/ptap 13.025 0.32 13.195 0.845} {inv10/vnb 13.68 0.235 14.35 0.885} {tap3/ptap 14.865 0.32 15.035 0.845}}

test bench-4.2 {nine inverters fit between taps 14 um apart and ten do not} -body {
    list [bench_group $hand_cells 14000] [bench_group $hand_cells 14259] [bench_group $hand_cells 14260] \
        [message {bench_group $hand_cells 1839}]
} -result {9 9 10 {no inverter fits between two taps 1839 nm apart}}

test bench-4.3 {taps are never over 14 um apart, and every row starts and ends with one} -body {
    set bad {}
    foreach inverters {1 2 8 9 10 17 18 19 30 100 300 1000} {
        set contacts [bench_row $inverters $hand_cells]
        set taps [llength [lsearch -all $contacts */ptap*]]
        if {[bench_tap_pitch $contacts] > 14.0 || $taps != (($inverters + 8) / 9) + 1 \
                || [llength $contacts] != $inverters + $taps \
                || ![string match */ptap [lindex $contacts 0 0]] || ![string match */ptap [lindex $contacts end 0]]} {
            lappend bad $inverters
        }
    }
    list $bad [bench_tap_pitch [bench_row 1000 $hand_cells]]
} -result {{} 12.88}

test bench-4.4 {cells abut on the site grid and contacts never touch} -body {
    set contacts [bench_row 30 $hand_cells]
    set bad {}
    foreach contact [lrange $contacts 0 end-1] next [lrange $contacts 1 end] {
        if {[lindex $next 1] <= [lindex $contact 3]} {
            lappend bad [lindex $next 0]
        }
    }
    ::ubiety::check_contacts $contacts ""
    list $bad [expr {round([lindex $contacts end 1] * 1000 - 145) % 460}]
} -setup {
    lappend auto_path [file join $::root tcl]
    package require ubiety
} -result {{} 0}

test bench-4.5 {a bad inverter count fails} -body {
    list [message {bench_row 0 $hand_cells}] [message {bench_row ten $hand_cells}]
} -result {{bench row: inverter count "0" is not a whole number from 1} {bench row: inverter count "ten" is not a whole number from 1}}

# kit cells

test bench-5.1 {Magic units follow the technology's scale and the file's magscale} -body {
    list [bench_mag_unit "style gdsii\n scalefactor 10  nanometers\n" "magic\ntech nokit\nmagscale 1 2\n"] \
        [bench_mag_unit " scalefactor 10 nanometers\n" "magic\ntech nokit\n"] \
        [message {bench_mag_unit "scalefactor 10 microns" "magscale 1 2"}] \
        [message {bench_mag_unit " scalefactor 5 nanometers" "magscale 1 2"}]
} -result {5 10 {no "scalefactor N nanometers" line in the Magic technology file} {a Magic unit of 2.5 nm is not a whole number of nanometres}}

test bench-5.2 {rectangles of the named layers only, and their union} -body {
    set text "magic\ntech nokit\n<< ndiff >>\nrect 68 47 120 177\nrect 150 47 202 177\n<< scnmos >>\nrect 120 47 150 177\n<< pdiff >>\nrect 68 297 120 497\n<< end >>\n"
    set rectangles [bench_mag_rectangles $text {ndiff scnmos}]
    list [llength $rectangles] [bench_union $rectangles n] \
        [message {bench_union [bench_mag_rectangles $text ndiff] n}] \
        [message {bench_union [bench_mag_rectangles $text {ndiff pdiff}] n}] [message {bench_union {} n}]
} -result {3 {68 47 202 177} {n: the rectangles do not cover their bounding box (120 47 to 150 177 is open)} {n: the rectangles do not cover their bounding box (68 177 to 120 297 is open)} {n: no rectangle}}

test bench-5.3 {the kit's cells read from their Magic views} -constraints kit -body {
    set cells [bench_kit_cells $kit_root]
    list [dict get $cells site] [dict get $cells inverter width] [dict get $cells inverter contact] \
        [dict get $cells tap width] [dict get $cells tap contact]
} -result {460 1380 {340 235 1010 885} 460 {145 320 315 845}}

test bench-5.4 {a site width from a technology LEF} -body {
    list [bench_site_width "SITE unithd\n  SYMMETRY Y ;\n  CLASS CORE ;\n  SIZE 0.46 BY 2.72 ;\nEND unithd\n" unithd] \
        [message {bench_site_width "SITE other\n  SIZE 0.46 BY 2.72 ;\nEND other\n" unithd}]
} -result {460 {no SIZE of site unithd in the technology LEF}}

# plot

test bench-6.1 {decades are equally spaced on a log y axis, and a y of 0 is refused there} -setup {
    source [file join $::root proof plot.tcl]
} -body {
    set spec [dict create title t xlabel x ylabel y xlog 1 ylog 1 series [list [dict create label a \
        points {10 1 100 10 1000 100} colour #000000 line solid marker none]]]
    set text [::proof::plot::svg $spec]
    set segments [regexp -all -inline {y1="([0-9.]+)"[^/]*y2="([0-9.]+)"} [lindex [regexp -inline {<g id="series-1">.*?</g>} $text] 0]]
    lassign $segments - one ten - - hundred
    dict set spec series [list [dict create label a points {10 0 100 10} colour #000000 line solid marker none]]
    list [expr {$one - $ten > 100 && abs(($one - $ten) - ($ten - $hundred)) < 0.02}] [message {::proof::plot::svg $spec}]
} -result {1 {plot: series a has y = 0.0 on a log axis}}

cleanupTests
