* Test case for tests/test_mismatch.py: the top, two levels above the leaves.
.include blk.sp
.subckt rx_lane in_p in_n out_p out_n a y vdd vss
Xa in_p in_n out_p out_n
+ vdd vss pair
Xb a y vdd vss blk
Nt y a vss vss pmos_rvt l=20n nfin=9
.ends rx_lane
