* Ring supply regulator
.subckt regulator vref en ibias_amp vreg vdd vss

* Error amplifier tail
* 48 fins give about 33 uA from the 10-fin bias diode, short of 48 uA because of the 0.2 V drain
Nmtail tail ibias_amp tailswitch vss nmos_rvt l=40n nfin=48
* Wide switch drops under 10 mV, so the tail keeps its headroom
Nmenable tailswitch en vss vss nmos_rvt l=20n nfin=16

* Input pair, vreg on the mirror side
* lvt keeps the tail above 90 mV at the 0.36 V floor of vref
Nmsense mirror vreg tail vss nmos_lvt l=40n nfin=20
Nmref gate vref tail vss nmos_lvt l=40n nfin=20

* Mirror load
* 10 fins balance the amplifier with its output at the pass gate voltage for 2 mA, so the offset at 2 mA stays under 1 mV
Nmload mirror mirror vdd vdd pmos_slvt l=40n nfin=10
Nmout gate mirror vdd vdd pmos_slvt l=40n nfin=10

* Pass device
* 960 fins pass 3 mA with 63 mV across at 0.665 V and tt once the amplifier reaches its 340 mV low rail.
* The ss table gives 84 mV, over the 80 mV budget, and asks 1172 fins (sizing/devices.py switch table).
Nmpass vreg gate vdd vdd pmos_slvt l=20n nfin=960

* Disable
* en low stops the tail and lifts the pass gate to vdd, which also turns on the vreg pull-down
Nmoff gate en vdd vdd pmos_rvt l=20n nfin=4
* The pull-down leaks about 12 uA while the gate sits near 0.45 V in regulation
Nmdischarge vreg gate vss vss nmos_rvt l=40n nfin=2

* Compensation and decoupling
* The gate node holds the dominant pole. Keep the vreg capacitor at 0.6 pF so that its pole with a
* light 1 mA ring (200 ohm) stays near twice the loop crossing.
ccomp gate vdd {0.2p*cscale}
cdecouple vreg vss {0.6p*cscale}

cw_tail tail vss {cwire}
cw_tailswitch tailswitch vss {cwire}
cw_mirror mirror vss {cwire}
cw_gate gate vss {cwire}
.ends regulator
