* Loop filter
.subckt loop_filter vctrl vdd vss
* 14.5 MHz crossing at N = 8 with the zero near fc/9
rzero vctrl nzero {6k*rscale}
c1 nzero vss {12p*cscale}
* C1/C2 = 60 puts the ripple pole near 94 MHz
c2 vctrl vss {0.2p*cscale}
cw1 nzero vss {cwire}
.ends loop_filter
