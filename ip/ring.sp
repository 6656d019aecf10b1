* Regulated ring oscillator
.subckt ring vreg band2 band1 band0 ring vdd vss

* invert band bits
* A high band bit must take its capacitors out, so the switch gates see the inverted bit.
Nbn2 band2_n band2 vss vss nmos_rvt l=20n nfin=2
Nbp2 band2_n band2 vdd vdd pmos_rvt l=20n nfin=2
Nbn1 band1_n band1 vss vss nmos_rvt l=20n nfin=2
Nbp1 band1_n band1 vdd vdd pmos_rvt l=20n nfin=2
Nbn0 band0_n band0 vss vss nmos_rvt l=20n nfin=2
Nbp0 band0_n band0 vdd vdd pmos_rvt l=20n nfin=2

* drive stage 1
* slvt for the lowest gain from vreg, since lvt tuned about 40% steeper
* 2x L for flicker; 240 fins draw about 1.9 mA at 3.2 GHz
Nn1 stage1 ring vss vss nmos_slvt l=40n nfin=240
Np1 stage1 ring vreg vdd pmos_slvt l=40n nfin=240
c_fixed1 stage1 vss {246f*cscale}
c_unit1 stage1 plate1_0 {76f*cscale}
c_double1 stage1 plate1_1 {152f*cscale}
c_quad1 stage1 plate1_2 {304f*cscale}
* minimum L; fins track the capacitor for R*C near 8 ps (27 ohm on 304 fF)
Ns1_0 plate1_0 band0_n vss vss nmos_rvt l=20n nfin=54
Ns1_1 plate1_1 band1_n vss vss nmos_rvt l=20n nfin=108
Ns1_2 plate1_2 band2_n vss vss nmos_rvt l=20n nfin=216

* drive stage 2
Nn2 stage2 stage1 vss vss nmos_slvt l=40n nfin=240
Np2 stage2 stage1 vreg vdd pmos_slvt l=40n nfin=240
c_fixed2 stage2 vss {246f*cscale}
c_unit2 stage2 plate2_0 {76f*cscale}
c_double2 stage2 plate2_1 {152f*cscale}
c_quad2 stage2 plate2_2 {304f*cscale}
Ns2_0 plate2_0 band0_n vss vss nmos_rvt l=20n nfin=54
Ns2_1 plate2_1 band1_n vss vss nmos_rvt l=20n nfin=108
Ns2_2 plate2_2 band2_n vss vss nmos_rvt l=20n nfin=216

* drive the ring output
* This stage also carries the AC-coupled restorer and the ring wire, about 1.5 fF in all.
* Its fixed capacitor is smaller by that amount so that the three stage delays stay equal.
Nn3 ring stage2 vss vss nmos_slvt l=40n nfin=240
Np3 ring stage2 vreg vdd pmos_slvt l=40n nfin=240
c_fixed3 ring vss {244.5f*cscale}
c_unit3 ring plate3_0 {76f*cscale}
c_double3 ring plate3_1 {152f*cscale}
c_quad3 ring plate3_2 {304f*cscale}
Ns3_0 plate3_0 band0_n vss vss nmos_rvt l=20n nfin=54
Ns3_1 plate3_1 band1_n vss vss nmos_rvt l=20n nfin=108
Ns3_2 plate3_2 band2_n vss vss nmos_rvt l=20n nfin=216

* load internal nets
cw_band2_n band2_n vss {cwire}
cw_band1_n band1_n vss {cwire}
cw_band0_n band0_n vss {cwire}
cw_stage1 stage1 vss {cwire}
cw_stage2 stage2 vss {cwire}
cw_plate1_0 plate1_0 vss {cwire}
cw_plate1_1 plate1_1 vss {cwire}
cw_plate1_2 plate1_2 vss {cwire}
cw_plate2_0 plate2_0 vss {cwire}
cw_plate2_1 plate2_1 vss {cwire}
cw_plate2_2 plate2_2 vss {cwire}
cw_plate3_0 plate3_0 vss {cwire}
cw_plate3_1 plate3_1 vss {cwire}
cw_plate3_2 plate3_2 vss {cwire}
.ends ring
