namespace eval ::proof {}

proc ::proof::title {stack geometry variant} {
    return "ubiety-substrate proof mesh [dict get $geometry name] on [dict get $stack name], $variant"
}

# deck of one geometry and check variant (base, median, full, extent); the
# budget is the node budget of the base mesh, by default the recipe's
proc ::proof::build {stack geometry {variant base} {recipe ""} {budget ""}} {
    if {$recipe eq ""} {
        set recipe $::proof::recipe
    }
    if {$budget ne ""} {
        set recipe [dict replace $recipe budget $budget]
    }
    set scale 1.0
    set refine $variant
    if {$variant eq "extent"} {
        set scale 2.0
        set refine base
    }
    set plan [plan $stack $geometry $recipe $refine $scale]
    set deck [deck $plan [title $stack $geometry $variant]]
    return [dict create plan $plan deck $deck]
}

# solve built decks (label -> build) and give the pair resistances of each
proc ::proof::solve_built {builds workers} {
    set jobs {}
    dict for {label built} $builds {
        lappend jobs [list $label [dict get $built deck]]
    }
    set solved [solve $jobs $workers]
    set results {}
    dict for {label built} $builds {
        set entry [dict get $solved $label]
        set plan [dict get $built plan]
        set y [admittance $plan [dict get $built deck] [dict get $entry currents]]
        # hand-made plans of the tests carry no bottom and stand for an open one
        set bottom open
        if {[dict exists $plan bottom]} {
            set bottom [dict get $plan bottom]
        }
        set pairs [pair_resistances [dict get $plan contacts] $y $bottom]
        dict set results $label [dict create pairs $pairs admittance $y \
            contacts [dict get $plan contacts] nodes [dict get $built deck nodes] \
            seconds [dict get $entry seconds] key [dict get $entry key] \
            sha256 [sha256 [dict get $built deck text]] cached [dict get $entry cached] \
            version [dict get $entry version] \
            grading [dict get $plan grading] divisions [dict get $plan divisions]]
    }
    return $results
}
