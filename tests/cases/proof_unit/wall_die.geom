# a contact on two walls of a die without a mirror plane
geometry wall
contact a -box {-5 -4 -3 -2}
contact b -box {1 -1 3 1}
die -box {-5 -4 6 4}
