geometry squares7_d35
contact c1 -box {-24.5 -3.5 -17.5 3.5}
contact c2 -box {17.5 -3.5 24.5 3.5}
