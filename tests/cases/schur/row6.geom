geometry row6
contact c1 -box {0 0.3 0.5 0.8}
contact c2 -box {1.5 0.2 2.3 0.9}
contact c3 -box {3.2 0.3 3.6 1.1}
contact c4 -box {0.4 3.0 1.0 3.5}
contact c5 -box {2.0 3.1 2.6 3.6}
contact c6 -box {3.8 2.9 4.5 3.3}
