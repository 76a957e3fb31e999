geometry strips_d20
contact c1 -box {-20 -50 -10 50}
contact c2 -box {10 -50 20 50}
