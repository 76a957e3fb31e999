source [file join [file dirname [info script]] setup.tcl]
source [file join $::root proof saturation.tcl]
source [file join $::root proof plot.tcl]

proc message {script} {
    catch {uplevel 1 $script} result
    return $result
}

# codes of several scripts run in turn, 1 for each that fails
proc failures {args} {
    lmap script $args {catch {uplevel 1 $script}}
}

# a curve rising by rise (relative to the first point) per epi thickness up to
# knee thicknesses and flat after it
proc knee_curve {ratios thickness base rise knee} {
    set separations [lmap ratio $ratios {expr {$ratio * $thickness}}]
    set values [lmap ratio $ratios {expr {$base * (1.0 + $rise * (min($ratio, $knee) - [lindex $ratios 0]))}}]
    list $separations $values
}

proc count {pattern text} {
    regexp -all -- $pattern $text
}

proc group {id text} {
    if {![regexp "<g id=\"$id\">(.*?)</g>" $text - inner]} {
        error "no group $id"
    }
    return $inner
}

# line coordinates of one group as {x1 y1 x2 y2} lists
proc lines_of {id text} {
    set found {}
    foreach {- x1 y1 x2 y2} [regexp -all -inline \
            {<line x1="([-0-9.]+)" y1="([-0-9.]+)" x2="([-0-9.]+)" y2="([-0-9.]+)"} [group $id $text]] {
        lappend found [list $x1 $y1 $x2 $y2]
    }
    return $found
}

proc plot_box {text} {
    regexp {<rect id="plot-box" x="([0-9.]+)" y="([0-9.]+)" width="([0-9.]+)" height="([0-9.]+)"} $text - x y w h
    list $x $y [expr {$x + $w}] [expr {$y + $h}]
}

proc inside {box segments} {
    lassign $box left top right bottom
    foreach segment $segments {
        foreach {x y} $segment {
            if {$x < $left || $x > $right || $y < $top || $y > $bottom} {
                return 0
            }
        }
    }
    return 1
}

proc series {label points {line solid} {marker none}} {
    dict create label $label points $points colour #1f5fa8 line $line marker $marker
}

proc spec {series {xlog 0}} {
    dict create title t xlabel x ylabel y xlog $xlog series $series
}

set ratios {1 1.5 2 3 4 5 6 8 10 12 16 20}

# saturation

test observations-saturation-1 {a rise of 5 % per epi thickness up to 4 t and flat after saturates at 4 t} -body {
    lassign [knee_curve $ratios 4.15 1000.0 0.05 4] separations values
    set found [::proof::saturation $separations $values 4.15]
    list [dict get $found status] [format %.6g [dict get $found separation]] [format %.6g [dict get $found thicknesses]]
} -result {saturated 16.6 4}

test observations-saturation-2 {a step of 0.99 % per thickness passes, exactly 1 % and 1.01 % do not} -body {
    list [::proof::saturation {2 4} {1000 1009.9} 2] [::proof::saturation {2 4} {1000 1010} 2] \
        [::proof::saturation {2 4} {1000 1010.1} 2]
} -result {{status saturated separation 2.0 thicknesses 1.0} {status never} {status never}}

test observations-saturation-3 {the change is taken per thickness of added separation} -body {
    list [dict get [::proof::saturation {1 3} {1000 1019.8} 1] status] \
        [dict get [::proof::saturation {1 3} {1000 1020.2} 1] status] \
        [dict get [::proof::saturation {1 3} {1000 990.2} 1] status] \
        [dict get [::proof::saturation {1 3} {1000 979.8} 1] status]
} -result {saturated never saturated never}

test observations-saturation-4 {a curve that rises to its last sample never saturates and has no number} -body {
    set found [::proof::saturation {1 2 3 4 5} {1000 1030 1060 1090 1120} 1]
    list $found [dict exists $found separation] [dict exists $found thicknesses]
} -result {{status never} 0 0}

