# held-out: a 3 mm die, a 10 um square 5 um from a corner and a 20 x 5 um
# strip 25 um from it; written after the stop rule of the wall rings was fixed
geometry die3mm_corner
contact c1 -box {1485 1485 1495 1495}
contact c2 -box {1460 1480 1465 1500}
die -box {-1500 -1500 1500 1500}
