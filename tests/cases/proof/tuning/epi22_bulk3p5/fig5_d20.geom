# tuning geometry: the strips of the paper's Figure 5 with die walls 20 um from them
geometry fig5_d20
contact c1 -box {-25 -50 -15 50}
contact c2 -box {15 -50 25 50}
die -box {-45 -70 45 70}
