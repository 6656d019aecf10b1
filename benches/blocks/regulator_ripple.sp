Regulator with a running stand-in ring

* Supply and stand-in bias
vsupply vdd 0 {vdd}
ibias vdd ibias_amp 10u
Nmbias ibias_amp ibias_amp 0 0 nmos_rvt l=40n nfin=10

* Reference at the preset point, enable after 1 ns, disable at 40 ns
vref vref 0 {0.4675*vdd/0.7}
ven en 0 pwl(0 0 1n 0 1.03n {vdd} 40n {vdd} 40.03n 0)
xregulator vref en ibias_amp vreg vdd 0 regulator

* Stand-in ring, tuned to about 2 mA at 3.2 GHz from 0.4675 V
Nmn1 stage2 stage1 0 0 nmos_rvt l=20n nfin=480
Nmp1 stage2 stage1 vreg vdd pmos_rvt l=20n nfin=480
Nmn2 stage3 stage2 0 0 nmos_rvt l=20n nfin=480
Nmp2 stage3 stage2 vreg vdd pmos_rvt l=20n nfin=480
Nmn3 stage1 stage3 0 0 nmos_rvt l=20n nfin=480
Nmp3 stage1 stage3 vreg vdd pmos_rvt l=20n nfin=480
cstage1 stage1 0 {380f*cscale}
cstage2 stage2 0 {380f*cscale}
cstage3 stage3 0 {380f*cscale}
.ic v(stage1)=0 v(stage2)=0 v(stage3)=0

.control
tran 1p 70n 0 2p uic

* Measure ring and vreg over 30 to 38 ns
meas tran first when v(stage1)=0.23 rise=1 from=30n
meas tran last when v(stage1)=0.23 rise=21 from=30n
let ring_ghz = 20/(last - first)/1e9
echo ring_ghz = $&ring_ghz
meas tran vreg_mean avg v(vreg) from=30n to=38n
meas tran vreg_max max v(vreg) from=30n to=38n
meas tran vreg_min min v(vreg) from=30n to=38n
let ripple_mv = (vreg_max - vreg_min)*1000
echo ripple_mv = $&ripple_mv
meas tran vref_mean avg v(vref) from=30n to=38n
let error_mv = (vreg_mean - vref_mean)*1000
echo mean_error_mv = $&error_mv
meas tran supply_avg avg i(vsupply) from=30n to=38n
let supply_ma = -supply_avg*1000
echo supply_ma = $&supply_ma

* Measure start-up to 90 % of vref and disable
let target = 0.9*vref_mean
meas tran settle when v(vreg)=$&target rise=1
let startup_ns = settle*1e9 - 1
echo startup_ns = $&startup_ns
meas tran vreg_off_30ns find v(vreg) at=70n
.endc
.end
