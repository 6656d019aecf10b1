PFD frequency detection at 800 and 50 MHz
.param edge=25p fast=1.25n slow=20n

* supplies and reset
vsupply vdd 0 {vdd}
vreset reset_source 0 pulse({vdd} 0 0.5n {edge} {edge} 1 2)
rreset reset_source reset 200
rheld vdd reset_held 200

* ref at 800 MHz, fb at 50 MHz
vref_fast ref_fast_source 0 pulse(0 {vdd} 1.2n {edge} {edge} {fast/2-edge} {fast})
vfb_slow fb_slow_source 0 pulse(0 {vdd} 1.5n {edge} {edge} {slow/2-edge} {slow})
rref_fast ref_fast_source ref_fast 200
rfb_slow fb_slow_source fb_slow 200
xpfd_up ref_fast fb_slow reset up_up upb_up dn_up dnb_up vdd 0 pfd

* ref at 50 MHz, fb at 800 MHz
vref_slow ref_slow_source 0 pulse(0 {vdd} 1.5n {edge} {edge} {slow/2-edge} {slow})
vfb_fast fb_fast_source 0 pulse(0 {vdd} 1.2n {edge} {edge} {fast/2-edge} {fast})
rref_slow ref_slow_source ref_slow 200
rfb_fast fb_fast_source fb_fast 200
xpfd_dn ref_slow fb_fast reset up_dn upb_dn dn_dn dnb_dn vdd 0 pfd

* reset held, same clocks as the first
xpfd_held ref_fast fb_slow reset_held up_held upb_held dn_held dnb_held vdd 0 pfd

* pump switch load, 1 fF a line
cup_up up_up 0 1f
cupb_up upb_up 0 1f
cdn_up dn_up 0 1f
cdnb_up dnb_up 0 1f
cup_dn up_dn 0 1f
cupb_dn upb_dn 0 1f
cdn_dn dn_dn 0 1f
cdnb_dn dnb_dn 0 1f
cup_held up_held 0 1f
cupb_held upb_held 0 1f
cdn_held dn_held 0 1f
cdnb_held dnb_held 0 1f

* rshunt keeps stacked off-device nodes solvable at the initial point
.options method=trap rshunt=1e10
.control
tran 1p 62n 0 2p
let stop_time_ns = time[length(time)-1]*1e9
echo stop_time_ns = $&stop_time_ns
let supply = v(vdd)[0]

* Each printed value is cleared after use so that a failed measure prints no number.
* average the outputs over three fb or ref periods
foreach case up dn held
  meas tran avg_up_$case avg v(up_$case) from=2n to=62n
  meas tran avg_dn_$case avg v(dn_$case) from=2n to=62n
  meas tran peak_up_$case max v(up_$case) from=2n to=62n
  meas tran peak_dn_$case max v(dn_$case) from=2n to=62n
  let value = avg_up_$case/supply
  echo up_duty_$case = $&value
  unlet value
  let value = avg_dn_$case/supply
  echo dn_duty_$case = $&value
  unlet value
end

* check the held outputs stay low
let value = max(peak_up_held, peak_dn_held)/supply
echo held_peak_fraction = $&value
unlet value
.endc
.end
