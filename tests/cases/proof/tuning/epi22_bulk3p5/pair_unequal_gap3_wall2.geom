# tuning geometry: the contacts of pair_unequal_gap3, 2 um from one die wall
geometry pair_unequal_gap3_wall2
contact c1 -box {0 -0.5 1 0.5}
contact c2 -box {4 -0.8 4.6 0.8}
die -box {-2 -15 28 15}
