* Strobe DLL band decode
* The same thermometer as the ring's, so every DLL cell switches its load segments with the ring's band.
.subckt dll_decode band2 band1 band0 select_7 select_6 select_5 select_4 select_3 select_2 select_1 vdd vss

* invert band bits
Nbn2 band2_n band2 vss vss nmos_rvt l=20n nfin=1
Nbp2 band2_n band2 vdd vdd pmos_rvt l=20n nfin=1
Nbn1 band1_n band1 vss vss nmos_rvt l=20n nfin=1
Nbp1 band1_n band1 vdd vdd pmos_rvt l=20n nfin=1
Nbn0 band0_n band0 vss vss nmos_rvt l=20n nfin=1
Nbp0 band0_n band0 vdd vdd pmos_rvt l=20n nfin=1

* decode bands to a thermometer
* Segment j is in while band <= 7 - j. Its switch is a pmos, so each select line is low
* to connect: select_m = (band >= m), made from the inverted bits.
* select_7 = b2 & b1 & b0
Ns7a select_7 band2_n vss vss nmos_rvt l=20n nfin=1
Ns7b select_7 band1_n vss vss nmos_rvt l=20n nfin=1
Ns7c select_7 band0_n vss vss nmos_rvt l=20n nfin=1
Ns7d s7_p1 band2_n vdd vdd pmos_rvt l=20n nfin=3
Ns7e s7_p2 band1_n s7_p1 vdd pmos_rvt l=20n nfin=3
Ns7f select_7 band0_n s7_p2 vdd pmos_rvt l=20n nfin=3
* select_6 = b2 & b1
Ns6a select_6 band2_n vss vss nmos_rvt l=20n nfin=1
Ns6b select_6 band1_n vss vss nmos_rvt l=20n nfin=1
Ns6c s6_p1 band2_n vdd vdd pmos_rvt l=20n nfin=2
Ns6d select_6 band1_n s6_p1 vdd pmos_rvt l=20n nfin=2
* select_5 = b2 & (b1 | b0)
Ns5a select_5 band2_n vss vss nmos_rvt l=20n nfin=1
Ns5b select_5 band1_n s5_n1 vss nmos_rvt l=20n nfin=2
Ns5c s5_n1 band0_n vss vss nmos_rvt l=20n nfin=2
Ns5d s5_p1 band2_n vdd vdd pmos_rvt l=20n nfin=2
Ns5e select_5 band1_n s5_p1 vdd pmos_rvt l=20n nfin=2
Ns5f select_5 band0_n s5_p1 vdd pmos_rvt l=20n nfin=2
* select_4 = b2
Ns4a select_4 band2_n vss vss nmos_rvt l=20n nfin=1
Ns4b select_4 band2_n vdd vdd pmos_rvt l=20n nfin=1
* select_3 = b2 | (b1 & b0)
Ns3a s3_n1 band2_n vss vss nmos_rvt l=20n nfin=2
Ns3b select_3 band1_n s3_n1 vss nmos_rvt l=20n nfin=2
Ns3c select_3 band0_n s3_n1 vss nmos_rvt l=20n nfin=2
Ns3d select_3 band2_n vdd vdd pmos_rvt l=20n nfin=1
Ns3e select_3 band1_n s3_p1 vdd pmos_rvt l=20n nfin=2
Ns3f s3_p1 band0_n vdd vdd pmos_rvt l=20n nfin=2
* select_2 = b2 | b1
Ns2a s2_n1 band2_n vss vss nmos_rvt l=20n nfin=2
Ns2b select_2 band1_n s2_n1 vss nmos_rvt l=20n nfin=2
Ns2c select_2 band2_n vdd vdd pmos_rvt l=20n nfin=1
Ns2d select_2 band1_n vdd vdd pmos_rvt l=20n nfin=1
* select_1 = b2 | b1 | b0
Ns1a s1_n1 band2_n vss vss nmos_rvt l=20n nfin=3
Ns1b s1_n2 band1_n s1_n1 vss nmos_rvt l=20n nfin=3
Ns1c select_1 band0_n s1_n2 vss nmos_rvt l=20n nfin=3
Ns1d select_1 band2_n vdd vdd pmos_rvt l=20n nfin=1
Ns1e select_1 band1_n vdd vdd pmos_rvt l=20n nfin=1
Ns1f select_1 band0_n vdd vdd pmos_rvt l=20n nfin=1

* load internal nets
cw_band2_n band2_n vss {cwire}
cw_band1_n band1_n vss {cwire}
cw_band0_n band0_n vss {cwire}
cw_s7_p1 s7_p1 vss {cwire}
cw_s7_p2 s7_p2 vss {cwire}
cw_s6_p1 s6_p1 vss {cwire}
cw_s5_n1 s5_n1 vss {cwire}
cw_s5_p1 s5_p1 vss {cwire}
cw_s3_n1 s3_n1 vss {cwire}
cw_s3_p1 s3_p1 vss {cwire}
cw_s2_n1 s2_n1 vss {cwire}
cw_s1_n1 s1_n1 vss {cwire}
cw_s1_n2 s1_n2 vss {cwire}
.ends dll_decode
