source [file join [file dirname [file normalize [info script]]] saturation.tcl]

namespace eval ::proof::plot {
    variable width 960
    variable height 600
    # plot box left, top, right and bottom in pixels; the legend is right of it
    variable box {90 60 650 530}
    variable font "DejaVu Sans"
    variable patterns {solid {} dashed {9 5} dotted {2 4} none {}}
    variable markers {none circle square plus cross diamond triangle}
}

proc ::proof::plot::number {what value} {
    ::proof::finite_number "plot: $what" $value
}

proc ::proof::plot::escape {text} {
    string map {& &amp; < &lt; > &gt; \" &quot;} $text
}

proc ::proof::plot::text {x y anchor size content} {
    variable font
    format {<text x="%.2f" y="%.2f" font-family="%s" font-size="%d" text-anchor="%s" fill="#000000">%s</text>} \
        $x $y $font $size $anchor [escape $content]
}

# ImageMagick's own renderer paints a line with its fill colour and ignores the
# stroke, so both are set
proc ::proof::plot::line {colour x1 y1 x2 y2} {
    format {<line x1="%.2f" y1="%.2f" x2="%.2f" y2="%.2f" stroke="%s" fill="%s" stroke-width="1"/>} \
        $x1 $y1 $x2 $y2 $colour $colour
}

# a segment in the series' line style; dashes are cut here because the
# renderer ignores stroke-dasharray
proc ::proof::plot::styled {colour style x1 y1 x2 y2} {
    variable patterns
    set pattern [dict get $patterns $style]
    if {$style eq "none"} {
        return {}
    }
    if {![llength $pattern]} {
        return [list [line $colour $x1 $y1 $x2 $y2]]
    }
    set length [expr {hypot($x2 - $x1, $y2 - $y1)}]
    if {$length == 0} {
        return {}
    }
    lassign $pattern on off
    set pieces {}
    for {set start 0.0} {$start < $length} {set start [expr {$start + $on + $off}]} {
        set end [expr {min($start + $on, $length)}]
        set a [expr {$start / $length}]
        set b [expr {$end / $length}]
        lappend pieces [line $colour [expr {$x1 + $a * ($x2 - $x1)}] [expr {$y1 + $a * ($y2 - $y1)}] \
            [expr {$x1 + $b * ($x2 - $x1)}] [expr {$y1 + $b * ($y2 - $y1)}]]
    }
    return $pieces
}

# open markers are drawn as lines, since the renderer drops an unfilled outline
proc ::proof::plot::marker {colour kind x y} {
    set r 4.5
    switch -- $kind {
        none {
            return {}
        }
        circle {
            return [list [format {<circle cx="%.2f" cy="%.2f" r="%.2f" fill="%s" stroke="%s"/>} \
                $x $y $r $colour $colour]]
        }
        square {
            set corners [list [expr {$x - $r}] [expr {$y - $r}] [expr {$x + $r}] [expr {$y - $r}] \
                [expr {$x + $r}] [expr {$y + $r}] [expr {$x - $r}] [expr {$y + $r}]]
        }
        diamond {
            set corners [list $x [expr {$y - $r - 1}] [expr {$x + $r + 1}] $y $x [expr {$y + $r + 1}] \
                [expr {$x - $r - 1}] $y]
        }
        triangle {
            set corners [list $x [expr {$y - $r - 1}] [expr {$x + $r + 1}] [expr {$y + $r}] \
                [expr {$x - $r - 1}] [expr {$y + $r}]]
        }
        plus {
            return [list [line $colour [expr {$x - $r - 1}] $y [expr {$x + $r + 1}] $y] \
                [line $colour $x [expr {$y - $r - 1}] $x [expr {$y + $r + 1}]]]
        }
        cross {
            return [list [line $colour [expr {$x - $r}] [expr {$y - $r}] [expr {$x + $r}] [expr {$y + $r}]] \
                [line $colour [expr {$x - $r}] [expr {$y + $r}] [expr {$x + $r}] [expr {$y - $r}]]]
        }
        default {
            error "plot: unknown marker $kind (known: [join $::proof::plot::markers {, }])"
        }
    }
    set lines {}
    set count [expr {[llength $corners] / 2}]
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        lappend lines [line $colour {*}[lrange $corners [expr {2 * $i}] [expr {2 * $i + 1}]] \
            {*}[lrange $corners [expr {2 * $j}] [expr {2 * $j + 1}]]]
    }
    return $lines
}

