# a 20 um wide die with two 10 x 20 um contacts 210 um apart along it, narrow against their separation
geometry channel20
contact c1 -box {-115 -10 -105 10}
contact c2 -box {105 -10 115 10}
die -box {-130 -10 130 10}
