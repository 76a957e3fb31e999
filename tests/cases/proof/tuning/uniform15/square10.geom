geometry square10
contact c1 -box {-5 -5 5 5}
