# tuning geometry: two unequal cell-scale contacts, one of them on a die wall
geometry cell_pair_wall
contact c1 -box {0 -0.5 1 0.5}
contact c2 -box {5 -1 5.5 1}
die -box {0 -15 30 15}
