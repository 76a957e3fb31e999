# held-out geometry: three cell-scale contacts along a die wall, the first on it
geometry cell_three_wall
contact c1 -box {0 -0.6 0.8 0.6}
contact c2 -box {2.3 -0.5 3.3 0.5}
contact c3 -box {6.3 -1 6.9 1}
die -box {0 -12 25 12}
