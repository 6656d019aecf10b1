* Frequency limiter
.subckt limiter vctrl vmid vref ibias_pump vdd vss

* Tail bias from the pump line
* 27 fins give 24 uA at 0.9 uA a fin
Nmfeed sinkbias ibias_pump vdd vdd pmos_rvt l=40n nfin=27
Nmsinkdiode sinkbias sinkbias vss vss nmos_rvt l=40n nfin=20
* Two half tails instead of one, so the sources sit 80 mV higher at balance
Nmsinkctrl sourcectrl sinkbias vss vss nmos_rvt l=40n nfin=10
Nmsinkmid sourcemid sinkbias vss vss nmos_rvt l=40n nfin=10

* Degenerated input pair
* slvt at 1.2 uA a fin leaves the half tails 0.13 V at vctrl = vmid
Nmctrl fold vctrl sourcectrl vss nmos_slvt l=40n nfin=10
Nmmid vdd vmid sourcemid vss nmos_slvt l=40n nfin=10
* Gain is R_L/(R_D + 2/gm) = 0.45, with 2/gm near 10k at 12 uA a side
rdegen sourcectrl sourcemid {13k*rscale}

* Fold the steered current onto vref
* slvt keeps the fold node near 0.47 V, clear of the pair's sources at vctrl = 0.55 V
Nmfold fold fold vdd vdd pmos_slvt l=40n nfin=20
Nmcopy vref fold vdd vdd pmos_slvt l=40n nfin=20

* Floor current
* 44 fins put 39.5 uA through the load, a floor near 0.38 V
Nmfloor vref ibias_pump vdd vdd pmos_rvt l=40n nfin=44

* Load
* Floor and ceiling are currents of the form vdd/R_bias through this resistor, so both are ratios of vdd
rload vref vss {9.6k*rscale}

cw_sinkbias sinkbias vss {cwire}
cw_sourcectrl sourcectrl vss {cwire}
cw_sourcemid sourcemid vss {cwire}
cw_fold fold vss {cwire}
.ends limiter
