geometry single
contact a -box {-1 -1 1 1}
