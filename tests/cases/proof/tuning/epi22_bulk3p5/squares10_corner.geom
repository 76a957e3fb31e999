# tuning geometry: a 10 um square in a die corner and a second one along the same wall
geometry squares10_corner
contact c1 -box {0 0 10 10}
contact c2 -box {40 0 50 10}
die -box {0 0 90 60}
