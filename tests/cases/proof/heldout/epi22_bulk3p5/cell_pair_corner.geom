# held-out geometry: two unequal cell-scale contacts, one of them in a die corner
geometry cell_pair_corner
contact c1 -box {0 0 1 1}
contact c2 -box {4 0 4.6 1.6}
die -box {0 0 30 20}
