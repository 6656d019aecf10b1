* Strobe DLL tap restorer
.subckt dll_restorer tap restored vdd vss

* Couple and self-bias
* The PLL output buffer's input stage
c_couple tap coupled {20f*cscale}
r_feedback inverted coupled {50k*rscale}
Nrn inverted coupled vss vss nmos_rvt l=40n nfin=5
Nrp inverted coupled vdd vdd pmos_rvt l=40n nfin=5

* Restore the tap's polarity
* The output buffer's 20-fin first driver, so every restorer input stage sees the same load and every tap
* the same input
Non restored inverted vss vss nmos_rvt l=20n nfin=20
Nop restored inverted vdd vdd pmos_rvt l=20n nfin=20

cw_coupled coupled vss {cwire}
cw_inverted inverted vss {cwire}
.ends dll_restorer
