source [file join [file dirname [info script]] setup.tcl]
package require ubiety
source [file join $::root bin band_residual.tcl]

foreach name {epi7_p0p05_open epi7_p0p05_backside epi20_7um_b1_t10 uniform15} {
    ::ubiety::define_stack [file join $::root stacks $name.stack]
}
set quad [case_file schur quad.geom]

# Coarse panels and a near bottom keep these networks to a few hundred
# elements; the algebra of the band does not depend on the discretisation.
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
    file join $::root build tests reduce-[pid] $name
}

proc message {script} {
    catch {uplevel 1 $script} text
    return $text
}

# every two-terminal resistance of two results whose largest relative difference exceeds limit
proc pair_differences {first second limit} {
    set faults {}
    foreach one [dict get $first pairs] other [dict get $second pairs] {
        lassign $one from to value
        if {[lrange $other 0 1] ne [list $from $to]} {
            return "pair $from-$to against [join [lrange $other 0 1] -]"
        }
        set error [expr {abs([lindex $other 2] / $value - 1)}]
        if {$error > $limit} {
            lappend faults [format "%s-%s %.3g" $from $to $error]
        }
    }
    return $faults
}

# refusals

test reduce-1.1 {a band out of range or not a whole number is refused} -body {
    set refused {}
    foreach band {0 -1 2.5 abc 5} {
        lappend refused [message {::ubiety::reduce_substrate -stack epi7_p0p05_open -geometry $quad -band $band}]
    }
    lappend refused [message {::ubiety::reduce_substrate -stack epi7_p0p05_open -geometry $quad}]
    join $refused \n
} -result {reduce_substrate: band "0" is not a whole number from 1 to 4, the contact count of quad
reduce_substrate: band "-1" is not a whole number from 1 to 4, the contact count of quad
reduce_substrate: band "2.5" is not a whole number from 1 to 4, the contact count of quad
reduce_substrate: band "abc" is not a whole number from 1 to 4, the contact count of quad
reduce_substrate: band "5" is not a whole number from 1 to 4, the contact count of quad
reduce_substrate: -band B is missing}

test reduce-1.2 {a contact of two rectangles counts once} -body {
    message {::ubiety::reduce_substrate -stack epi7_p0p05_open -band 3 \
        -contacts {{a 0 0 1 1} {a 1 0 2 0.5} {b 4 0 5 1}}}
} -result {reduce_substrate: band "3" is not a whole number from 1 to 2, the contact count of block}

test reduce-1.3 {extract_substrate takes no band} -body {
    message {::ubiety::extract_substrate -stack epi7_p0p05_open -geometry $quad -band 2}
} -result {extract_substrate: unknown option -band, expected one of -stack, -geometry, -contacts, -name, -out}

test reduce-1.4 {bin/reduce.tcl needs a band} -body {
    set status [catch {exec [info nameofexecutable] [file join $::root bin reduce.tcl] \
        -stack [file join $::root stacks epi7_p0p05_open.stack] -geometry $quad} text]
    list $status $text
} -result {1 {usage: reduce.tcl -stack FILE -geometry FILE -band B ?-format table|list? ?-out DIR? ?-spice FILE?}}

