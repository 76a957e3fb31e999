geometry square7
contact c1 -box {-3.5 -3.5 3.5 3.5}
