geometry pair1_gap2
contact c1 -box {-2 -0.5 -1 0.5}
contact c2 -box {1 -0.5 2 0.5}