# 64 squares of 256 elements each pass the exact path's cap; planned_elements
# refuses past the cap as well, so one square is planned
test reduce-1.5 {extract_substrate refuses more than 16,000 elements with the count} -body {
    set contacts {}
    for {set row 0} {$row < 8} {incr row} {
        for {set column 0} {$column < 8} {incr column} {
            lappend contacts [list c$row$column [expr {3 * $column}] [expr {3 * $row}] \
                [expr {3 * $column + 1}] [expr {3 * $row + 1}]]
        }
    }
    set substrate [::ubiety_kernel::Substrate]
    $substrate set_stack {} {15} open
    $substrate set_discretisation $::ubiety::parameters::panels_across $::ubiety::parameters::grading \
        $::ubiety::parameters::largest_fraction
    $substrate add_contact {*}[lindex $contacts 0]
    set planned [expr {64 * [$substrate planned_elements]}]
    rename $substrate ""
    set text [message {::ubiety::extract_substrate -stack uniform15 -contacts $contacts -out [out cap]}]
    list $planned $text [file exists [out cap]]
} -result {16384 {16384 elements (16384 on the contacts and 0 on the chip bottom), over the exact network's cap of 16000: reduce with a band} 0}

# the full band against the exact network

foreach {number stack} {1 epi7_p0p05_open 2 epi20_7um_b1_t10 3 epi7_p0p05_backside} {
    test reduce-2.$number "band N against the exact network on $stack" -body {
        coarse {
            set exact [::ubiety::result [::ubiety::extract_substrate -stack $stack -geometry $quad -out [out full]]]
            set reduced [::ubiety::result [::ubiety::reduce_substrate -stack $stack -geometry $quad -band 4 -out [out band4]]]
        }
        list [dict get $exact network] [dict get $exact band] [dict get $reduced network] [dict get $reduced band] \
            [expr {[dict get $exact elements] < 500}] [pair_differences $exact $reduced 1e-10]
    } -result {full 4 reduced 4 1 {}}
}

test reduce-2.4 {the full network fills the band keys} -body {
    list [dict get $exact band_checked] [dict get $exact band_residual] \
        [expr {[dict get $exact window_elements] == [dict get $exact elements]}] \
        [expr {[dict get $exact resistors] == 10}] [dict get $exact scanline]
} -result {0 {} 1 1 {c2 c4 c1 c3}}

test reduce-2.5 {a reduction of a few hundred elements measures its band_residual} -body {
    list [dict get $reduced band_checked] [string is double -strict [dict get $reduced band_residual]] \
        [expr {[dict get $reduced band_residual] <= 1e-10}] [dict get $reduced scanline]
} -result {1 1 1 {c2 c4 c1 c3}}

test reduce-2.6 {the banded path writes F and Y under the band's name, and no P} -body {
    lmap suffix {F Y P} {
        file exists [file join [out band4] substrate_epi7_p0p05_backside_b4.$suffix]
    }
} -result {1 1 0}

# a band of one contact

proc alone {result} {
    set names [dict get $result contacts]
    set count [llength $names]
    set y [dict get $result admittance]
    set faults {}
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j < $count} {incr j} {
            if {$i != $j && [lindex $y [expr {$i * ($count + 1) + $j}]] != 0.0} {
                lappend faults "[lindex $names $i]-[lindex $names $j] joined"
            }
        }
        set direct [lindex [lsearch -inline -index 0 -exact \
            [lsearch -all -inline -index 1 -exact [dict get $result pairs] [dict get $result reference]] \
            [lindex $names $i]] 3]
        set short [lindex [dict get $result short_circuit] $i]
        if {abs($direct / $short - 1) > 1e-12} {
            lappend faults "[lindex $names $i]: R_1inf $direct, R_1s $short"
        }
    }
    if {[dict get $result resistors] != $count} {
        lappend faults "[dict get $result resistors] resistors"
    }
    return $faults
}

foreach {number stack} {1 epi7_p0p05_open 2 epi20_7um_b1_t10 3 epi7_p0p05_backside} {
    test reduce-3.$number "band 1 joins each contact to the reference alone on $stack" -body {
        coarse {
            set single [::ubiety::result [::ubiety::reduce_substrate -stack $stack -geometry $quad -band 1 -out [out band1]]]
        }
        alone $single
    } -result {}
}

# report

