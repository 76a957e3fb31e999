geometry squares10_d30
contact c1 -box {-25 -5 -15 5}
contact c2 -box {15 -5 25 5}
