# held-out geometry: the strips of the paper's Figure 5 with one die wall on the outer edge of c1 and the others 100 um away
geometry fig5_left0
contact c1 -box {-25 -50 -15 50}
contact c2 -box {15 -50 25 50}
die -box {-25 -150 125 150}