test reduce-4.1 {list lines of the band follow the existing ones} -body {
    coarse {
        set handle [::ubiety::reduce_substrate -stack epi7_p0p05_open -geometry $quad -band 2 -out [out band2]]
    }
    set lines [split [::ubiety::report_substrate -format list $handle] \n]
    set words [lmap line $lines {lindex $line 0}]
    list [lrange $words 0 4] [lsort -unique [lrange $words 5 end-7]] [lrange $words end-6 end] \
        [lindex $lines end-6] [lindex $lines end]
} -result {{geometry stack contacts elements seconds} pair {network band band_checked band_residual window_elements resistors scanline} {network reduced} {scanline c2 c4 c1 c3}}

proc wording {residual checked} {
    set result [::ubiety::result $::handle]
    dict set result band_residual $residual
    dict set result band_checked $checked
    set ::ubiety::results(reworded) $result
    lsearch -inline [split [::ubiety::report_substrate reworded] \n] "reduced network:*"
}

test reduce-4.2 {a band_residual just under and just over 1e-8} -body {
    list [wording 9.99e-9 1] [wording 1.001e-8 1]
} -match glob -result {{reduced network: band 2 of 4 contacts, * elements in the largest window, * resistors, band_residual 9.990e-09, within the limit of 1e-08} {reduced network: band 2 of 4 contacts, * elements in the largest window, * resistors, band_residual 1.001e-08, over the limit of 1e-08 of the specification}}

test reduce-4.3 {a band_residual that was not measured says so} -body {
    wording "" 0
} -match glob -result {reduced network: *, band_residual not measured, since the reduction has * elements, over the 4,000 that the check takes}

# the band_residual bench

proc bench_text {args} {
    set lines {
        "geometry row6" "stack epi7_p0p05_open" "contacts c1 c2 c3 c4" "elements 1600" "seconds 1.2"
        "pair c1 c2 1000" "network reduced" "band 2" "band_checked 1" "band_residual 3.5e-12"
        "window_elements 800" "resistors 9" "scanline c1 c2 c3 c4" "memory 40000"
    }
    foreach {word line} $args {
        set index [lsearch -glob $lines "$word *"]
        set lines [expr {$line eq "" ? [lreplace $lines $index $index] : [lreplace $lines $index $index $line]}]
    }
    join $lines \n
}

test reduce-5.1 {the bench reads a good run} -body {
    dict get [::band_residual::parse [bench_text]] band_residual
} -result 3.5e-12

test reduce-5.2 {a garbled, missing or unmeasured band_residual fails the bench} -body {
    join [list \
        [message {::band_residual::parse [bench_text band_residual "band_residual 3.5e-1x"]}] \
        [message {::band_residual::parse [bench_text band_residual "band_residual nan"]}] \
        [message {::band_residual::parse [bench_text band_residual ""]}] \
        [message {::band_residual::parse [bench_text band_checked "band_checked 0"]}] \
        [message {::band_residual::parse [bench_text band_residual "band_residual none"]}] \
        [message {::band_residual::parse ""}] \
        [message {::band_residual::parse [bench_text band "band 4"]}] \
        [message {::band_residual::parse "[bench_text]\nband_residual 1e-12"}] \
        [message {::band_residual::parse "[bench_text]\nreduce.tcl: no such file"}]] \n
} -result {line 10: garbled band_residual: band_residual 3.5e-1x
line 10: garbled band_residual: band_residual nan
no band_residual line
band_checked 0: band_residual was not measured (1600 elements)
band_residual none with band_checked 1
no output
band 4 is not strictly between 1 and the 4 contacts
line 15: band_residual given twice
line 15: unparsed line: reduce.tcl: no such file}

test reduce-5.3 {the largest band_residual in either order} -body {
    set small [list small [dict create band_residual 2e-12]]
    set large [list large [dict create band_residual 7e-11]]
    list [lindex [::band_residual::largest [list $small $large]] 0] \
        [lindex [::band_residual::largest [list $large $small]] 0] [message {::band_residual::largest {}}]
} -result {large large {no run}}

