Regulator DC offset and dropout

* Supplies
vsupply vdd 0 {vdd}
vlow vlow 0 0.665

* Stand-in bias, 10 uA into the amplifier diode
ibias vdd ibias_amp 10u
Nmbias ibias_amp ibias_amp 0 0 nmos_rvt l=40n nfin=10
ibiaslow vlow ibias_low 10u
Nmbiaslow ibias_low ibias_low 0 0 nmos_rvt l=40n nfin=10

* Regulator at nominal supply, offset against load
vref vref 0 0.4675
iload vreg 0 2m
xregulator vref vdd ibias_amp vreg vdd 0 regulator

* Regulator at 0.665 V with the reference 80 mV below the supply
vreflow vref_low 0 0.585
iloadlow vreg_low 0 3m
xlow vref_low vlow ibias_low vreg_low vlow 0 regulator

.control
* Offset at 1, 2 and 3 mA
dc iload 1m 3m 1m
let offset = v(vreg) - v(vref)
meas dc offset_1ma find offset at=1m
meas dc offset_2ma find offset at=2m
meas dc offset_3ma find offset at=3m
meas dc gate_2ma find v(xregulator.gate) at=2m
let headroom = v(vlow) - v(vreg_low)
meas dc headroom_vref_0v585 find headroom at=2m
meas dc gate_dropout find v(xlow.gate) at=2m
meas dc tail_dropout find v(xlow.tail) at=2m

* Offset across the vref range at 2 mA
alter iload dc=2m
dc vref 0.36 0.58 0.005
let offset = v(vreg) - v(vref)
meas dc offset_vref_0v40 find offset at=0.40
meas dc offset_vref_0v535 find offset at=0.535
meas dc tail_vref_0v36 find v(xregulator.tail) at=0.36
meas dc offset_max max offset
meas dc offset_min min offset

* Reference at 0.57 V, 3 mA, 0.665 V supply
alter vreflow dc=0.57
op
let shortfall = 0.57 - v(vreg_low)
echo shortfall_0v57_3ma = $&shortfall

* Reference at the supply, amplifier fully overdriven
alter vreflow dc=0.665
op
let overdriven = 0.665 - v(vreg_low)
echo dropout_overdriven_3ma = $&overdriven

* Supply current of the nominal regulator less its load
let isupply = (-i(vsupply) - 2m - 10u)*1e6
echo supply_current_ua = $&isupply
.endc
.end
