* Test case for tests/test_mismatch.py: a leaf with an m= device.
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15
Nn y a vss vss nmos_lvt l=20n nfin=1 m=4 aseo=7.29e-16 adeo=7.29e-16
Cw_y y vss 0.15f
.ends inv
