# held-out geometry, written after the far reach of the bottom was chosen: two 7 um squares twelve chip thicknesses apart
geometry squares7_d120
contact c1 -box {-67 -3.5 -60 3.5}
contact c2 -box {60 -3.5 67 3.5}
