# held-out geometry: the strips of the paper's Figure 5 with die walls on their ends and 10 um beside them
geometry fig5_ends0
contact c1 -box {-25 -50 -15 50}
contact c2 -box {15 -50 25 50}
die -box {-35 -50 35 50}
