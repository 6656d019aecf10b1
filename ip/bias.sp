* Bias generator
.subckt bias en ibias_amp ibias_pump vmid vpump vdd vss

* Invert the enable
Nenp enb en vdd vdd pmos_rvt l=20n nfin=1
Nenn enb en vss vss nmos_rvt l=20n nfin=1

* Run the beta multiplier
* ibias_amp diode, 10 uA at 1 uA per fin
Nbeta1 ibias_amp ibias_amp vss vss nmos_rvt l=40n nfin=10
* 4x fins set the Vgs difference across rbeta
Nbeta2 pgate ibias_amp nbeta vss nmos_rvt l=40n nfin=40
rbeta nbeta vss {4.9k*rscale}
* 12 fins put both pmos near Vsd = 0.35 V
Nbeta3 pgate pgate vdd vdd pmos_rvt l=40n nfin=12
Nbeta4 ibias_amp pgate vdd vdd pmos_rvt l=40n nfin=12

* Kick the core awake
* The 1 um pull-up must lose to the 16-fin sense device at ff, -40 C and 0.77 V, or the kick leaks into the core.
Nstart1 kick enb vdd vdd pmos_rvt l=1u nfin=1
Nstart2 kick ibias_amp vss vss nmos_rvt l=40n nfin=16
Nstart3 kick enb vss vss nmos_rvt l=20n nfin=1
Nstart4 pgate kick vss vss nmos_rvt l=40n nfin=2

* Clamp everything when disabled
* The amplifier tail is pulled low too, because left floating it stalls the cold operating point.
Noff1 pgate en vdd vdd pmos_rvt l=20n nfin=2
Noff2 ibias_amp enb vss vss nmos_rvt l=20n nfin=2
Noff3 ibias_pump en vdd vdd pmos_rvt l=20n nfin=2
Noff4 ngate enb vss vss nmos_rvt l=20n nfin=1
Noff5 tail enb vss vss nmos_rvt l=20n nfin=1

* Divide the supply
* vmid at vdd/2 and vfrac at vdd/5, 0.7 uA
rtop vdd vmid {500k*rscale}
rmid vmid vfrac {300k*rscale}
rbot vfrac vss {200k*rscale}
cmid vmid vss {0.5p*cscale}
cfrac vfrac vss {0.2p*cscale}

* Amplify the reference error
* pmos inputs for a 0.14 V common mode, 1.7 uA tail from pgate
Namp1 tail pgate vdd vdd pmos_rvt l=40n nfin=2
Namp2 nload vfrac tail vdd pmos_rvt l=40n nfin=2
Namp3 ngate vpump tail vdd pmos_rvt l=40n nfin=2
* one-fin loads sit near the follower gate voltage, low offset
Namp4 nload nload vss vss nmos_rvt l=40n nfin=1
Namp5 ngate nload vss vss nmos_rvt l=40n nfin=1
ccomp ngate vss {50f*cscale}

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
