# held-out geometry: three cell-scale contacts near a die corner
geometry cell_three_corner
contact c1 -box {0 -0.6 0.8 0.6}
contact c2 -box {2.3 -0.5 3.3 0.5}
contact c3 -box {6.3 -1 6.9 1}
die -box {-1 -1.6 29 28.4}
