geometry taps5
contact t1 -box {0 0 0.6 0.6}
contact a1 -box {2 -0.4 3 0.5}
contact v1 -box {4.5 0.1 5 1.2}
contact a2 -box {6.5 -0.2 7.3 0.4}
contact t2 -box {9 0 9.6 0.6}
