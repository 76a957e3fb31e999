# tuning geometry: the strips of the paper's Figure 5 with die walls 10 um from them
geometry fig5_d10
contact c1 -box {-25 -50 -15 50}
contact c2 -box {15 -50 25 50}
die -box {-35 -60 35 60}
