# tuning geometry: the strips of the paper's Figure 5 with no die line
geometry fig5_nodie
contact c1 -box {-25 -50 -15 50}
contact c2 -box {15 -50 25 50}
