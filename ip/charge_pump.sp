* Charge pump
.subckt charge_pump up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 preset ibias_pump vmid vctrl vdd vss

* Divide the supply for the source references
* refu sits vdd/7 under vdd and refd vdd/5 over vss. Each pump current is then a resistor ratio times vdd,
* the same law as ibias_pump, and no longer a mirror of the bias block's diode.
rreftop vdd refu {30k*rscale}
rrefmid refu refd {138k*rscale}
rrefbot refd vss {42k*rscale}
* 30 pF puts the divider's noise corner near 200 kHz
crefu refu vdd {30p*cscale}
crefd refd vss {30p*cscale}

* Invert the trim bits for the up switches
Ninvp0 trimb0 trim0 vdd vdd pmos_rvt l=20n nfin=1
Ninvn0 trimb0 trim0 vss vss nmos_rvt l=20n nfin=1
Ninvp1 trimb1 trim1 vdd vdd pmos_rvt l=20n nfin=1
Ninvn1 trimb1 trim1 vss vss nmos_rvt l=20n nfin=1
Ninvp2 trimb2 trim2 vdd vdd pmos_rvt l=20n nfin=1
Ninvn2 trimb2 trim2 vss vss nmos_rvt l=20n nfin=1
Ninvp3 trimb3 trim3 vdd vdd pmos_rvt l=20n nfin=1
Ninvn3 trimb3 trim3 vss vss nmos_rvt l=20n nfin=1
Ninvp4 trimb4 trim4 vdd vdd pmos_rvt l=20n nfin=1
Ninvn4 trimb4 trim4 vss vss nmos_rvt l=20n nfin=1
Ninvp5 trimb5 trim5 vdd vdd pmos_rvt l=20n nfin=1
Ninvn5 trimb5 trim5 vss vss nmos_rvt l=20n nfin=1

* Set the up current with resistors
* 16 fixed units plus binary trim, 107.6 kohm a unit, so Iup = (16 + trim) (vdd/7) / 107.6 kohm
* Every branch has a switch of 3 fins a unit, the fixed one always on, so the switch drop scales out of the
* ratio. rvt because the off switches leak into sx, 3.6 nA a fin as lvt at ss and 125 C against 0.6 as rvt.
Nuson usfix vss vdd vdd pmos_rvt l=20n nfin=48
Nusw0 us0 trimb0 vdd vdd pmos_rvt l=20n nfin=3
Nusw1 us1 trimb1 vdd vdd pmos_rvt l=20n nfin=6
Nusw2 us2 trimb2 vdd vdd pmos_rvt l=20n nfin=12
Nusw3 us3 trimb3 vdd vdd pmos_rvt l=20n nfin=24
Nusw4 us4 trimb4 vdd vdd pmos_rvt l=20n nfin=48
Nusw5 us5 trimb5 vdd vdd pmos_rvt l=20n nfin=96
rufix usfix sx {6.725k*rscale}
ru0 us0 sx {107.6k*rscale}
ru1 us1 sx {53.8k*rscale}
ru2 us2 sx {26.9k*rscale}
ru3 us3 sx {13.45k*rscale}
ru4 us4 sx {6.725k*rscale}
ru5 us5 sx {3.3625k*rscale}

* Regulate sx to refu
* Iup moves with the amplifier's offset over vdd/7 only. 1024 fins a side on pair and loads give 1.9 mV,
* about 1.5 % rms. Long channels keep pair and loads saturated at 125 C, where the first stage otherwise
* has a gain near 6 and the second stage's current error reaches the input.
* 7.2 uA tail, a quarter of the reference
Nutail utail nrefu vss vss nmos_slvt l=40n nfin=256
Nuina ufirst refu utail vss nmos_rvt l=160n nfin=1024
Nuinb uload sx utail vss nmos_rvt l=160n nfin=1024
Nuloada ufirst uload vdd vdd pmos_rvt l=120n nfin=1024
Nuloadb uload uload vdd vdd pmos_rvt l=120n nfin=1024
* Second stage at four times the tail, so its gm stays about eight times the pair's and its Miller zero
* far above the crossing on every die. It runs at the loads' current density, so the first stage balances
* at its own diode voltage.
Nusecond gu ufirst vdd vdd pmos_rvt l=120n nfin=8192
Nusink gu nrefu vss vss nmos_slvt l=40n nfin=1024
* Compensate the loop
* 1 kohm lies between 1/gm2 at ff and at ss, so the Miller zero stays far from the 3 to 20 MHz crossover.
* With gm2 moved from 0.4 to 2.5 times nominal the loops keep at least 82 degrees and 19 dB at trims 0 and
* 63, vctrl 0.2 and 0.5 V and every corner (make pump-gm2).
cucomp gu uzero {2p*cscale}
rucomp uzero ufirst {1k*rscale}
* Inside the loop, so its size sets only the drop. It runs in triode at high trim, ss and vctrl = 0.5 V.
Nupass nu gu sx vdd pmos_slvt l=20n nfin=256

