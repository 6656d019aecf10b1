* Frequency limiter
.subckt limiter vctrl vmid vref ibias_pump vpump settle vdd vss

* Invert settle for the bypass gates
Nsettlep settleb settle vdd vdd pmos_rvt l=20n nfin=2
Nsettlen settleb settle vss vss nmos_rvt l=20n nfin=2

* Copy the pump current
* A mirror chain from ibias_pump lost up to 5 % of its ratio over temperature and supply, because its
* pmos and nmos cannot both see their reference's drain voltage at 0.665 V. The copy instead forces the
* bias block's own rpump voltage across a thirty-second of rpump, so it is a ratio of resistors.

* Servo the copy follower
* 14 uA from the pump line gives the loop about 0.5 ns, so it recovers before the bypass does
Ncopytail copytail ibias_pump vdd vdd pmos_rvt l=40n nfin=16
Ncopyref copyload vpump copytail vdd pmos_rvt l=40n nfin=8
Ncopysense copygate sensecopy copytail vdd pmos_rvt l=40n nfin=8
Ncopyloaddiode copyload copyload vss vss nmos_rvt l=40n nfin=6
Ncopyloadout copygate copyload vss vss nmos_rvt l=40n nfin=6
ccopy copygate vss {100f*cscale}
* Holds the follower off while the bias block is off
rcopyhold copygate vss {1g*rscale}

* Copy thirty-two times the pump current into the copy diode
Ncopyfollow pcopy copygate sensecopy vss nmos_slvt l=40n nfin=512
rcopy sensecopy vss {301.5625*rscale}
* 512 fins at 0.9 uA a fin, the pump diode's density, so pcopy sits at ibias_pump; 460 uA keeps the
* bypassed filter near 4 ns
Ncopyload pcopy pcopy vdd vdd pmos_rvt l=40n nfin=512

* Filter the source gate line
* The 64-fin bypass and the copy diode drain the filter with about 3 ns (tt) and 6 ns (ss, 125 C)
* 150 kohm and 40 pF put its own noise near 1.3 nV/rtHz at 1 MHz, corner 27 kHz. The sources' gate
* leakage drops at most 0.08 mV across it at 125 C (ss, 0.735 V), 0.4 mV at vref (limiter_dc deck).
rgatefilter pcopy pgate {150k*rscale}
cgatefilter pgate vdd {20p*cscale}
Ngatebypassn pcopy settle pgate vss nmos_lvt l=20n nfin=256
Ngatebypassp pcopy settleb pgate vdd pmos_lvt l=20n nfin=256

* Filter vmid to the pair
* Returned to vss so that vref does not follow vdd above the corner, 40 kHz. 10 pF keeps the pair's
* gate charge at a uic start to 0.25 mV here, since the bias divider's 250 kohm drains it only over us.
* Leakage drops under 0.01 mV across it at 125 C.
rmidfilter vmid vmidquiet {400k*rscale}
cmidfilter vmidquiet vss {10p*cscale}
Nmidbypassn vmid settle vmidquiet vss nmos_lvt l=20n nfin=4
Nmidbypassp vmid settleb vmidquiet vdd pmos_lvt l=20n nfin=4

* Tail bias from the filtered line
* Every current below is sixteen times the first release's, every resistor a sixteenth, so the
* limiter's own current noise at vref is four times lower at the same transfer
* 432 fins give 390 uA at 0.9 uA a fin
Nmfeed sinkbias pgate vdd vdd pmos_rvt l=40n nfin=432
Nmsinkdiode sinkbias sinkbias vss vss nmos_rvt l=40n nfin=320
* Two half tails instead of one, so the sources sit 80 mV higher at balance
Nmsinkctrl sourcectrl sinkbias vss vss nmos_rvt l=40n nfin=160
Nmsinkmid sourcemid sinkbias vss vss nmos_rvt l=40n nfin=160

* Degenerated input pair
* slvt at 1.2 uA a fin leaves the half tails 0.13 V at vctrl = vmid
Nmctrl fold vctrl sourcectrl vss nmos_slvt l=40n nfin=160
Nmmid vdd vmidquiet sourcemid vss nmos_slvt l=40n nfin=160
* Gain is R_L/(R_D + 2/gm) = 0.45
rdegen sourcectrl sourcemid {812.5*rscale}

* Fold the steered current onto vref
Nmfold fold fold vdd vdd pmos_slvt l=40n nfin=320
Nmcopy vref fold vdd vdd pmos_slvt l=40n nfin=320

* Floor current
* 704 fins put 632 uA through the load, a floor near 0.38 V
Nmfloor vref pgate vdd vdd pmos_rvt l=40n nfin=704

* Load
* Floor and ceiling are currents of the form vdd/R_bias through this resistor, so both are ratios of vdd
rload vref vss {600*rscale}

cw_settleb settleb vss {cwire}
cw_copytail copytail vss {cwire}
cw_copyload copyload vss {cwire}
cw_copygate copygate vss {cwire}
cw_sensecopy sensecopy vss {cwire}
cw_pcopy pcopy vss {cwire}
cw_pgate pgate vss {cwire}
cw_vmidquiet vmidquiet vss {cwire}
cw_sinkbias sinkbias vss {cwire}
cw_sourcectrl sourcectrl vss {cwire}
cw_sourcemid sourcemid vss {cwire}
cw_fold fold vss {cwire}
.ends limiter
