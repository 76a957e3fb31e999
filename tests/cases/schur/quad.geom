geometry quad
contact c1 -box {3 0 4 1}
contact c2 -box {0 0 1 1}
contact c3 -box {6 0.5 7 1.5}
contact c4 -box {0 3 1 4}
