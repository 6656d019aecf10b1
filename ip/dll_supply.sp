* Strobe DLL line supply
.subckt dll_supply vref vdll vmid en ibias_amp vdl vdd vss

* Main pair tail
* 96 fins draw about 66 uA from the bias line, half the ring regulator's tail for about a third of its load
Nltail tail ibias_amp tailswitch vss nmos_rvt l=40n nfin=96
Nlenable tailswitch en vss vss nmos_rvt l=20n nfin=32

* Main pair, vdl on the mirror side
* The ring regulator's lvt pair at half its fins keeps the same density, so vdl follows vref as vreg does
Nlsense mirror vdl tail vss nmos_lvt l=40n nfin=40
Nlref gate vref tail vss nmos_lvt l=40n nfin=40

* Trim pair tail
* 64 fins, about 45 uA. The trim saturates where this current is all on one side, about 50 mV of vdl
* either way of vref, which bounds the line's delay to about 0.75 to 1.35 of its middle value.
Ntrimtail trimtail ibias_amp trimswitch vss nmos_rvt l=40n nfin=64
Ntrimenable trimswitch en vss vss nmos_rvt l=20n nfin=32

* Trim pair, vdll on the gate side so that a higher control voltage raises vdl
* 4 fins a side run near 6 uA a fin, so the trim's gain is about 0.4 of the main pair's
Ntrimmid mirror vmid trimtail vss nmos_lvt l=40n nfin=4
Ntrimctrl gate vdll trimtail vss nmos_lvt l=40n nfin=4

* Mirror load
* 32 fins carry both tails at the ring regulator's density
Nlload mirror mirror vdd vdd pmos_slvt l=40n nfin=32
Nlout gate mirror vdd vdd pmos_slvt l=40n nfin=32

* Pass device
* 480 fins pass the line's 1.2 mA at 3.2 GHz with the ring regulator's density, half its 960
Nlpass vdl gate vdd vdd pmos_slvt l=20n nfin=480

* Disable
Nloff gate en vdd vdd pmos_rvt l=20n nfin=4
Nldischarge vdl gate vss vss nmos_rvt l=40n nfin=2

* Compensation and decoupling
* Each inverter of the line draws about 18 fC an edge, which dipped a 0.6 pF output by about 30 mV. The
* dip fell on some cells' rising edges and on others' falling ones, so their delays spread by 5 %. 5 pF
* holds it to about 4 mV, but puts the output pole near 35 MHz at the light load. The gate then holds the
* dominant pole with 2 pF, and 1 kohm puts the zero near 80 MHz, for 75 degrees or more at 0.3 to 1.5 mA.
rlzero gate comp {1k*rscale}
clcomp comp vdd {2p*cscale}
cldecouple vdl vss {5p*cscale}

cw_tail tail vss {cwire}
cw_tailswitch tailswitch vss {cwire}
cw_trimtail trimtail vss {cwire}
cw_trimswitch trimswitch vss {cwire}
cw_mirror mirror vss {cwire}
cw_gate gate vss {cwire}
cw_comp comp vss {cwire}
.ends dll_supply
