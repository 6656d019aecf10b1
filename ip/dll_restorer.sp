* Strobe DLL tap restorer
.subckt dll_restorer tap restored vdd vss

* Couple and self-bias
* The PLL output buffer's input stage with four times its fins: the pair's threshold draws move the
* restored edges most (about 1 ps a 10 mV on each edge), and 20 fins halve their sigma
c_couple tap coupled {20f*cscale}
r_feedback inverted coupled {50k*rscale}
Nrn inverted coupled vss vss nmos_rvt l=40n nfin=20
Nrp inverted coupled vdd vdd pmos_rvt l=40n nfin=20

* Restore the tap's polarity
* The output buffer's 20-fin first driver, so every restorer input stage sees the same load and every tap
* the same input
Non restored inverted vss vss nmos_rvt l=20n nfin=20
Nop restored inverted vdd vdd pmos_rvt l=20n nfin=20

cw_coupled coupled vss {cwire}
cw_inverted inverted vss {cwire}
.ends dll_restorer
