# tuning geometry: the strips of the paper's Figure 4 at twice their gap, six chip thicknesses apart
geometry strips_d60
contact c1 -box {-40 -50 -30 50}
contact c2 -box {30 -50 40 50}
