* Ring supply regulator
.subckt regulator vref en ibias_amp vreg vdd vss

* Error amplifier tail
* 192 fins give about 133 uA from the bias diode at 1 uA a fin, short of 192 uA because of the 0.2 V drain.
* Channel noise of the pair and mirror, not their flicker, sets the regulator's share of the jitter. It
* falls as 1/I, so the tail runs four times the earlier 33 uA, for about 1.2 ps at tt.
Nmtail tail ibias_amp tailswitch vss nmos_rvt l=40n nfin=192
* Wide switch drops about 12 mV at tt, so the tail keeps its headroom
Nmenable tailswitch en vss vss nmos_rvt l=20n nfin=64

* Input pair, vreg on the mirror side
* lvt keeps the tail above 90 mV at the 0.36 V floor of vref. 80 fins keep 0.8 uA a fin, near the top of
* gm/ID (26 at tt), so the tail and the dropout rail stay where the 33 uA amplifier had them.
Nmsense mirror vreg tail vss nmos_lvt l=40n nfin=80
Nmref gate vref tail vss nmos_lvt l=40n nfin=80

* Mirror load
* 40 fins balance the amplifier with its output at the pass gate voltage for 2 mA, so the offset at 2 mA stays under 1 mV
Nmload mirror mirror vdd vdd pmos_slvt l=40n nfin=40
Nmout gate mirror vdd vdd pmos_slvt l=40n nfin=40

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
* The gate node holds the dominant pole. With the light 1 mA ring (200 ohm) the vreg pole lies below the
* loop crossing at tt and ff, so rzero puts a zero near 1.8 GHz (2.8 GHz at ff) under it. That lets ccomp
* shrink until the 3 mA ring at ss keeps 350 MHz, with at least 65 degrees of margin at every load.
rzero gate comp {350*rscale}
ccomp comp vdd {0.25p*cscale}
cdecouple vreg vss {0.6p*cscale}

cw_tail tail vss {cwire}
cw_tailswitch tailswitch vss {cwire}
cw_mirror mirror vss {cwire}
cw_gate gate vss {cwire}
cw_comp comp vss {cwire}
.ends regulator
