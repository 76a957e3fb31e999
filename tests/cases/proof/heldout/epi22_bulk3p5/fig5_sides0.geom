# held-out geometry: the strips of the paper's Figure 5 with die walls on their outer edges and 20 um past their ends
geometry fig5_sides0
contact c1 -box {-25 -50 -15 50}
contact c2 -box {15 -50 25 50}
die -box {-25 -70 25 70}
