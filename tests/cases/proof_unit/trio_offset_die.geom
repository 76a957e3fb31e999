# the contacts of trio in a die that is symmetric about y = 0 only
geometry trio_offset
contact a -box {-3 -1 -2 1}
contact b -box {2 -1 3 1}
contact m -box {-0.5 -0.5 0.5 0.5}
die -box {-5 -4 7 4}