# axis range and ticks {low high ticks}; a log axis spans whole decades
proc ::proof::plot::axis {low high log} {
    if {$log} {
        set first [expr {int(floor(log10($low) + 1e-9))}]
        set last [expr {int(ceil(log10($high) - 1e-9))}]
        if {$last == $first} {
            incr last
        }
        set steps [expr {$last - $first <= 3 ? {1 2 5} : {1}}]
        set ticks {}
        for {set decade $first} {$decade <= $last} {incr decade} {
            foreach step $steps {
                set value [expr {$step * 10.0 ** $decade}]
                if {$value <= 10.0 ** $last * 1.000001} {
                    lappend ticks $value
                }
            }
        }
        return [list [expr {10.0 ** $first}] [expr {10.0 ** $last}] $ticks]
    }
    if {$high == $low} {
        set pad [expr {abs($low) > 0 ? 0.05 * abs($low) : 1.0}]
        set low [expr {$low - $pad}]
        set high [expr {$high + $pad}]
    }
    set rough [expr {($high - $low) / 5.0}]
    set power [expr {10.0 ** floor(log10($rough))}]
    set step [expr {10.0 * $power}]
    foreach factor {1 2 2.5 5} {
        if {$factor * $power >= $rough} {
            set step [expr {$factor * $power}]
            break
        }
    }
    set first [expr {entier(floor($low / $step + 1e-9))}]
    set last [expr {entier(ceil($high / $step - 1e-9))}]
    set ticks {}
    for {set i $first} {$i <= $last} {incr i} {
        lappend ticks [expr {$i * $step}]
    }
    return [list [expr {$first * $step}] [expr {$last * $step}] $ticks]
}

proc ::proof::plot::label {value} {
    format %.6g $value
}

