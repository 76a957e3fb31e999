# a contact over the whole die
geometry slab
contact c1 -box {-10 -10 10 10}
die -box {-10 -10 10 10}
