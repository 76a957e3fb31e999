geometry squares10_d40
contact c1 -box {-30 -5 -20 5}
contact c2 -box {20 -5 30 5}
