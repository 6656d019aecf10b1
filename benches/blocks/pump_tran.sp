Pump in lock with a PFD stand-in and the loop filter
vsupply vdd 0 {vdd}
xbias vdd ibias_amp ibias_pump vmid vpump vdd 0 bias

* Drive aligned 30 ps up and down pulses at 400 MHz from 70 ns
vup upraw 0 pulse(0 {vdd} 70n 25p 25p 30p 2.5n)
vupb upbraw 0 pulse({vdd} 0 70n 25p 25p 30p 2.5n)
vdn dnraw 0 pulse(0 {vdd} 70n 25p 25p 30p 2.5n)
vdnb dnbraw 0 pulse({vdd} 0 70n 25p 25p 30p 2.5n)
rup upraw up 200
rupb upbraw upb 200
rdn dnraw dn 200
rdnb dnbraw dnb 200

* Preset from 5 ns to 60 ns
vpreset preset 0 pulse(0 {vdd} 5n 25p 25p 55n 1u)

* Set trim code 21 and meter the pump
vhigh high 0 {vdd}
vmeter_supply vdd vddpump 0
xpump up upb dn dnb 0 high 0 high 0 high preset ibias_pump vmid vpump vddpump 0 charge_pump
vmeter vpump vctrl 0
xfilter vctrl vdd 0 loop_filter
cw_vpump vpump 0 {cwire}

* Start the filter at vmid
.ic v(vctrl)=0.35 v(xfilter.nzero)=0.35

* Start the bias in its running state
.nodeset v(ibias_amp)=0.35 v(ibias_pump)=0.35 v(xbias.pgate)=0.35

.control
save all @n.xpump.nsrc[ids]
tran 1p 260n 0 5p

* Integrate the net charge over 64 cycles
meas tran charge integ i(vmeter) from=100n to=260n
let charge_per_cycle_fc = charge/64*1e15
echo charge_per_cycle_fc = $&charge_per_cycle_fc
meas tran source_current find @n.xpump.nsrc[ids] at=100n
let icp_ua = abs(source_current)*37/16*1e6
echo icp_ua = $&icp_ua
let offset_ps = charge_per_cycle_fc/icp_ua*1e3
echo static_offset_ps = $&offset_ps

* Average the pump supply current
meas tran supply_avg avg i(vmeter_supply) from=100n to=260n
let pump_supply_ua = supply_avg*1e6
echo pump_supply_ua = $&pump_supply_ua

* Measure ripple and C1 drift
meas tran ripple_mv pp v(vctrl) from=250n to=260n
let ripple_mv_value = ripple_mv*1e3
echo vctrl_ripple_mv = $&ripple_mv_value
meas tran drift_start find v(xfilter.nzero) at=100n
meas tran drift_end find v(xfilter.nzero) at=259.9n
let drift_uv = (drift_end - drift_start)*1e6
echo c1_drift_uv = $&drift_uv
let last_ns = time[length(time)-1]*1e9
echo last_time_ns = $&last_ns
.endc
.end
