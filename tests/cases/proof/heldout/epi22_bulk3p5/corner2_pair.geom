# held-out geometry: a 2 um square in a die corner and a 5 um square away from the walls
geometry corner2_pair
contact c1 -box {0 0 2 2}
contact c2 -box {30 20 35 25}
die -box {0 0 120 80}
