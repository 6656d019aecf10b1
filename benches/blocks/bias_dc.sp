Bias currents against supply and temperature
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vmeter_bias vdd vddbias 0
xbias en ibias_amp ibias_pump vmid vpump vddbias 0 bias

* Load the lines like the pump, limiter and regulator
vload dload 0 0.35
Nloadp1 dload ibias_pump vdd vdd pmos_rvt l=40n nfin=64
Nloadp2 dload ibias_pump vdd vdd pmos_rvt l=40n nfin=32
Nloadn1 dload ibias_amp 0 0 nmos_rvt l=40n nfin=20

* Sense the lines with mirrors into 0.35 V
Nsensep dp ibias_pump vdd vdd pmos_rvt l=40n nfin=16
vsensep dp 0 0.35
Nsensen dn ibias_amp 0 0 nmos_rvt l=40n nfin=10
vsensen vdd dn 0.35

* Expose rscale for the Icp*R product
vrscale rsnode 0 {rscale}

.control

* Report the operating point
op
let ipump_ua = i(vsensep)*1e6
let iamp_ua = i(vsensen)*1e6
let icp_r_mv = i(vsensep)*6k*v(rsnode)*1e3
let bias_supply_ua = i(vmeter_bias)*1e6
echo ipump_ua = $&ipump_ua
echo iamp_ua = $&iamp_ua
echo icp_r_mv = $&icp_r_mv
echo vmid = $&v(vmid)
echo v_ibias_pump = $&v(ibias_pump)
echo v_ibias_amp = $&v(ibias_amp)
echo bias_supply_ua = $&bias_supply_ua

* Sweep the supply
dc vsupply 0.63 0.77 0.035
let ip = i(vsensep)*1e6
let ia = i(vsensen)*1e6
let vm = v(vmid)
let kick = v(xbias.kick)
print ip ia vm kick

* Sweep the temperature
dc temp -40 125 55
let ip = i(vsensep)*1e6
let ia = i(vsensen)*1e6
print ip ia
.endc
.end
