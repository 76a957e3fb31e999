# held-out: a die 20 um wide and 300 um long, a 5 x 20 um strip across it and
# a 10 um square on one wall 150 um away; written after the stop rule of the
# wall rings was fixed on its estimated remainder
geometry narrow20_d150
contact c1 -box {-100 -10 -95 10}
contact c2 -box {55 -10 65 0}
die -box {-150 -10 150 10}
