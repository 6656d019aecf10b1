* Charge pump
.subckt charge_pump up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 preset ibias_pump vmid vctrl vdd vss

* Mirror the up sources
* 0.9 uA per fin from ibias_pump, 16 fixed fins plus binary trim
* 0.9 uA a fin sits 51 mV under threshold, where 40 nm gives gm/gds 75 against 33 at 20 nm
* (sizing/devices.py current-density table). At ss and vctrl = 0.5 V the up path needs 171 of the
* 165 mV left, so the fin count was set with the pump_match deck rather than the table.
Nsrc nu ibias_pump vdd vdd pmos_rvt l=40n nfin=16
Nsrc0 nu gate0 vdd vdd pmos_rvt l=40n nfin=1
Nsrc1 nu gate1 vdd vdd pmos_rvt l=40n nfin=2
Nsrc2 nu gate2 vdd vdd pmos_rvt l=40n nfin=4
Nsrc3 nu gate3 vdd vdd pmos_rvt l=40n nfin=8
Nsrc4 nu gate4 vdd vdd pmos_rvt l=40n nfin=16
Nsrc5 nu gate5 vdd vdd pmos_rvt l=40n nfin=32

* Switch the up trim gates
* Trim bits switch the source gates rather than the drains, so the up path has no series drop.
Npass0 gate0 trim0 ibias_pump vss nmos_slvt l=20n nfin=1
Npass1 gate1 trim1 ibias_pump vss nmos_slvt l=20n nfin=1
Npass2 gate2 trim2 ibias_pump vss nmos_slvt l=20n nfin=1
Npass3 gate3 trim3 ibias_pump vss nmos_slvt l=20n nfin=1
Npass4 gate4 trim4 ibias_pump vss nmos_slvt l=20n nfin=1
Npass5 gate5 trim5 ibias_pump vss nmos_slvt l=20n nfin=1
Nhold0 gate0 trim0 vdd vdd pmos_rvt l=20n nfin=1
Nhold1 gate1 trim1 vdd vdd pmos_rvt l=20n nfin=1
Nhold2 gate2 trim2 vdd vdd pmos_rvt l=20n nfin=1
Nhold3 gate3 trim3 vdd vdd pmos_rvt l=20n nfin=1
Nhold4 gate4 trim4 vdd vdd pmos_rvt l=20n nfin=1
Nhold5 gate5 trim5 vdd vdd pmos_rvt l=20n nfin=1

* Mirror the down sinks
* same fin weights as the up side, about 0.9 uA per fin on nbias
* The ss table allows 2.05 uA a fin in 135 mV, so the fins follow the up side, not the minimum.
Nsnk nd nbias vss vss nmos_slvt l=40n nfin=16
Nsnk0 drain0 nbias vss vss nmos_slvt l=40n nfin=1
Nsnk1 drain1 nbias vss vss nmos_slvt l=40n nfin=2
Nsnk2 drain2 nbias vss vss nmos_slvt l=40n nfin=4
Nsnk3 drain3 nbias vss vss nmos_slvt l=40n nfin=8
Nsnk4 drain4 nbias vss vss nmos_slvt l=40n nfin=16
Nsnk5 drain5 nbias vss vss nmos_slvt l=40n nfin=32

* Select the down trim bits
* These are lvt because slvt switches leak about 2 % of Icp into nd from the off bits at 125 C.
* half the sink fins, a 40 mV drop at 0.5 V leaves the sinks saturated
* 16 fins drop 16 mV at 28.8 uA with 0.53 V of gate drive at ss (sizing/devices.py switch table)
Nsel0 nd trim0 drain0 vss nmos_lvt l=20n nfin=1
Nsel1 nd trim1 drain1 vss nmos_lvt l=20n nfin=1
Nsel2 nd trim2 drain2 vss nmos_lvt l=20n nfin=2
Nsel3 nd trim3 drain3 vss nmos_lvt l=20n nfin=4
Nsel4 nd trim4 drain4 vss nmos_lvt l=20n nfin=8
Nsel5 nd trim5 drain5 vss nmos_lvt l=20n nfin=16

