geometry diebox
die -box {-5 -5 2 5}
contact a -box {0 0 1 1}
contact b -box {1.5 0 3 1}
