* Strobe DLL delay cell
.subckt dll_cell in out vdl select_7 select_6 select_5 select_4 select_3 select_2 select_1 vdd vss

* first inverter
* a quarter of the ring stage's 240 fins, same slvt and 40 nm, so the cell tracks the ring's drive
Nn1 middle in vss vss nmos_slvt l=40n nfin=60
Np1 middle in vdl vdd pmos_slvt l=40n nfin=60
* About 0.17 of each ring load with the quarter drive gives about 0.75 of a ring stage's delay an inverter,
* so the cell carries one and a half stages and four cells one period at the ring's vreg
* 8 more fins stand for the two restorer inputs on every tap (each takes the charge of about 5 fins of
* this capacitor on a 0.45 V edge), so both inverters drive the same load and the cell's rising and
* falling delays stay equal
Ncfix1 middle vdd middle vss nmos_slvt l=500n nfin=66
Ncap1_1 middle plate1_1 middle vss nmos_slvt l=500n nfin=7
Nsw1_1 plate1_1 select_7 vdd vdd pmos_rvt l=20n nfin=6
Ncap1_2 middle plate1_2 middle vss nmos_slvt l=500n nfin=8
Nsw1_2 plate1_2 select_6 vdd vdd pmos_rvt l=20n nfin=6
Ncap1_3 middle plate1_3 middle vss nmos_slvt l=500n nfin=9
Nsw1_3 plate1_3 select_5 vdd vdd pmos_rvt l=20n nfin=7
Ncap1_4 middle plate1_4 middle vss nmos_slvt l=500n nfin=10
Nsw1_4 plate1_4 select_4 vdd vdd pmos_rvt l=20n nfin=8
Ncap1_5 middle plate1_5 middle vss nmos_slvt l=500n nfin=11
Nsw1_5 plate1_5 select_3 vdd vdd pmos_rvt l=20n nfin=8
Ncap1_6 middle plate1_6 middle vss nmos_slvt l=500n nfin=12
Nsw1_6 plate1_6 select_2 vdd vdd pmos_rvt l=20n nfin=9
Ncap1_7 middle plate1_7 middle vss nmos_slvt l=500n nfin=13
Nsw1_7 plate1_7 select_1 vdd vdd pmos_rvt l=20n nfin=10

* second inverter
Nn2 out middle vss vss nmos_slvt l=40n nfin=60
Np2 out middle vdl vdd pmos_slvt l=40n nfin=60
Ncfix2 out vdd out vss nmos_slvt l=500n nfin=58
Ncap2_1 out plate2_1 out vss nmos_slvt l=500n nfin=7
Nsw2_1 plate2_1 select_7 vdd vdd pmos_rvt l=20n nfin=6
Ncap2_2 out plate2_2 out vss nmos_slvt l=500n nfin=8
Nsw2_2 plate2_2 select_6 vdd vdd pmos_rvt l=20n nfin=6
Ncap2_3 out plate2_3 out vss nmos_slvt l=500n nfin=9
Nsw2_3 plate2_3 select_5 vdd vdd pmos_rvt l=20n nfin=7
Ncap2_4 out plate2_4 out vss nmos_slvt l=500n nfin=10
Nsw2_4 plate2_4 select_4 vdd vdd pmos_rvt l=20n nfin=8
Ncap2_5 out plate2_5 out vss nmos_slvt l=500n nfin=11
Nsw2_5 plate2_5 select_3 vdd vdd pmos_rvt l=20n nfin=8
Ncap2_6 out plate2_6 out vss nmos_slvt l=500n nfin=12
Nsw2_6 plate2_6 select_2 vdd vdd pmos_rvt l=20n nfin=9
Ncap2_7 out plate2_7 out vss nmos_slvt l=500n nfin=13
Nsw2_7 plate2_7 select_1 vdd vdd pmos_rvt l=20n nfin=10

* load internal nets
cw_middle middle vss {cwire}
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
.ends dll_cell