* Steer to vctrl or dump
* wide enough that 71 uA leaves the sources saturated at 0.2 and 0.5 V
* 32 pmos fins drop 28 mV and 20 nmos fins 31 mV at 71 uA at ss (sizing/devices.py switch table)
Nupon vctrl upb nu vdd pmos_slvt l=20n nfin=32
Nupdump dump up nu vdd pmos_slvt l=20n nfin=32
Ndnon vctrl dn nd vss nmos_slvt l=20n nfin=20
Ndndump dump dnb nd vss nmos_slvt l=20n nfin=20

* Make the nmos tail reference
* 1.8 uA into two fins, the sink density
Nrefsrc nref ibias_pump vdd vdd pmos_rvt l=40n nfin=2
Nrefdiode nref nref vss vss nmos_slvt l=40n nfin=2

* Replicate one up and down path
* 3.6 uA, switch density equal to the down switches near trim 24
Nrepsrc ysrc ibias_pump vdd vdd pmos_rvt l=40n nfin=4
Nrepup yrep vss ysrc vdd pmos_slvt l=20n nfin=2
Nrepdn yrep vdd ysnk vss nmos_slvt l=20n nfin=2
Nrepsnk ysnk nbias vss vss nmos_slvt l=40n nfin=4
crep yrep vss {0.2p*cscale}

* Servo nbias to the replica
* The pair compares yrep with bufin, not vctrl, so during preset the pump imbalance cannot feed back through vctrl.
* eight fins at 0.2 uA each keep the pair working with vctrl near 0.2 V
Nreptail rtail nref vss vss nmos_slvt l=40n nfin=4
Nrepa fold yrep rtail vss nmos_slvt l=40n nfin=8
Nrepb vdd bufin rtail vss nmos_slvt l=40n nfin=8
* slvt fold sits high enough for vctrl near 0.5 V
Nfold fold fold vdd vdd pmos_slvt l=40n nfin=4
Nfoldout nbias fold vdd vdd pmos_slvt l=40n nfin=8
* The fixed sink takes three quarters of the fold current, which raises the gain into the diode fourfold.
Nsubtract nbias nref vss vss nmos_slvt l=40n nfin=3
Nrepdiode nbias nbias vss vss nmos_slvt l=40n nfin=1

* Buffer the dump node
* 18 uA tail, enough to pull vctrl to vmid through the filter resistor
Nbuftail btail nref vss vss nmos_slvt l=40n nfin=20
Nbufp bmirror bufin btail vss nmos_slvt l=40n nfin=20
Nbufn dump dump btail vss nmos_slvt l=40n nfin=20
Nbufm1 bmirror bmirror vdd vdd pmos_slvt l=40n nfin=10
Nbufm2 dump bmirror vdd vdd pmos_slvt l=40n nfin=10
cdump dump vss {0.2p*cscale}

* Select the buffer input
* single devices suffice because bufin only drives gates
Nselvctrl bufin preset vctrl vdd pmos_slvt l=20n nfin=1
Nselvmid bufin preset vmid vss nmos_slvt l=20n nfin=1

* Tie dump to vctrl in preset
* four fins carry the filter charging current at vmid
Npreset vctrl preset dump vss nmos_slvt l=20n nfin=4

* Load internal wires
cw_nu nu vss {cwire}
cw_nd nd vss {cwire}
cw_dump dump vss {cwire}
cw_gate0 gate0 vss {cwire}
cw_gate1 gate1 vss {cwire}
cw_gate2 gate2 vss {cwire}
cw_gate3 gate3 vss {cwire}
cw_gate4 gate4 vss {cwire}
cw_gate5 gate5 vss {cwire}
cw_drain0 drain0 vss {cwire}
cw_drain1 drain1 vss {cwire}
cw_drain2 drain2 vss {cwire}
cw_drain3 drain3 vss {cwire}
cw_drain4 drain4 vss {cwire}
cw_drain5 drain5 vss {cwire}
cw_nref nref vss {cwire}
cw_nbias nbias vss {cwire}
cw_ysrc ysrc vss {cwire}
cw_yrep yrep vss {cwire}
cw_ysnk ysnk vss {cwire}
cw_rtail rtail vss {cwire}
cw_fold fold vss {cwire}
cw_btail btail vss {cwire}
cw_bmirror bmirror vss {cwire}
cw_bufin bufin vss {cwire}
.ends charge_pump
