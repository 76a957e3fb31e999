namespace eval ::proof {
    # edge division and grading ratio: the first pair, each list finest first and
    # the division outermost, whose base mesh keeps within the node budget; a
    # geometry that no pair fits is refused. The order was chosen by the tuning
    # geometry pair_unequal_gap3 (reference manual, results of the proof)
    variable recipe [dict create \
        divisions {20 16 12 10 8 6} \
        budget 25000 \
        grading {1.3 1.4 1.5} \
        extent 10 \
        interface 0.125 \
        law cos \
        reduce 1]
}