test reduce-5.4 {a failing run fails the bench with status 1} -body {
    set cases [scratch_file cases.tcl "return {{stacks/uniform15.stack tests/cases/schur/none.geom 2}}\n"]
    set status [catch {exec [info nameofexecutable] [file join $::root bin band_residual.tcl] $cases} text]
    list $status [string match "band_residual: reduce.tcl failed on tests/cases/schur/none.geom with band 2: *cannot read file*" $text]
} -result {1 1}

# the exact path through LAPACK against Eigen's own LLT

test reduce-6.1 {LAPACK and Eigen solve the panel matrix alike, and the admittance is the grouped solve} -body {
    coarse {
        set handle [::ubiety::extract_substrate -stack epi7_p0p05_open -geometry $quad -out [out llt]]
    }
    set matrices [::ubiety::read_matrices [file join [out llt] substrate_epi7_p0p05_open]]
    set elements [dict get $matrices contacts]
    set count 4
    set incidence {}
    foreach contact $elements {
        for {set c 0} {$c < $count} {incr c} {
            lappend incidence [expr {$contact == $c ? 1.0 : 0.0}]
        }
    }
    set panel [dict get $matrices panel]
    set lapack [::ubiety_kernel::cholesky_solve $panel $incidence $count lapack]
    set eigen [::ubiety_kernel::cholesky_solve $panel $incidence $count eigen]
    set largest 0.0
    set difference 0.0
    foreach a $lapack b $eigen {
        set largest [expr {max($largest, abs($b))}]
        set difference [expr {max($difference, abs($a - $b))}]
    }

    # grouped by contacts, each entry against the scale of its diagonal
    set grouped [lrepeat [expr {$count * $count}] 0.0]
    foreach contact $elements row [lsearch -all $elements *] {
        for {set c 0} {$c < $count} {incr c} {
            set index [expr {$contact * $count + $c}]
            lset grouped $index [expr {[lindex $grouped $index] + [lindex $eigen [expr {$row * $count + $c}]]}]
        }
    }
    set admittance [dict get $matrices admittance]
    set worst 0.0
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j < $count} {incr j} {
            set symmetric [expr {0.5 * ([lindex $grouped [expr {$i * $count + $j}]] + [lindex $grouped [expr {$j * $count + $i}]])}]
            set scale [expr {sqrt([lindex $admittance $i $i] * [lindex $admittance $j $j])}]
            set worst [expr {max($worst, abs([lindex $admittance $i $j] - $symmetric) / $scale)}]
        }
    }
    list [llength $elements] [expr {$difference / $largest <= 1e-12}] [expr {$worst <= 1e-12}]
} -result {144 1 1}

# pairs that share no window meet through the reference alone, whose
# conductances follow where the bottom ends (1.3 % for every pair at band 1
# here), so only pairs inside the band are judged by the leak limit
test reduce-9.1 {the pair leak of an insulating chip is judged inside the band, and at the full band as extract_substrate judges it} -body {
    set geometry [case_file schur table1_five.geom]
    set full [::ubiety::result [::ubiety::extract_substrate -stack epi20_7um_b1_t10 -geometry $geometry -out [out leak]]]
    set one [::ubiety::result [::ubiety::reduce_substrate -stack epi20_7um_b1_t10 -geometry $geometry -band 1 -out [out leak]]]
    set five [::ubiety::result [::ubiety::reduce_substrate -stack epi20_7um_b1_t10 -geometry $geometry -band 5 -out [out leak]]]
    set largest 0.0
    foreach exact [dict get $full pair_leak] banded [dict get $five pair_leak] {
        set largest [expr {max($largest, abs([lindex $banded 2] - [lindex $exact 2]))}]
    }
    set outside 0
    foreach pair [dict get $one pair_leak] {
        incr outside [expr {[lindex $pair 2] > $::ubiety::parameters::leak_limit}]
    }
    list [expr {$largest < 1e-9}] $outside
} -result {1 10}

cleanupTests
