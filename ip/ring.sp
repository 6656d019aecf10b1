* Regulated ring oscillator
.subckt ring vreg band2 band1 band0 ring vdd vss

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

* drive stage 1
* slvt for the lowest gain from vreg; 2x L for flicker; 240 fins draw about 1.9 mA at 3.2 GHz
* 240 fins give 48 ps a stage with the band-7 load at 0.4675 V (sizing/devices.py inverter-delay table)
Nn1 stage1 ring vss vss nmos_slvt l=40n nfin=240
Np1 stage1 ring vreg vdd pmos_slvt l=40n nfin=240
* Load caps are slvt gates held from vdd, so they stay inverted over the swing and carry
* none of the spread of ideal capacitors. 348 fins put band 7 near 3.5 GHz at the preset (ring runs).
Ncfix1 stage1 vdd stage1 vss nmos_slvt l=500n nfin=348
* segments of 10 % steps, each 1.1 times the load before it (sizing/size.py); the first segment and
* the switches, 0.8 fins per cap fin, were set by ring runs
Ncap1_1 stage1 plate1_1 stage1 vss nmos_slvt l=500n nfin=43
Nsw1_1 plate1_1 select_7 vdd vdd pmos_rvt l=20n nfin=34
Ncap1_2 stage1 plate1_2 stage1 vss nmos_slvt l=500n nfin=47
Nsw1_2 plate1_2 select_6 vdd vdd pmos_rvt l=20n nfin=38
Ncap1_3 stage1 plate1_3 stage1 vss nmos_slvt l=500n nfin=52
Nsw1_3 plate1_3 select_5 vdd vdd pmos_rvt l=20n nfin=42
Ncap1_4 stage1 plate1_4 stage1 vss nmos_slvt l=500n nfin=57
Nsw1_4 plate1_4 select_4 vdd vdd pmos_rvt l=20n nfin=46
Ncap1_5 stage1 plate1_5 stage1 vss nmos_slvt l=500n nfin=63
Nsw1_5 plate1_5 select_3 vdd vdd pmos_rvt l=20n nfin=50
Ncap1_6 stage1 plate1_6 stage1 vss nmos_slvt l=500n nfin=69
Nsw1_6 plate1_6 select_2 vdd vdd pmos_rvt l=20n nfin=55
Ncap1_7 stage1 plate1_7 stage1 vss nmos_slvt l=500n nfin=76
Nsw1_7 plate1_7 select_1 vdd vdd pmos_rvt l=20n nfin=61

* drive stage 2
Nn2 stage2 stage1 vss vss nmos_slvt l=40n nfin=240
Np2 stage2 stage1 vreg vdd pmos_slvt l=40n nfin=240
Ncfix2 stage2 vdd stage2 vss nmos_slvt l=500n nfin=348
Ncap2_1 stage2 plate2_1 stage2 vss nmos_slvt l=500n nfin=43
Nsw2_1 plate2_1 select_7 vdd vdd pmos_rvt l=20n nfin=34
Ncap2_2 stage2 plate2_2 stage2 vss nmos_slvt l=500n nfin=47
Nsw2_2 plate2_2 select_6 vdd vdd pmos_rvt l=20n nfin=38
Ncap2_3 stage2 plate2_3 stage2 vss nmos_slvt l=500n nfin=52
Nsw2_3 plate2_3 select_5 vdd vdd pmos_rvt l=20n nfin=42
Ncap2_4 stage2 plate2_4 stage2 vss nmos_slvt l=500n nfin=57
Nsw2_4 plate2_4 select_4 vdd vdd pmos_rvt l=20n nfin=46
Ncap2_5 stage2 plate2_5 stage2 vss nmos_slvt l=500n nfin=63
Nsw2_5 plate2_5 select_3 vdd vdd pmos_rvt l=20n nfin=50
Ncap2_6 stage2 plate2_6 stage2 vss nmos_slvt l=500n nfin=69
Nsw2_6 plate2_6 select_2 vdd vdd pmos_rvt l=20n nfin=55
Ncap2_7 stage2 plate2_7 stage2 vss nmos_slvt l=500n nfin=76
Nsw2_7 plate2_7 select_1 vdd vdd pmos_rvt l=20n nfin=61

* drive the ring output
Nn3 ring stage2 vss vss nmos_slvt l=40n nfin=240
Np3 ring stage2 vreg vdd pmos_slvt l=40n nfin=240
Ncfix3 ring vdd ring vss nmos_slvt l=500n nfin=348
Ncap3_1 ring plate3_1 ring vss nmos_slvt l=500n nfin=43
Nsw3_1 plate3_1 select_7 vdd vdd pmos_rvt l=20n nfin=34
Ncap3_2 ring plate3_2 ring vss nmos_slvt l=500n nfin=47
Nsw3_2 plate3_2 select_6 vdd vdd pmos_rvt l=20n nfin=38
Ncap3_3 ring plate3_3 ring vss nmos_slvt l=500n nfin=52
Nsw3_3 plate3_3 select_5 vdd vdd pmos_rvt l=20n nfin=42
Ncap3_4 ring plate3_4 ring vss nmos_slvt l=500n nfin=57
Nsw3_4 plate3_4 select_4 vdd vdd pmos_rvt l=20n nfin=46
Ncap3_5 ring plate3_5 ring vss nmos_slvt l=500n nfin=63
Nsw3_5 plate3_5 select_3 vdd vdd pmos_rvt l=20n nfin=50
Ncap3_6 ring plate3_6 ring vss nmos_slvt l=500n nfin=69
Nsw3_6 plate3_6 select_2 vdd vdd pmos_rvt l=20n nfin=55
Ncap3_7 ring plate3_7 ring vss nmos_slvt l=500n nfin=76
Nsw3_7 plate3_7 select_1 vdd vdd pmos_rvt l=20n nfin=61

* load internal nets
cw_band2_n band2_n vss {cwire}
cw_band1_n band1_n vss {cwire}
cw_band0_n band0_n vss {cwire}
cw_select_1 select_1 vss {cwire}
cw_select_2 select_2 vss {cwire}
cw_select_3 select_3 vss {cwire}
cw_select_4 select_4 vss {cwire}
cw_select_5 select_5 vss {cwire}
cw_select_6 select_6 vss {cwire}
cw_select_7 select_7 vss {cwire}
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
cw_stage1 stage1 vss {cwire}
cw_stage2 stage2 vss {cwire}
cw_plate1_1 plate1_1 vss {cwire}
cw_plate1_2 plate1_2 vss {cwire}
cw_plate1_3 plate1_3 vss {cwire}
cw_plate1_4 plate1_4 vss {cwire}
cw_plate1_5 plate1_5 vss {cwire}
cw_plate1_6 plate1_6 vss {cwire}
cw_plate1_7 plate1_7 vss {cwire}
cw_plate2_1 plate2_1 vss {cwire}
cw_plate2_2 plate2_2 vss {cwire}
cw_plate2_3 plate2_3 vss {cwire}
cw_plate2_4 plate2_4 vss {cwire}
cw_plate2_5 plate2_5 vss {cwire}
cw_plate2_6 plate2_6 vss {cwire}
cw_plate2_7 plate2_7 vss {cwire}
cw_plate3_1 plate3_1 vss {cwire}
cw_plate3_2 plate3_2 vss {cwire}
cw_plate3_3 plate3_3 vss {cwire}
cw_plate3_4 plate3_4 vss {cwire}
cw_plate3_5 plate3_5 vss {cwire}
cw_plate3_6 plate3_6 vss {cwire}
cw_plate3_7 plate3_7 vss {cwire}
.ends ring
