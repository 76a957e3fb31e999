geometry skew
contact a -box {-3 -1 -2 1}
contact b -box {1 -1 3 1}
