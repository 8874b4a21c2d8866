* Test case for tests/test_mismatch.py: a leaf with a continuation line and longer devices.
.subckt pair in_p in_n out_p out_n vdd vss
* a comment between lines
Nin_p out_n in_p s vss nmos_slvt
+ l=40n nfin=8
Nin_n out_p in_n s vss nmos_slvt l=80n nfin=1 m=2
Rl_p vdd out_p {1000*rfac}
Rl_n vdd out_n {1000*rfac}
.ends pair
