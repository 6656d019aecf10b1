* Frequency limiter
.subckt limiter vctrl vmid vref ibias_pump vpump settle vdd vss

* Invert settle for the bypass gates
Nsettlep settleb settle vdd vdd pmos_rvt l=20n nfin=2
Nsettlen settleb settle vss vss nmos_rvt l=20n nfin=2

* Copy the pump current
* A mirror chain from ibias_pump moved its ratio by up to 5 % over temperature and supply, because at
* 0.665 V its pmos and nmos cannot both sit at their references' drain voltages. This copy forces the bias
* block's own rpump voltage across a thirty-second of rpump instead, so it holds a ratio of resistors.

* Servo the copy follower
* The servo is 17 times the 8-fin one at the same densities, which cuts its random offset four times and
* keeps its systematic offset and its recovery. Four times the input fins alone move vref by 5 mV at ss.
* 245 uA from the pump line lets the copy recover from a kick within a few ns
Ncopytail copytail ibias_pump vdd vdd pmos_rvt l=40n nfin=272
Ncopyref copyload vpump copytail vdd pmos_rvt l=40n nfin=136
Ncopysense copygate sensecopy copytail vdd pmos_rvt l=40n nfin=136
* 102 fins put copyload near copygate, which keeps the offset under 0.1 mV at the gate line except at
* 125 C and 0.665 V (-0.8 mV at ss)
Ncopyloaddiode copyload copyload vss vss nmos_rvt l=40n nfin=102
Ncopyloadout copygate copyload vss vss nmos_rvt l=40n nfin=102
* Scaled with the servo
ccopy copygate vss {1.7p*cscale}
* Defines the follower's gate while the bias block is off
rcopyhold copygate vss {1g*rscale}

* Copy thirty-two times the pump current
Ncopyfollow pcopy copygate sensecopy vss nmos_slvt l=40n nfin=512
rcopy sensecopy vss {301.5625*rscale}
* 512 fins at 0.9 uA a fin, the pump diode's density, so pcopy sits at ibias_pump; its 460 uA drains the
* bypassed gate line
Ncopyload pcopy pcopy vdd vdd pmos_rvt l=40n nfin=512

* Filter the source gate line
* 150 kohm and 20 pF, corner 53 kHz, put 2.6 nV/rtHz of their own on the line at 1 MHz. The resistor is
* held to 150 kohm by the sources' gate leakage: vref moves at most 0.3 mV between the bypass open and
* closed at 125 C (limiter_dc deck).
rgatefilter pcopy pgate {150k*rscale}
cgatefilter pgate vdd {20p*cscale}
* 256 fins keep the switch small beside the copy diode's 1/gm
Ngatebypassn pcopy settle pgate vss nmos_lvt l=20n nfin=256
Ngatebypassp pcopy settleb pgate vdd pmos_lvt l=20n nfin=256

* Filter vmid to the pair
* Returned to vss so that vref does not follow vdd above the 40 kHz corner. 10 pF keeps the pair's
* gate charge at a uic start to 0.25 mV here, since the filter and the bias divider's 62.5 kohm drain
* it only over us.
* Leakage drops under 0.01 mV across the resistor at 125 C.
* It charges from the divider while rst_n is low, for the hold that the datasheet's Start-up gives.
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
