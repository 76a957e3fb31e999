# held-out: a die 20 um wide and 240 um long, two 10 um squares on opposite
# walls 120 um apart along it; written after the wall rings were fixed
geometry narrow20_d120
contact c1 -box {-70 -10 -60 0}
contact c2 -box {60 0 70 10}
die -box {-120 -10 120 10}
