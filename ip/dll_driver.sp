* Strobe DLL output driver
.subckt dll_driver tap out vdd vss

* Restore
xrestore tap restored vdd vss dll_restorer

* Drive the load
* The output buffer's fan-out of about 5 into 50 fF
Nd2n out restored vss vss nmos_rvt l=20n nfin=100
Nd2p out restored vdd vdd pmos_rvt l=20n nfin=100

cw_restored restored vss {cwire}
.ends dll_driver
