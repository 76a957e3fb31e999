geometry trio
contact a -box {-3 -1 -2 1}
contact b -box {2 -1 3 1}
contact m -box {-0.5 -0.5 0.5 0.5}
