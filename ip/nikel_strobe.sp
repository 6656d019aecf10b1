* nikel-ring strobe DLL
.subckt nikel_strobe clk_dll vref ibias_amp reg_en dll_en band2 band1 band0 clk_dq dqs dll_early vdd vss

xdecode band2 band1 band0 select_7 select_6 select_5 select_4 select_3 select_2 select_1 vdd vss dll_decode
xsupply vref vdll vmid_dll reg_en ibias_amp vdl vdd vss dll_supply
xpump early dll_en ibias_amp vdll vmid_dll vdd vss dll_pump
xdetector clock_restored data_restored early vdd vss dll_detector

* Line
* Cell 0 is a replica that takes the full-swing clock, so t0 to t4 all have the swing and slope of vdl.
* The dummy cell loads t4 as cell 1 loads t0.
xcell0 clk_dll t0 vdl select_7 select_6 select_5 select_4 select_3 select_2 select_1 vdd vss dll_cell
xcell1 t0 t1 vdl select_7 select_6 select_5 select_4 select_3 select_2 select_1 vdd vss dll_cell
xcell2 t1 t2 vdl select_7 select_6 select_5 select_4 select_3 select_2 select_1 vdd vss dll_cell
xcell3 t2 t3 vdl select_7 select_6 select_5 select_4 select_3 select_2 select_1 vdd vss dll_cell
xcell4 t3 t4 vdl select_7 select_6 select_5 select_4 select_3 select_2 select_1 vdd vss dll_cell
xdummy t4 t5 vdl select_7 select_6 select_5 select_4 select_3 select_2 select_1 vdd vss dll_cell

* Outputs
xout_dq t0 clk_dq vdd vss dll_driver
xout_dqs t1 dqs vdd vss dll_driver

* Detector inputs and matching tap loads
* Every tap carries its next cell and two restorer inputs, so all four cells see the same load
xrestore_clock t0 clock_restored vdd vss dll_restorer
xrestore_t1 t1 spare_t1 vdd vss dll_restorer
xrestore_t2a t2 spare_t2a vdd vss dll_restorer
xrestore_t2b t2 spare_t2b vdd vss dll_restorer
xrestore_t3a t3 spare_t3a vdd vss dll_restorer
xrestore_t3b t3 spare_t3b vdd vss dll_restorer
xrestore_data t4 data_restored vdd vss dll_restorer
xrestore_t4 t4 spare_t4 vdd vss dll_restorer

* The dummy's output carries a cell's input, so the dummy loads t4 exactly as cell 1 loads t0
cdummy_load t5 vss 7f

* Loads on the spare restorers
cspare_t1 spare_t1 vss 1f
cspare_t2a spare_t2a vss 1f
cspare_t2b spare_t2b vss 1f
cspare_t3a spare_t3a vss 1f
cspare_t3b spare_t3b vss 1f
cspare_t4 spare_t4 vss 1f

* Drive the logic
Nearlyn dll_early_b early vss vss nmos_rvt l=20n nfin=2
Nearlyp dll_early_b early vdd vdd pmos_rvt l=20n nfin=2
Nearly2n dll_early dll_early_b vss vss nmos_rvt l=20n nfin=2
Nearly2p dll_early dll_early_b vdd vdd pmos_rvt l=20n nfin=2

* wire load on block-to-block nets
cw_vdl vdl vss {cwire}
cw_vdll vdll vss {cwire}
cw_vmid_dll vmid_dll vss {cwire}
cw_early early vss {cwire}
cw_dll_early_b dll_early_b vss {cwire}
cw_t0 t0 vss {cwire}
cw_t1 t1 vss {cwire}
cw_t2 t2 vss {cwire}
cw_t3 t3 vss {cwire}
cw_t4 t4 vss {cwire}
cw_t5 t5 vss {cwire}
cw_spare_t1 spare_t1 vss {cwire}
cw_clock_restored clock_restored vss {cwire}
cw_data_restored data_restored vss {cwire}
cw_select_1 select_1 vss {cwire}
cw_select_2 select_2 vss {cwire}
cw_select_3 select_3 vss {cwire}
cw_select_4 select_4 vss {cwire}
cw_select_5 select_5 vss {cwire}
cw_select_6 select_6 vss {cwire}
cw_select_7 select_7 vss {cwire}
.ends nikel_strobe
