geometry table1_five
contact c1 -box {0 0 1 10}
contact c2 -box {2 0 3 10}
contact c3 -box {4 0 5 10}
contact c4 -box {6 0 7 10}
contact c5 -box {8 0 9 10}
