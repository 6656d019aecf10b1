* Loop filter with a capacitor across the resistor
.subckt loop_filter vctrl vdd vss
rzero vctrl nzero {5k*rscale}
c1 nzero vss {10p*cscale}
c2 vctrl vss {0.25p*cscale}
cbridge vctrl nzero 1p
.ends loop_filter
