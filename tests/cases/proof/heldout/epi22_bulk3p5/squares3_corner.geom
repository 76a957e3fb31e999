# held-out geometry: three 10 um squares in a die corner, one of them touching both walls
geometry squares3_corner
contact c1 -box {0 0 10 10}
contact c2 -box {30 0 40 10}
contact c3 -box {0 30 10 40}
die -box {0 0 100 100}
