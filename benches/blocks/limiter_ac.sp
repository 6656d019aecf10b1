Limiter pole and input current

* Supply and bias
vsupply vdd 0 {vdd}
xbias vdd ibias_amp ibias_pump vmid vpump vdd 0 bias
.nodeset v(ibias_amp)=0.35 v(ibias_pump)=0.35 v(xbias.pgate)=0.35

* Limiter at the preset point into the regulator and a linearized 2 mA ring
vctrl vctrl 0 {vdd/2} ac 1
vsettle settle 0 0
xlimiter vctrl vmid vref ibias_pump vpump settle vdd 0 limiter
xregulator vref vdd ibias_amp vreg vdd 0 regulator
rring vreg sink 52
vsink sink 0 {0.4675 - 2m*52}

.control
op
let input_pa = abs(i(vctrl))*1e12
echo input_pa = $&input_pa

ac dec 100 1e6 1e11
let response = mag(v(vref))
let lowband = response[0]
let halfpower = lowband/sqrt(2)
echo gain_lowband = $&lowband
meas ac pole_hz when response=$&halfpower fall=1
let phase = 180/pi*cph(v(vref))
meas ac phase_at_20mhz find phase at=20e6
.endc
.end
