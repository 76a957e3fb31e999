# tuning geometry: a 2 um square in a die corner and a 10 um square away from the walls
geometry corner_2um
contact c1 -box {0 0 2 2}
contact c2 -box {40 40 50 50}
die -box {0 0 100 100}
