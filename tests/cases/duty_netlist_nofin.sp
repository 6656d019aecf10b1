* bias
.subckt bias en vmid vdd vss
Nb1 vmid en vss vss nmos_rvt l=40n nfin=10
rtop vdd vmid {500k*rscale}
.ends bias
* ring
.subckt ring vreg ring vdd vss
Nn1 stage1 ring vss vss nmos_slvt l=40n nfin=240
Np1 stage1 ring vreg vdd pmos_slvt l=40n nfin=240
Nsw1 plate1 select vdd vdd pmos_rvt l=20n
cw_stage1 stage1 vss {cwire}
.ends ring
* output_buffer
.subckt output_buffer ring vreg clk_out clk_div vdd vss
c_couple ring coupled {20f*cscale}
r_feedback restored coupled {50k*rscale}
Nrn restored coupled vss vss nmos_rvt l=40n nfin=5
Nrp restored coupled vdd vdd pmos_rvt l=40n nfin=5
.ends output_buffer
