* Two-stage amplifier with its output fed back to the second input
.subckt amplifier inp out vdd vss
rbias vdd bias {100k*rscale}
Ntail tail bias vss vss nmos_rvt l=40n nfin=8 delvtrand=1.500000e-03
Nina first inp tail vss nmos_rvt l=40n nfin=16 delvtrand=-2.000000e-03
Ninb load out tail vss nmos_rvt l=40n nfin=16 delvtrand=4.000000e-04
Nloada first load vdd vdd pmos_rvt l=40n nfin=16 delvtrand=-7.000000e-04
Nloadb load load vdd vdd pmos_rvt l=40n nfin=16 delvtrand=2.500000e-03
Nsecond out first vdd vdd pmos_rvt l=40n nfin=32 delvtrand=1.000000e-04
Nsink out bias vss vss nmos_rvt l=40n nfin=8 delvtrand=-3.000000e-04
ccomp out first {1p*cscale}
.ends amplifier

* Follower with its input device written twice
.subckt follower inp out vdd vss
Nfollow vdd inp out vss nmos_slvt l=20n nfin=4
Nfollow vdd inp out vss nmos_slvt l=20n nfin=4
.ends follower
