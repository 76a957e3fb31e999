# tuning geometry: two unequal cell-scale contacts with no mirror plane across them
geometry pair_unequal_gap3
contact c1 -box {0 -0.5 1 0.5}
contact c2 -box {4 -0.8 4.6 0.8}
