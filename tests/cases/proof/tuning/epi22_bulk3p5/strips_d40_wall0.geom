# tuning geometry: two 10 x 60 um strips 40 um apart in a die whose walls touch them
geometry strips_d40_wall0
contact c1 -box {-30 -30 -20 30}
contact c2 -box {20 -30 30 30}
die -box {-30 -30 30 30}
