geometry cell_pair_unequal
contact c1 -box {0 -0.5 1 0.5}
contact c2 -box {5 -1 5.5 1}
