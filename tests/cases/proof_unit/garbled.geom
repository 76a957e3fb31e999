geometry garbled
contact a -box {0 0 1 1
