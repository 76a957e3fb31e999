# two rows of NMOS diffusions and taps, the second row 2.72 um above the first
geometry two_rows
contact tap1 -box {0 0.1 0.5 0.6}
contact n1 -box {1.0 0.3 1.6 0.95}
contact n2 -box {2.2 0.3 4.2 0.95}
contact n3 -box {4.8 0.3 5.6 0.95}
contact tap2 -box {6.2 0.1 6.7 0.6}
contact n4 -box {7.3 0.3 10.3 1.0}
contact n5 -box {10.9 0.3 11.6 0.95}
contact n6 -box {0.3 3.02 1.3 3.67}
contact tap3 -box {2.0 2.82 2.5 3.32}
contact n7 -box {3.1 3.02 5.1 3.67}
contact n8 -box {5.8 3.02 6.4 3.67}
contact n9 -box {7.0 3.02 8.5 3.67}
contact tap4 -box {9.1 2.82 9.6 3.32}
contact n10 -box {10.2 3.02 11.2 3.67}