test observations-saturation-5 {a flat stretch followed by a rise at the end never saturates} -body {
    ::proof::saturation {1 2 3 4 5 6} {1000 1100 1101 1101.5 1102 1200} 1
} -result {status never}

test observations-saturation-6 {a flat stretch before a late step does not count} -body {
    dict get [::proof::saturation {1 2 3 4 5 6 7} {1000 1001 1001.5 1100 1101 1101.5 1102} 1] separation
} -result 4.0

test observations-saturation-7 {unequal plateaus give the same span in both orders} -body {
    lassign [knee_curve $ratios 1.0 1000.0 0.05 4] separations low
    lassign [knee_curve $ratios 1.0 5000.0 0.04 6] separations high
    set a [::proof::saturation $separations $low 1.0]
    set b [::proof::saturation $separations $high 1.0]
    list [::proof::finding_span [dict create low $a high $b]] [::proof::finding_span [dict create high $b low $a]]
} -result [lrepeat 2 {least {low 4.0} largest {high 6.0} never {}}]

test observations-saturation-8 {a tie and a curve that never saturates give the same span in both orders} -body {
    set a [::proof::saturation {1 2 3} {1000 1050 1050} 1]
    set b [::proof::saturation {1 2 3} {3000 3150 3150} 1]
    set c [::proof::saturation {1 2 3} {1000 1050 1100} 1]
    list [::proof::finding_span [dict create b $b a $a c $c]] [::proof::finding_span [dict create c $c a $a b $b]]
} -result [lrepeat 2 {least {a 2.0} largest {a 2.0} never c}]

# negligible distance

test observations-negligible-1 {a point exactly 1 % from the reference is not negligible} -body {
    ::proof::negligible_distance {0 5 10 20} {1050 1010 1005 1001} 1000 5
} -result {status negligible distance 10.0 thicknesses 2.0}

test observations-negligible-2 {0.999 % above or below the reference is negligible, 1.001 % is not} -body {
    list [dict get [::proof::negligible_distance {0 5 10} {1050 1009.99 1001} 1000 5] distance] \
        [dict get [::proof::negligible_distance {0 5 10} {1050 1010.01 1001} 1000 5] distance] \
        [dict get [::proof::negligible_distance {0 5 10} {950 990.01 999} 1000 5] distance] \
        [dict get [::proof::negligible_distance {0 5 10} {950 989.99 999} 1000 5] distance]
} -result {5.0 10.0 5.0 10.0}

test observations-negligible-3 {a curve whose last point is 2 % off is never negligible and has no number} -body {
    set found [::proof::negligible_distance {0 10 20} {1100 1050 1020} 1000 22]
    list $found [dict exists $found distance]
} -result {{status never} 0}

test observations-negligible-4 {a curve that dips inside 1 % and leaves it again is negligible only from its last entry} -body {
    ::proof::negligible_distance {0 5 10 20 40} {1050 1005 1030 1002 1001} 1000 10
} -result {status negligible distance 20.0 thicknesses 2.0}

test observations-negligible-5 {a curve within 1 % everywhere is negligible from its first distance, a wall at zero} -body {
    dict get [::proof::negligible_distance {0 5} {1009 1001} 1000 22] distance
} -result 0.0

test observations-negligible-6 {two wall curves give the same span in both orders} -body {
    set a [::proof::negligible_distance {0 10 20 40} {1100 1020 1005 1001} 1000 10]
    set b [::proof::negligible_distance {0 10 20 40} {2400 2100 2050 2001} 2000 10]
    list [::proof::finding_span [dict create a $a b $b]] [::proof::finding_span [dict create b $b a $a]]
} -result [lrepeat 2 {least {a 2.0} largest {b 4.0} never {}}]

# bad input

