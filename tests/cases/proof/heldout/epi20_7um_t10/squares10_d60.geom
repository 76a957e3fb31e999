# held-out geometry, written after the far reach of the bottom was chosen: two 10 um squares six chip thicknesses apart
geometry squares10_d60
contact c1 -box {-40 -5 -30 5}
contact c2 -box {30 -5 40 5}
