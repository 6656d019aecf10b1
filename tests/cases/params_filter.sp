* Spare filter with other values
.subckt loop_filter_spare vctrl vdd vss
rzero vctrl nzero {1k*rscale}
c1 nzero vss {1p*cscale}
c2 vctrl vss {1f*cscale}
.ends loop_filter_spare

* Loop filter
.subckt loop_filter vctrl vdd vss
* series branch
rzero vctrl nzero
+ {5k*rscale}
c1 nzero vss {10p*cscale}
* shunt
c2 vctrl vss {0.25p*cscale}
cw1 nzero vss {cwire}
cw2 vctrl vss {2*cwire}
.ends loop_filter
