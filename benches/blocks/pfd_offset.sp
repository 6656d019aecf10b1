PFD offset sweep at 400 MHz
.param period=2.5n edge=25p width={period/2-edge} start=1.2n

* supplies and reset
vsupply vdd 0 {vdd}
vreset reset_source 0 pulse({vdd} 0 0.5n {edge} {edge} 1 2)
rreset reset_source reset 200

* ref leads fb by 100p
vref_p100 ref_p100_source 0 pulse(0 {vdd} {start} {edge} {edge} {width} {period})
vfb_p100 fb_p100_source 0 pulse(0 {vdd} {start+100p} {edge} {edge} {width} {period})
rref_p100 ref_p100_source ref_p100 200
rfb_p100 fb_p100_source fb_p100 200
xpfd_p100 ref_p100 fb_p100 reset up_p100 upb_p100 dn_p100 dnb_p100 vdd 0 pfd

* ref leads fb by 20p
vref_p20 ref_p20_source 0 pulse(0 {vdd} {start} {edge} {edge} {width} {period})
vfb_p20 fb_p20_source 0 pulse(0 {vdd} {start+20p} {edge} {edge} {width} {period})
rref_p20 ref_p20_source ref_p20 200
rfb_p20 fb_p20_source fb_p20 200
xpfd_p20 ref_p20 fb_p20 reset up_p20 upb_p20 dn_p20 dnb_p20 vdd 0 pfd

* aligned edges
vref_0 ref_0_source 0 pulse(0 {vdd} {start} {edge} {edge} {width} {period})
vfb_0 fb_0_source 0 pulse(0 {vdd} {start} {edge} {edge} {width} {period})
rref_0 ref_0_source ref_0 200
rfb_0 fb_0_source fb_0 200
xpfd_0 ref_0 fb_0 reset up_0 upb_0 dn_0 dnb_0 vdd 0 pfd

* fb leads ref by 20p
vref_m20 ref_m20_source 0 pulse(0 {vdd} {start+20p} {edge} {edge} {width} {period})
vfb_m20 fb_m20_source 0 pulse(0 {vdd} {start} {edge} {edge} {width} {period})
rref_m20 ref_m20_source ref_m20 200
rfb_m20 fb_m20_source fb_m20 200
xpfd_m20 ref_m20 fb_m20 reset up_m20 upb_m20 dn_m20 dnb_m20 vdd 0 pfd

* fb leads ref by 100p
vref_m100 ref_m100_source 0 pulse(0 {vdd} {start+100p} {edge} {edge} {width} {period})
vfb_m100 fb_m100_source 0 pulse(0 {vdd} {start} {edge} {edge} {width} {period})
rref_m100 ref_m100_source ref_m100 200
rfb_m100 fb_m100_source fb_m100 200
xpfd_m100 ref_m100 fb_m100 reset up_m100 upb_m100 dn_m100 dnb_m100 vdd 0 pfd

* pump switch load, 1 fF a line
cup_p100 up_p100 0 1f
cupb_p100 upb_p100 0 1f
cdn_p100 dn_p100 0 1f
cdnb_p100 dnb_p100 0 1f
cup_p20 up_p20 0 1f
cupb_p20 upb_p20 0 1f
cdn_p20 dn_p20 0 1f
cdnb_p20 dnb_p20 0 1f
cup_0 up_0 0 1f
cupb_0 upb_0 0 1f
cdn_0 dn_0 0 1f
cdnb_0 dnb_0 0 1f
cup_m20 up_m20 0 1f
cupb_m20 upb_m20 0 1f
cdn_m20 dn_m20 0 1f
cdnb_m20 dnb_m20 0 1f
cup_m100 up_m100 0 1f
cupb_m100 upb_m100 0 1f
cdn_m100 dn_m100 0 1f
cdnb_m100 dnb_m100 0 1f

* rshunt keeps stacked off-device nodes solvable at the initial point
.options method=trap rshunt=1e10
.control
tran 0.5p 10n 0 1p
let stop_time_ns = time[length(time)-1]*1e9
echo stop_time_ns = $&stop_time_ns
let half = 0.5*v(vdd)[0]

* Each printed value is cleared after use so that a failed measure prints no number.
* measure pulses after the fourth ref edge
let window = 1.2n + 3*2.5n - 0.3n
foreach case p100 p20 0 m20 m100
  meas tran t_up_$case trig v(up_$case) val=$&half rise=1 td=$&window targ v(up_$case) val=$&half fall=1 td=$&window
  meas tran t_dn_$case trig v(dn_$case) val=$&half rise=1 td=$&window targ v(dn_$case) val=$&half fall=1 td=$&window
  let width_up_$case = t_up_$case*1e12
  let width_dn_$case = t_dn_$case*1e12
  let net_$case = width_up_$case - width_dn_$case
  let value = width_up_$case
  echo up_width_ps_$case = $&value
  unlet value
  let value = width_dn_$case
  echo dn_width_ps_$case = $&value
  unlet value
  let value = net_$case
  echo net_ps_$case = $&value
  unlet value
end

* check the transfer
let min_width = min(width_up_0, width_dn_0)
echo min_width_0_ps = $&min_width
let monotonic = (net_p100 gt net_p20) * (net_p20 gt net_0) * (net_0 gt net_m20) * (net_m20 gt net_m100)
echo transfer_monotonic = $&monotonic
let gain = (net_p20 - net_m20)/40
echo gain_20ps = $&gain

* measure ref to up delay
meas tran t_ref_up trig v(ref_p100) val=$&half rise=1 td=$&window targ v(up_p100) val=$&half rise=1 td=$&window
let value = t_ref_up*1e12
echo ref_to_up_ps = $&value
unlet value

* measure up and upb skew
meas tran t_up_rise trig v(up_p100) val=$&half rise=1 td=$&window targ v(upb_p100) val=$&half fall=1 td=$&window
meas tran t_up_fall trig v(up_p100) val=$&half fall=1 td=$&window targ v(upb_p100) val=$&half rise=1 td=$&window
meas tran t_up_cross_rise when v(up_p100)=v(upb_p100) cross=1 td=$&window
meas tran t_up_cross_fall when v(up_p100)=v(upb_p100) cross=2 td=$&window
meas tran up_cross_rise_v find v(up_p100) at=$&t_up_cross_rise
meas tran up_cross_fall_v find v(up_p100) at=$&t_up_cross_fall
let value = t_up_rise*1e12
echo up_skew_rise_ps = $&value
unlet value
let value = t_up_fall*1e12
echo up_skew_fall_ps = $&value
unlet value

* measure dn and dnb skew
meas tran t_dn_rise trig v(dn_m100) val=$&half rise=1 td=$&window targ v(dnb_m100) val=$&half fall=1 td=$&window
meas tran t_dn_fall trig v(dn_m100) val=$&half fall=1 td=$&window targ v(dnb_m100) val=$&half rise=1 td=$&window
meas tran t_dn_cross_rise when v(dn_m100)=v(dnb_m100) cross=1 td=$&window
meas tran t_dn_cross_fall when v(dn_m100)=v(dnb_m100) cross=2 td=$&window
meas tran dn_cross_rise_v find v(dn_m100) at=$&t_dn_cross_rise
meas tran dn_cross_fall_v find v(dn_m100) at=$&t_dn_cross_fall
let value = t_dn_rise*1e12
echo dn_skew_rise_ps = $&value
unlet value
let value = t_dn_fall*1e12
echo dn_skew_fall_ps = $&value
unlet value
.endc
.end
