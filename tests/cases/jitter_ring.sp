* Three-stage ring with band loads
.subckt ring vreg band2 band1 band0 ring vdd vss
Nn1 first ring vss vss nmos_slvt l=40n nfin=8
Np1 first ring vreg vdd pmos_slvt l=40n nfin=8
Ncap1 vss first vss vss nmos_rvt l=40n nfin=4
Nn2 second first vss vss nmos_slvt l=40n nfin=8
Np2 second first vreg vdd
+ pmos_slvt l=40n nfin=8
c2 second plate {10f*cscale}
Ns2 plate band0 vss vss nmos_rvt l=20n nfin=2
Nn3 ring second vss vss nmos_slvt l=40n nfin=8
Np3 ring second vreg vdd pmos_slvt l=40n nfin=8
.ends ring
