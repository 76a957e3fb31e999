# held-out geometry, written after the far reach of the bottom was chosen: the strips of the paper's Figure 4 twelve chip thicknesses apart
geometry strips_d120
contact c1 -box {-70 -50 -60 50}
contact c2 -box {60 -50 70 50}
