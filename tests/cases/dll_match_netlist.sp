* Flatten case: a top over a pair of leaf cells, and a cell outside the hierarchy
.subckt leaf a b vdd vss
Nn1 inner a vss vss nmos_rvt l=20n nfin=2
Np1 inner a vdd vdd pmos_rvt l=20n nfin=4
Nn2 b inner vss vss nmos_rvt l=20n nfin=8
cw_inner inner vss {cwire}
.ends leaf

.subckt pair in out vdd vss
xfirst in middle vdd vss leaf
xsecond middle out vdd vss leaf
rload out 0 {1k*rscale}
.ends pair

.subckt top in out vdd vss
* The top's own devices
Nkeep out in vss vss nmos_rvt l=20n nfin=1
xpair in out vdd vss pair
cw_out out vss {cwire}
.ends top

.subckt other x y
r1 x y 1k
.ends other
