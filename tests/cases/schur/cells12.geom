geometry cells12
contact t1 -box {0 0.2 0.5 0.7}
contact a1 -box {1.4 0.1 2.4 0.8}
contact v1 -box {3.3 0.3 3.8 1.3}
contact a2 -box {4.9 0.1 5.5 0.9}
contact v2 -box {6.6 0.2 7.0 0.9}
contact t2 -box {8.0 0.2 8.5 0.7}
contact t3 -box {0 2.0 0.5 2.5}
contact v3 -box {1.6 1.9 2.2 2.6}
contact a3 -box {3.0 2.0 4.1 2.6}
contact v4 -box {5.0 1.8 5.4 2.6}
contact a4 -box {6.4 2.0 7.3 2.5}
contact t4 -box {8.0 2.0 8.5 2.5}
