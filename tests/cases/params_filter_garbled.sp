* Loop filter with a misspelt parameter
.subckt loop_filter vctrl vdd vss
rzero vctrl nzero {5k*rscal}
c1 nzero vss {10p*cscale}
c2 vctrl vss {0.25p*cscale}
.ends loop_filter