test observations-bad-1 {bad curves for the saturation fail} -body {
    failures {::proof::saturation {1 2 3} {1000 1001} 1} {::proof::saturation {1} {1000} 1} \
        {::proof::saturation {} {} 1} {::proof::saturation {1 1 2} {1000 1001 1002} 1} \
        {::proof::saturation {1 3 2} {1000 1001 1002} 1} {::proof::saturation {0 1 2} {1000 1001 1002} 1} \
        {::proof::saturation {-1 1 2} {1000 1001 1002} 1} {::proof::saturation {1 2} {1000 0} 1} \
        {::proof::saturation {1 2} {1000 -5} 1} {::proof::saturation {1 2} {1000 abc} 1} \
        {::proof::saturation {1 x} {1000 1001} 1} {::proof::saturation {1 2} {1000 NaN} 1} \
        {::proof::saturation {1 2} {1000 Inf} 1} {::proof::saturation {1 Inf} {1000 1001} 1} \
        {::proof::saturation {1 2} {1000 1e400} 1}
} -result [lrepeat 15 1]

test observations-bad-2 {a bad epi thickness for the saturation fails} -body {
    failures {::proof::saturation {1 2} {1000 1001} 0} {::proof::saturation {1 2} {1000 1001} -1} \
        {::proof::saturation {1 2} {1000 1001} thick} {::proof::saturation {1 2} {1000 1001} Inf} \
        {::proof::saturation {1 2} {1000 1001} {}}
} -result {1 1 1 1 1}

test observations-bad-3 {bad curves, references and thicknesses for the negligible distance fail} -body {
    failures {::proof::negligible_distance {0 5} {1000} 1000 1} {::proof::negligible_distance {0} {1000} 1000 1} \
        {::proof::negligible_distance {-1 5} {1000 1000} 1000 1} {::proof::negligible_distance {5 5} {1000 1000} 1000 1} \
        {::proof::negligible_distance {10 5} {1000 1000} 1000 1} {::proof::negligible_distance {0 5} {1000 0} 1000 1} \
        {::proof::negligible_distance {0 5} {1000 NaN} 1000 1} {::proof::negligible_distance {0 5} {1000 1000} 0 1} \
        {::proof::negligible_distance {0 5} {1000 1000} -1000 1} {::proof::negligible_distance {0 5} {1000 1000} Inf 1} \
        {::proof::negligible_distance {0 5} {1000 1000} ohm 1} {::proof::negligible_distance {0 5} {1000 1000} 1000 0} \
        {::proof::negligible_distance {0 5} {1000 1000} 1000 -22} {::proof::negligible_distance {0 nan} {1000 1000} 1000 1}
} -result [lrepeat 14 1]

test observations-bad-4 {the refusals name what is wrong} -body {
    list [message {::proof::saturation {1 2 3} {1000 1001} 1}] [message {::proof::saturation {1 1} {1000 1001} 1}] \
        [message {::proof::negligible_distance {0 5} {1000 1000} 0 1}] [message {::proof::finding_span {}}]
} -result {{saturation: 3 values of separation against 2 resistances}\
    {saturation: separation 1 does not follow 1 in increasing order}\
    {negligible distance: reference resistance 0 is not positive} {finding span: no curve}}

# plot

test observations-plot-1 {a solid series of n points has n - 1 segments and a marker per point} -body {
    set text [::proof::plot::svg [spec [list [series a {1 10 2 12 3 13 4 13.5 5 13.6} solid circle] \
        [series b {1 5 5 6} none square]]]]
    list [llength [lines_of series-1 $text]] [count {<circle } [group series-1-marker $text]] \
        [llength [lines_of series-2 $text]] [llength [lines_of series-2-marker $text]]
} -result {4 5 0 8}

test observations-plot-2 {dashed and dotted segments are cut into pieces} -body {
    set text [::proof::plot::svg [spec [list [series a {0 0 10 10} dashed] [series b {0 0 10 10} dotted]]]]
    list [expr {[llength [lines_of series-1 $text]] > 10}] \
        [expr {[llength [lines_of series-2 $text]] > [llength [lines_of series-1 $text]]}]
} -result {1 1}

