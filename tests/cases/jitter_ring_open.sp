* Ring whose last stage is missing its pull-up
.subckt ring vreg band2 band1 band0 ring vdd vss
Nn1 first ring vss vss nmos_slvt l=40n nfin=8
Np1 first ring vreg vdd pmos_slvt l=40n nfin=8
Nn2 second first vss vss nmos_slvt l=40n nfin=8
Np2 second first vreg vdd pmos_slvt l=40n nfin=8
Nn3 ring second vss vss nmos_slvt l=40n nfin=8
.ends ring
