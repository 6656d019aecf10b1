Pump preset from both ends of the vctrl range
vsupply vdd 0 {vdd}
xbias vdd ibias_amp ibias_pump vmid vpump vdd 0 bias

* Hold the PFD in reset and preset from 5 ns
vpreset preset 0 pulse(0 {vdd} 5n 25p 25p 2u 4u)
vhigh high 0 {vdd}

* Start one pump and filter low, one high, trim code 21
xlow 0 high 0 high 0 high 0 high 0 high preset ibias_pump vmid vlow vdd 0 charge_pump
xfilterlow vlow vdd 0 loop_filter
xhigh 0 high 0 high 0 high 0 high 0 high preset ibias_pump vmid vhigh vdd 0 charge_pump
xfilterhigh vhigh vdd 0 loop_filter
.ic v(vlow)=0.2 v(xfilterlow.nzero)=0.2 v(vhigh)=0.5 v(xfilterhigh.nzero)=0.5

* Start the bias in its running state
.nodeset v(ibias_amp)=0.35 v(ibias_pump)=0.35 v(xbias.pgate)=0.35

.control
tran 10p 1u 0 50p

* Time the settling to 5 mV of vmid
let error_low = abs(v(vlow) - v(vmid))
let error_high = abs(v(vhigh) - v(vmid))
meas tran low5 when error_low=5m fall=last
meas tran high5 when error_high=5m fall=last
let settle_low_5mv_ns = (low5 - 5n)*1e9
let settle_high_5mv_ns = (high5 - 5n)*1e9
echo settle_low_5mv_ns = $&settle_low_5mv_ns
echo settle_high_5mv_ns = $&settle_high_5mv_ns

* Report the error at 100 ns and at the end
meas tran low_at_100n find error_low at=105n
meas tran high_at_100n find error_high at=105n
let low_100_mv = low_at_100n*1e3
let high_100_mv = high_at_100n*1e3
echo error_low_100ns_mv = $&low_100_mv
echo error_high_100ns_mv = $&high_100_mv
meas tran final_low find v(vlow) at=999n
meas tran final_high find v(vhigh) at=999n
meas tran final_mid find v(vmid) at=999n
let final_low_mv = (final_low - final_mid)*1e3
let final_high_mv = (final_high - final_mid)*1e3
echo final_offset_low_mv = $&final_low_mv
echo final_offset_high_mv = $&final_high_mv
let last_ns = time[length(time)-1]*1e9
echo last_time_ns = $&last_ns
.endc
.end
