* Bias generator
.subckt bias en ibias_amp ibias_pump vmid vpump vdd vss

* Invert the enable
Nenp enb en vdd vdd pmos_rvt l=20n nfin=1
Nenn enb en vss vss nmos_rvt l=20n nfin=1

* Run the beta multiplier
* The core is four times the 10 uA one at the same densities, with a quarter of rbeta, so ibias_amp and
* pgate keep their voltages. Its mismatch moves the amplifier tail, and through the amplifier's low gain
* vpump, by 3 % rms of ibias_pump at ss with the smaller core.
* ibias_amp diode, 40 uA at 1 uA per fin
Nbeta1 ibias_amp ibias_amp vss vss nmos_rvt l=40n nfin=40
* 4x fins set the Vgs difference across rbeta
Nbeta2 pgate ibias_amp nbeta vss nmos_rvt l=40n nfin=160
rbeta nbeta vss {1.225k*rscale}
* 48 fins put both pmos near Vsd = 0.35 V
Nbeta3 pgate pgate vdd vdd pmos_rvt l=40n nfin=48
Nbeta4 ibias_amp pgate vdd vdd pmos_rvt l=40n nfin=48

* Kick the core awake
* The 1 um pull-up must lose to the 16-fin sense device at ff, -40 C and 0.77 V, or the kick leaks into the core.
Nstart1 kick enb vdd vdd pmos_rvt l=1u nfin=1
Nstart2 kick ibias_amp vss vss nmos_rvt l=40n nfin=16
Nstart3 kick enb vss vss nmos_rvt l=20n nfin=1
* 8 fins scale the kick with the core
Nstart4 pgate kick vss vss nmos_rvt l=40n nfin=8

* Clamp everything when disabled
* The amplifier tail is pulled low too, because left floating it stalls the cold operating point.
Noff1 pgate en vdd vdd pmos_rvt l=20n nfin=2
Noff2 ibias_amp enb vss vss nmos_rvt l=20n nfin=2
Noff3 ibias_pump en vdd vdd pmos_rvt l=20n nfin=2
Noff4 ngate enb vss vss nmos_rvt l=20n nfin=1
Noff5 tail enb vss vss nmos_rvt l=20n nfin=1

* Divide the supply
* vmid at vdd/2 and vfrac at vdd/5, 2.8 uA. The wide input pair's turn-on charge kicks vfrac by 5 mV at
* enable. Through a 1 Mohm divider that held the gate line 0.1 mV off for 95 ns at tt, against 36 ns here.
rtop vdd vmid {125k*rscale}
rmid vmid vfrac {75k*rscale}
rbot vfrac vss {50k*rscale}
cmid vmid vss {0.5p*cscale}
cfrac vfrac vss {0.2p*cscale}

* Amplify the reference error
* Every device and ccomp is 96 times the 2-fin amplifier at the same densities, which cuts its random
* offset ten times and keeps its operating point. The gain is low, so vpump carries an offset set by the
* drain voltages. Doubling only the input fins moves vpump by 1 mV at ss, and wider loads without their
* current leave ngate far above the load gate voltage.
* 160 uA from pgate
Namp1 tail pgate vdd vdd pmos_rvt l=40n nfin=192
* pmos inputs for a 0.14 V common mode
Namp2 nload vfrac tail vdd pmos_rvt l=40n nfin=192
Namp3 ngate vpump tail vdd pmos_rvt l=40n nfin=192
* 0.85 uA a fin puts the loads near the follower gate voltage
Namp4 nload nload vss vss nmos_rvt l=40n nfin=96
Namp5 ngate nload vss vss nmos_rvt l=40n nfin=96
* Scaled with the pair, so the servo settles as before
ccomp ngate vss {4.8p*cscale}

* Force vdd/5 across rpump
* slvt follower keeps ngate inside the amplifier output range
Nfollow ibias_pump ngate vpump vss nmos_slvt l=40n nfin=16
rpump vpump vss {9.65k*rscale}
* ibias_pump diode, 14.4 uA at 0.9 uA per fin
Npump ibias_pump ibias_pump vdd vdd pmos_rvt l=40n nfin=16

* Load internal wires
cw_enb enb vss {cwire}
cw_pgate pgate vss {cwire}
cw_nbeta nbeta vss {cwire}
cw_kick kick vss {cwire}
cw_ngate ngate vss {cwire}
cw_vfrac vfrac vss {cwire}
cw_tail tail vss {cwire}
cw_nload nload vss {cwire}
.ends bias
