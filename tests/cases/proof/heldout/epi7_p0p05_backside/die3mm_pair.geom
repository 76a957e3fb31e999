# held-out: a 3 mm die, two 10 um squares 30 um apart, the nearer 20 um from
# the left wall; written after the far tables of wide dies were fixed
geometry die3mm_pair
contact c1 -box {-1480 -5 -1470 5}
contact c2 -box {-1440 -5 -1430 5}
die -box {-1500 -1500 1500 1500}
