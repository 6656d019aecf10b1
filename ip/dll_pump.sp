* Strobe DLL pump and loop capacitor
.subckt dll_pump early en ibias_amp vdll vmid vdd vss

* Invert early and en
Nearlyn early_n early vss vss nmos_rvt l=20n nfin=2
Nearlyp early_n early vdd vdd pmos_rvt l=20n nfin=2
Nenn en_n en vss vss nmos_rvt l=20n nfin=2
Nenp en_n en vdd vdd pmos_rvt l=20n nfin=2

* Gate the source: upb low while late and enabled
Nupa upb early_n up_stack vss nmos_rvt l=20n nfin=2
Nupb up_stack en vss vss nmos_rvt l=20n nfin=2
Nupc upb early_n vdd vdd pmos_rvt l=20n nfin=2
Nupd upb en vdd vdd pmos_rvt l=20n nfin=2

* Gate the sink: dn high while early and enabled
Ndna dnb early dn_stack vss nmos_rvt l=20n nfin=2
Ndnb dn_stack en vss vss nmos_rvt l=20n nfin=2
Ndnc dnb early vdd vdd pmos_rvt l=20n nfin=2
Ndnd dnb en vdd vdd pmos_rvt l=20n nfin=2
Ndne dn dnb vss vss nmos_rvt l=20n nfin=2
Ndnf dn dnb vdd vdd pmos_rvt l=20n nfin=2

* Sink
* 8 fins at the bias line's 1 uA a fin. With 2 pF the control voltage steps about 1.2 mV a 3.2 GHz
* cycle, about 0.3 ps of the line's delay, and slews across the trim's range in about 100 ns.
Nsink sink ibias_amp vss vss nmos_rvt l=40n nfin=8
Ndnswitch vdll dn sink vss nmos_rvt l=20n nfin=2

* Source
Nsourceref source_gate ibias_amp vss vss nmos_rvt l=40n nfin=8
Nsourcediode source_gate source_gate vdd vdd pmos_rvt l=40n nfin=8
Nsource source source_gate vdd vdd pmos_rvt l=40n nfin=8
Nupswitch vdll upb source vdd pmos_rvt l=20n nfin=2

* Hold at the middle while disabled
Nholdn vdll en_n vmid vss nmos_rvt l=20n nfin=4
Nholdp vdll en vmid vdd pmos_rvt l=20n nfin=4

* Middle of the range
* Two thirds of vdd, the common mode of the supply's main pair near vref. 6.7 kohm with the
* loop capacitor shared in at a disable settles in about 20 ns.
r_top vdd vmid {10k*rscale}
r_bottom vmid vss {20k*rscale}
c_mid_low vmid vss {0.5p*cscale}
c_mid_high vmid vdd {0.5p*cscale}

* Loop capacitor
* Split between the rails, so that vdll moves with vdd as the middle does
c_loop_low vdll vss {1p*cscale}
c_loop_high vdll vdd {1p*cscale}

cw_early_n early_n vss {cwire}
cw_en_n en_n vss {cwire}
cw_upb upb vss {cwire}
cw_up_stack up_stack vss {cwire}
cw_dnb dnb vss {cwire}
cw_dn dn vss {cwire}
cw_dn_stack dn_stack vss {cwire}
cw_sink sink vss {cwire}
cw_source source vss {cwire}
cw_source_gate source_gate vss {cwire}
.ends dll_pump
