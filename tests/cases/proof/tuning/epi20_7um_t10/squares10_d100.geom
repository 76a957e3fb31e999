# tuning geometry: two 10 um squares ten chip thicknesses apart
geometry squares10_d100
contact c1 -box {-60 -5 -50 5}
contact c2 -box {50 -5 60 5}
