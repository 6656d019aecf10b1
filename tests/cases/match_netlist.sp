* bias
.subckt bias en vmid vdd vss
Nb1 vmid en vss vss nmos_rvt l=40n nfin=10
rtop vdd vmid {500k*rscale}
.ends bias
* charge_pump
.subckt charge_pump vctrl vdd vss
Nsrc vctrl vss vdd vdd pmos_rvt l=40n nfin=16
.ends charge_pump
* limiter
.subckt limiter vref vdd vss
Nmfloor vref vss vdd vdd pmos_rvt l=40n nfin=704
.ends limiter
* regulator
.subckt regulator vreg vdd vss
Nmpass vreg vss vdd vdd pmos_slvt l=20n nfin=960
.ends regulator
* ring
.subckt ring vreg ring vdd vss
Nn1 stage1 ring vss vss nmos_slvt l=40n nfin=240
.ends ring