test observations-plot-3 {the data map inside the plot box on a linear and a log axis} -body {
    set points {1.04 800 2.08 950 4.16 1100 41.6 1200 332 1210}
    set results {}
    foreach xlog {0 1} {
        set text [::proof::plot::svg [spec [list [series a $points solid plus] [series b {3 -20 300 4000} dotted]] $xlog]]
        set box [plot_box $text]
        lappend results [inside $box [lines_of series-1 $text]] [inside $box [lines_of series-2 $text]]
    }
    set results
} -result {1 1 1 1}

test observations-plot-4 {decades are equally spaced on a log axis, the ends of the data on the box} -body {
    set text [::proof::plot::svg [spec [list [series a {1 5 10 6 100 7 1000 8}]] 1]]
    set xs {}
    foreach segment [lines_of series-1 $text] {
        lappend xs [lindex $segment 0]
    }
    lappend xs [lindex [lines_of series-1 $text] end 2]
    lassign [plot_box $text] left - right
    list [expr {abs(([lindex $xs 1] - [lindex $xs 0]) - ([lindex $xs 3] - [lindex $xs 2])) < 0.02}] \
        [expr {abs([lindex $xs 0] - $left) < 0.01}] [expr {abs([lindex $xs end] - $right) < 0.01}]
} -result {1 1 1}

test observations-plot-5 {the title, axis labels and legend entries are written, escaped} -body {
    set text [::proof::plot::svg [dict create title "R <s>" xlabel "s (um)" ylabel "R (ohm)" \
        series [list [series "1.04 um & 10 ohm cm" {1 2 3 4}] [series second {1 3 3 5} dashed cross]]]]
    list [count {>R &lt;s&gt;</text>} $text] [count {>s \(um\)</text>} $text] [count {>R \(ohm\)</text>} $text] \
        [count {>1.04 um &amp; 10 ohm cm</text>} $text] [count {>second</text>} $text] [count {<path|<polyline} $text]
} -result {1 1 1 1 1 0}

test observations-plot-6 {bad series fail} -body {
    failures {::proof::plot::svg [spec {}]} {::proof::plot::svg [spec [list [series a {}]]]} \
        {::proof::plot::svg [spec [list [series a {1 2 3}]]]} {::proof::plot::svg [spec [list [series a {0 1 1 2}]] 1]} \
        {::proof::plot::svg [spec [list [series a {-1 1 1 2}]] 1]} {::proof::plot::svg [spec [list [series a {1 x}]]]} \
        {::proof::plot::svg [spec [list [series a {1 NaN}]]]} {::proof::plot::svg [spec [list [series a {1 2} wavy]]]} \
        {::proof::plot::svg [spec [list [series a {1 2} solid star]]]} {::proof::plot::svg [spec [list [series a {1 2} none none]]]} \
        {::proof::plot::svg [dict create title t xlabel x series [list [series a {1 2}]]]}
} -result [lrepeat 11 1]

test observations-plot-7 {a non-positive value on a log axis names the series} -body {
    message {::proof::plot::svg [spec [list [series ok {1 1 2 2}] [series wall {0 1 5 2}]] 1]}
} -result {plot: series wall has x = 0.0 on a log axis}

test observations-plot-8 {a missing convert is an error} -body {
    set path $::env(PATH)
    set empty [file join $::root build tests [pid] empty]
    file mkdir $empty
    set ::env(PATH) $empty
    array unset ::auto_execs
    set result [message {::proof::plot::png [file join $empty in.svg] [file join $empty out.png]}]
    set ::env(PATH) $path
    array unset ::auto_execs
    set result
} -result {plot: convert (ImageMagick) is not on PATH, and the plots need it}

file delete -force [file join $::root build tests [pid]]
cleanupTests
