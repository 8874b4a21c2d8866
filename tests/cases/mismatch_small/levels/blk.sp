* Test case for tests/test_mismatch.py: a level of two inverters (an X line with a parameter).
.subckt blk a y vdd vss
Xi1 a m vdd vss inv
Xi2 m y vdd vss inv wsens=1
.ends blk
