# held-out geometry: two unequal cell-scale contacts in a die 8 um wide, near both of its long walls
geometry cell_pair_narrow
contact c1 -box {0 -0.5 1 0.5}
contact c2 -box {5 -1 5.5 1}
die -box {-1 -4 7 4}