# svg text of a line plot; spec keys: title xlabel ylabel series and optional
# xlog and ylog (0 or 1); a series is a dict of label, points {x y x y ...}, colour,
# line (solid, dashed, dotted or none) and marker
proc ::proof::plot::svg {spec} {
    variable width
    variable height
    variable box
    variable patterns
    variable markers

    foreach key {title xlabel ylabel series} {
        if {![dict exists $spec $key]} {
            error "plot: no $key"
        }
    }
    set xlog [expr {[dict exists $spec xlog] && [dict get $spec xlog]}]
    set ylog [expr {[dict exists $spec ylog] && [dict get $spec ylog]}]
    set series [dict get $spec series]
    if {![llength $series]} {
        error "plot: no series"
    }

    # points and ranges
    set all {}
    set xs {}
    set ys {}
    foreach entry $series {
        foreach key {label points colour line marker} {
            if {![dict exists $entry $key]} {
                error "plot: a series has no $key"
            }
        }
        set name [dict get $entry label]
        set points [dict get $entry points]
        if {![llength $points]} {
            error "plot: series $name has no point"
        }
        if {[llength $points] % 2} {
            error "plot: series $name has an odd count of coordinates"
        }
        if {![dict exists $patterns [dict get $entry line]]} {
            error "plot: series $name: unknown line style [dict get $entry line] (known: [join [dict keys $patterns] {, }])"
        }
        if {[dict get $entry marker] ni $markers} {
            error "plot: series $name: unknown marker [dict get $entry marker] (known: [join $markers {, }])"
        }
        if {[dict get $entry line] eq "none" && [dict get $entry marker] eq "none"} {
            error "plot: series $name has neither a line nor a marker"
        }
        if {![regexp {^#[0-9a-fA-F]{6}$} [dict get $entry colour]]} {
            error "plot: series $name: colour [dict get $entry colour] is not #rrggbb"
        }
        set checked {}
        foreach {x y} $points {
            set x [number "series $name x" $x]
            set y [number "series $name y" $y]
            if {$xlog && $x <= 0} {
                error "plot: series $name has x = $x on a log axis"
            }
            if {$ylog && $y <= 0} {
                error "plot: series $name has y = $y on a log axis"
            }
            lappend checked $x $y
            lappend xs $x
            lappend ys $y
        }
        lappend all $checked
    }
    lassign [axis [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $xlog] xlow xhigh xticks
    lassign [axis [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $ylog] ylow yhigh yticks
    lassign $box left top right bottom
    if {$xlog} {
        set xmap [list apply {{left right low high x} {
            expr {$left + (log10($x) - log10($low)) / (log10($high) - log10($low)) * ($right - $left)}
        }} $left $right $xlow $xhigh]
    } else {
        set xmap [list apply {{left right low high x} {
            expr {$left + ($x - $low) / ($high - $low) * ($right - $left)}
        }} $left $right $xlow $xhigh]
    }
    if {$ylog} {
        set ymap [list apply {{top bottom low high y} {
            expr {$bottom - (log10($y) - log10($low)) / (log10($high) - log10($low)) * ($bottom - $top)}
        }} $top $bottom $ylow $yhigh]
    } else {
        set ymap [list apply {{top bottom low high y} {
            expr {$bottom - ($y - $low) / ($high - $low) * ($bottom - $top)}
        }} $top $bottom $ylow $yhigh]
    }

    set out [list [format {<svg xmlns="http://www.w3.org/2000/svg" width="%d" height="%d" viewBox="0 0 %d %d">} \
        $width $height $width $height]]
    lappend out [format {<rect x="0" y="0" width="%d" height="%d" fill="#ffffff"/>} $width $height]
    lappend out [format {<rect id="plot-box" x="%d" y="%d" width="%d" height="%d" fill="#ffffff"/>} \
        $left $top [expr {$right - $left}] [expr {$bottom - $top}]]

    # grid, ticks and numbers
    foreach value $xticks {
        set x [{*}$xmap $value]
        lappend out [line #d8d8d8 $x $top $x $bottom]
        lappend out [line #000000 $x $bottom $x [expr {$bottom - 6}]]
        lappend out [text $x [expr {$bottom + 20}] middle 13 [label $value]]
    }
    foreach value $yticks {
        set y [{*}$ymap $value]
        lappend out [line #d8d8d8 $left $y $right $y]
        lappend out [line #000000 $left $y [expr {$left + 6}] $y]
        lappend out [text [expr {$left - 8}] [expr {$y + 4}] end 13 [label $value]]
    }

    # frame, title and axis labels; the y label is set level above the axis
    # because the renderer drops rotated text
    foreach {x1 y1 x2 y2} [list $left $top $right $top $right $top $right $bottom \
            $right $bottom $left $bottom $left $bottom $left $top] {
        lappend out [line #000000 $x1 $y1 $x2 $y2]
    }
    lappend out [text [expr {($left + $right) / 2.0}] 28 middle 16 [dict get $spec title]]
    lappend out [text [expr {($left + $right) / 2.0}] [expr {$bottom + 48}] middle 14 [dict get $spec xlabel]]
    lappend out [text $left [expr {$top - 10}] start 14 [dict get $spec ylabel]]

    # series, each in a group of its segments and one of its markers; the
    # renderer refuses a class attribute on many elements, so groups carry the ids
    set index 0
    foreach entry $series checked $all {
        incr index
        set colour [dict get $entry colour]
        set pixels {}
        foreach {x y} $checked {
            lappend pixels [{*}$xmap $x] [{*}$ymap $y]
        }
        lappend out "<g id=\"series-$index\">"
        foreach {x1 y1} [lrange $pixels 0 end-2] {x2 y2} [lrange $pixels 2 end] {
            lappend out {*}[styled $colour [dict get $entry line] $x1 $y1 $x2 $y2]
        }
        lappend out </g> "<g id=\"series-$index-marker\">"
        foreach {x y} $pixels {
            lappend out {*}[marker $colour [dict get $entry marker] $x $y]
        }
        lappend out </g>
    }

    # legend
    set x [expr {$right + 24}]
    set y [expr {$top + 12}]
    lappend out {<g id="legend">}
    foreach entry $series {
        set colour [dict get $entry colour]
        lappend out {*}[styled $colour [dict get $entry line] $x $y [expr {$x + 44}] $y]
        lappend out {*}[marker $colour [dict get $entry marker] [expr {$x + 22}] $y]
        lappend out [text [expr {$x + 54}] [expr {$y + 5}] start 13 [dict get $entry label]]
        set y [expr {$y + 24}]
    }
    lappend out </g>
    lappend out </svg>
    return [join $out \n]\n
}

proc ::proof::plot::png {svgfile pngfile} {
    if {[auto_execok convert] eq ""} {
        error "plot: convert (ImageMagick) is not on PATH, and the plots need it"
    }
    file delete $pngfile
    # a missing font is only a warning to convert, and the text is then lost
    if {[catch {exec convert $svgfile $pngfile 2>@1} message] || $message ne ""} {
        error "plot: convert failed on $svgfile: $message"
    }
    if {![file isfile $pngfile] || [file size $pngfile] == 0} {
        error "plot: convert wrote no $pngfile"
    }
}