* Set the down current with resistors
* same units for vdd/5, 151.2 kohm each, with 2 rvt switch fins a unit
Ndson dsfix vdd vss vss nmos_rvt l=20n nfin=32
Ndsw0 ds0 trim0 vss vss nmos_rvt l=20n nfin=2
Ndsw1 ds1 trim1 vss vss nmos_rvt l=20n nfin=4
Ndsw2 ds2 trim2 vss vss nmos_rvt l=20n nfin=8
Ndsw3 ds3 trim3 vss vss nmos_rvt l=20n nfin=16
Ndsw4 ds4 trim4 vss vss nmos_rvt l=20n nfin=32
Ndsw5 ds5 trim5 vss vss nmos_rvt l=20n nfin=64
rdfix sy dsfix {9.45k*rscale}
rd0 sy ds0 {151.2k*rscale}
rd1 sy ds1 {75.6k*rscale}
rd2 sy ds2 {37.8k*rscale}
rd3 sy ds3 {18.9k*rscale}
rd4 sy ds4 {9.45k*rscale}
rd5 sy ds5 {4.725k*rscale}

* Regulate sy to refd
* pmos mirror of the up amplifier, its offset over vdd/5 gives about 1.1 % rms
* Tail and second stage are fixed ratios of one local pmos diode, so only their own wide devices move gm2
* against gm1
Ndtail dtail dref vdd vdd pmos_rvt l=40n nfin=32
Ndina dfirst refd dtail vdd pmos_rvt l=160n nfin=1024
Ndinb dload sy dtail vdd pmos_rvt l=160n nfin=1024
Ndloada dfirst dload vss vss nmos_rvt l=120n nfin=1024
Ndloadb dload dload vss vss nmos_rvt l=120n nfin=1024
Ndsecond gd dfirst vss vss nmos_rvt l=120n nfin=8192
Ndsource gd dref vdd vdd pmos_rvt l=40n nfin=128
* Compensate the loop
* same zero resistor and capacitor as the up amplifier
cdcomp gd dzero {2p*cscale}
rdcomp dzero dfirst {1k*rscale}
* Inside the loop, so its size sets only the drop at vctrl = 0.2 V
Ndpass nd gd sy vss nmos_slvt l=20n nfin=128

* Steer to vctrl or dump
* wide enough that 71 uA leaves the sources saturated at 0.2 and 0.5 V
* 32 pmos fins drop 28 mV and 20 nmos fins 31 mV at 71 uA at ss (sizing/devices.py switch table)
Nupon vctrl upb nu vdd pmos_slvt l=20n nfin=32
Nupdump dump up nu vdd pmos_slvt l=20n nfin=32
Ndnon vctrl dn nd vss nmos_slvt l=20n nfin=20
Ndndump dump dnb nd vss nmos_slvt l=20n nfin=20

* Make the amplifier references
* Each is a 32-fin copy of the bias block's pump diode at its density, 28.8 uA, so that no amplifier
* current hangs on a 2-fin device. The up reference's diode runs at 28 nA a fin, so its tail and sink can
* take many fins.
Nrefusrc nrefu ibias_pump vdd vdd pmos_rvt l=40n nfin=32
Nrefudiode nrefu nrefu vss vss nmos_slvt l=40n nfin=1024
* The down reference turns the up one into a pmos diode at a quarter of the pump diode's density
Ndrefsink dref nrefu vss vss nmos_slvt l=40n nfin=1024
Ndrefdiode dref dref vdd vdd pmos_rvt l=40n nfin=128
* The buffer's reference at 0.9 uA a fin
Nrefsrc nref ibias_pump vdd vdd pmos_rvt l=40n nfin=32
Nrefdiode nref nref vss vss nmos_slvt l=40n nfin=32

* Buffer the dump node
* 36 uA tail, so the parked currents' imbalance moves dump little
* 256 fins a side on pair and mirror hold the preset offset near 3 mV rms. The lvt pair at 80 nm and the rvt
* mirror put both drains near vmid, which cuts the systematic offset at ss from 7 to 2.6 mV.
Nbuftail btail nref vss vss nmos_slvt l=40n nfin=40
Nbufp bmirror bufin btail vss nmos_lvt l=80n nfin=256
Nbufn dump dump btail vss nmos_lvt l=80n nfin=256
Nbufm1 bmirror bmirror bdega vdd pmos_rvt l=40n nfin=256
Nbufm2 dump bmirror bdegb vdd pmos_rvt l=40n nfin=256
* 40 mV of degeneration halves the mirror's share yet lets dump follow vctrl to 0.5 V
rbdega vdd bdega {2k*rscale}
rbdegb vdd bdegb {2k*rscale}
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
cw_sx sx vss {cwire}
cw_sy sy vss {cwire}
cw_gu gu vss {cwire}
cw_gd gd vss {cwire}
cw_ufirst ufirst vss {cwire}
cw_uzero uzero vss {cwire}
cw_uload uload vss {cwire}
cw_dfirst dfirst vss {cwire}
cw_dzero dzero vss {cwire}
cw_dload dload vss {cwire}
cw_utail utail vss {cwire}
cw_dtail dtail vss {cwire}
cw_nref nref vss {cwire}
cw_nrefu nrefu vss {cwire}
cw_dref dref vss {cwire}
cw_btail btail vss {cwire}
cw_bmirror bmirror vss {cwire}
cw_bufin bufin vss {cwire}
.ends charge_pump
