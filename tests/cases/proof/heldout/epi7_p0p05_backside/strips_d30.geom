geometry strips_d30
contact c1 -box {-25 -50 -15 50}
contact c2 -box {15 -50 25 50}
