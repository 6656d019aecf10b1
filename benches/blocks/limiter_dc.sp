Limiter transfer from vctrl to vref

* Supply and bias
vsupply vdd 0 {vdd}
xbias vdd ibias_amp ibias_pump vmid vpump vdd 0 bias
.nodeset v(ibias_amp)=0.35 v(ibias_pump)=0.35 v(xbias.pgate)=0.35

* Limiter into the regulator, which carries a 2 mA ring load
vctrl vctrl 0 0.35
vsettle settle 0 0
xlimiter vctrl vmid vref ibias_pump vpump settle vdd 0 limiter
xregulator vref vdd ibias_amp vreg vdd 0 regulator
iload vreg 0 2m

.control
dc vctrl 0.10 0.70 0.005
let slope = deriv(v(vref))
let midpoint = v(vmid)[0]

* Transfer curve
meas dc vref_at_vmid find v(vref) at=$&midpoint
meas dc gain_at_vmid find slope at=$&midpoint
meas dc vref_0v10 find v(vref) at=0.10
meas dc vref_0v15 find v(vref) at=0.15
meas dc vref_0v20 find v(vref) at=0.20
meas dc vref_0v25 find v(vref) at=0.25
meas dc vref_0v30 find v(vref) at=0.30
meas dc vref_0v35 find v(vref) at=0.35
meas dc vref_0v40 find v(vref) at=0.40
meas dc vref_0v45 find v(vref) at=0.45
meas dc vref_0v50 find v(vref) at=0.50
meas dc vref_0v55 find v(vref) at=0.55
meas dc vref_0v60 find v(vref) at=0.60
meas dc vref_0v70 find v(vref) at=0.70
meas dc gain_0v20 find slope at=0.20
meas dc gain_0v50 find slope at=0.50
meas dc vreg_at_vmid find v(vreg) at=$&midpoint

* Floor and ceiling
let floor = vref_0v10
let ceiling = vref_0v60
echo floor = $&floor
echo ceiling = $&ceiling
echo vmid = $&midpoint

* Input current into vctrl
let input_current = abs(i(vctrl))
meas dc input_max max input_current
let input_pa = input_max*1e12
echo input_pa = $&input_pa

* Leakage drop across the filters
op
let gate_drop_mv = 1e3*(v(xlimiter.pcopy)-v(xlimiter.pgate))
let mid_drop_mv = 1e3*(v(vmid)-v(xlimiter.vmidquiet))
echo gate_drop_mv = $&gate_drop_mv
echo mid_drop_mv = $&mid_drop_mv
let vref_filtered = v(vref)
let settle_high = v(vdd)
set filtered_plot = $curplot

* vref with the bypass closed
alter vsettle dc = $&settle_high
op
let vref_bypass_mv = 1e3*(v(vref)-{$filtered_plot}.vref_filtered)
echo vref_bypass_mv = $&vref_bypass_mv
.endc
.end
