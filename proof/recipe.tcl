namespace eval ::proof {
    # edge divisions, finest first: a mesh takes the first whose base mesh keeps
    # within its node budget, and a geometry that none fits is refused. Tuning
    # geometries and the CI sample have the budget, held-out geometries outside
    # the sample have heldout_budget. The list and the grading were chosen on the
    # tuning geometries (reference manual, results of the proof). A finite
    # chip takes finite_divisions, chosen on the paper-scale tuning geometry of
    # the 10 um chip.
    variable recipe [dict create \
        divisions {56 40 28 20 14 10} \
        finite_divisions {112 80 56 40 28 20 14 10} \
        grading 1.3 \
        budget 25000 \
        heldout_budget 60000 \
        extent 10 \
        interface 0.125 \
        law cos \
        reduce 1]
}
