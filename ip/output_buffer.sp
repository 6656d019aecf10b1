* Clock output buffer
.subckt output_buffer ring vreg clk_out clk_div clk_dll vdd vss

* couple and self-bias
* The coupling capacitor takes out the ring's DC level, so vreg is not used inside.
* 20 fF against about 1.3 fF at the restorer input passes 94% of the ring swing
c_couple ring coupled {20f*cscale}
* high-pass corner near 150 MHz, well below the slowest band
r_feedback restored coupled {50k*rscale}

* restore full swing
* 2x L for flicker; 5 fins keep the load on the ring near 1 fF
Nrn restored coupled vss vss nmos_rvt l=40n nfin=5
Nrp restored coupled vdd vdd pmos_rvt l=40n nfin=5

* taper into the tree
* minimum L from here on; fan-out near 5 per stage into 50 fF
Nd1n driver1 restored vss vss nmos_rvt l=20n nfin=20
Nd1p driver1 restored vdd vdd pmos_rvt l=20n nfin=20
Nd2n clk_out driver1 vss vss nmos_rvt l=20n nfin=100
Nd2p clk_out driver1 vdd vdd pmos_rvt l=20n nfin=100

* tap the divider clock
* 3 fins give the same fan-out into the 1.5 fF flip-flop clock as the main output
Ntn clk_div driver1 vss vss nmos_rvt l=20n nfin=3
Ntp clk_div driver1 vdd vdd pmos_rvt l=20n nfin=3

* tap the strobe DLL clock
* The DLL's replica cell switches near vdl/2, a third of this swing, so it stretches the clock's high
* phase. A weak pull-up and a strong pull-down shorten it again, for a tap near 50 % duty.
Ntdn clk_dll driver1 vss vss nmos_rvt l=20n nfin=16
Ntdp clk_dll driver1 vdd vdd pmos_rvt l=20n nfin=6

* load internal nets
cw_coupled coupled vss {cwire}
cw_restored restored vss {cwire}
cw_driver1 driver1 vss {cwire}
.ends output_buffer
