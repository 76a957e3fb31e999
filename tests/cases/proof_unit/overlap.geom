geometry overlap
contact a -box {0 0 2 2}
contact b -box {1 1 3 3}
