# tuning geometry: two 10 um squares 40 um apart, die walls 15 um from them
geometry squares10_d40_wall15
contact c1 -box {-30 -5 -20 5}
contact c2 -box {20 -5 30 5}
die -box {-45 -20 45 20}
