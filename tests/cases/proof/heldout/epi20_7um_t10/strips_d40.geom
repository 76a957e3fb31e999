# held-out geometry, written after the far reach of the bottom was chosen: the strips of the paper's Figure 4 four chip thicknesses apart
geometry strips_d40
contact c1 -box {-30 -50 -20 50}
contact c2 -box {20 -50 30 50}
