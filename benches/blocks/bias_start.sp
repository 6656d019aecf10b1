Bias start-up and shutdown
vsupply vdd 0 {vdd}
ven enraw 0 pulse(0 {vdd} 20n 25p 25p 1u 2u)
ren enraw en 200
xbias en ibias_amp ibias_pump vmid vpump vdd 0 bias

* Load the lines like the pump, limiter and regulator
vload dload 0 0.35
Nloadp1 dload ibias_pump vdd vdd pmos_rvt l=40n nfin=64
Nloadp2 dload ibias_pump vdd vdd pmos_rvt l=40n nfin=32
Nloadn1 dload ibias_amp 0 0 nmos_rvt l=40n nfin=20

* Sense the lines with mirrors into 0.35 V
* The 100 ohm resistors damp trapezoidal ringing in the sensed currents.
Nsensep dp ibias_pump vdd vdd pmos_rvt l=40n nfin=16
rsensep dp dpr 100
vsensep dpr 0 0.35
Nsensen dn ibias_amp 0 0 nmos_rvt l=40n nfin=10
rsensen dn dnr 100
vsensen vdd dnr 0.35

.control
tran 2p 200n 0 5p

* Check shutdown before the enable edge
meas tran off_v_ibias_amp find v(ibias_amp) at=19n
meas tran off_v_ibias_pump find v(ibias_pump) at=19n
meas tran off_supply_ua find i(vsupply) at=19n
let off_ua = -off_supply_ua*1e6
echo off_supply_ua = $&off_ua

* Time the settling to 2 % of the final value
meas tran ipump_final find i(vsensep) at=199n
meas tran iamp_final find i(vsensen) at=199n
let errp = abs(i(vsensep)/ipump_final - 1)
let erra = abs(i(vsensen)/iamp_final - 1)
meas tran pump_settle when errp=0.02 fall=last
meas tran amp_settle when erra=0.02 fall=last
let start_pump_ns = (pump_settle - 20n)*1e9
let start_amp_ns = (amp_settle - 20n)*1e9
let ipump_ua = ipump_final*1e6
let iamp_ua = iamp_final*1e6
echo start_pump_ns = $&start_pump_ns
echo start_amp_ns = $&start_amp_ns
echo ipump_ua = $&ipump_ua
echo iamp_ua = $&iamp_ua
let last_ns = time[length(time)-1]*1e9
echo last_time_ns = $&last_ns
.endc
.end
