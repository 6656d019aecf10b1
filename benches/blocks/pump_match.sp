Pump current against trim and up/down match against vctrl
vsupply vdd 0 {vdd}
xbias vdd ibias_amp ibias_pump vmid vpump vdd 0 bias

* Hold one pump sourcing and one sinking
vhigh high 0 {vdd}
xsource high 0 0 high t5 t4 t3 t2 t1 t0 0 ibias_pump vmid vctrl_up vdd 0 charge_pump
xsink 0 high high 0 t5 t4 t3 t2 t1 t0 0 ibias_pump vmid vctrl_dn vdd 0 charge_pump

* Force vctrl through ammeters
vcontrol vc 0 0.35
vmeter_up vc vctrl_up 0
vmeter_dn vctrl_dn vc 0

* Drive the trim bits
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* Start the bias in its running state
.nodeset v(ibias_amp)=0.35 v(ibias_pump)=0.35 v(xbias.pgate)=0.35

* Some trim codes fail the ff, -40 C operating point with NaN in the buffer mirror unless every node has a 1 Tohm shunt.
.option rshunt=1e12

.control
op
set supply = "$&v(vdd)"
echo vdd = $supply

* Sweep icp against trim at vctrl = 0.35 V
echo trim iup_ua idn_ua mismatch_pct
set previous = 0
set worst_step = 0
set worst_trim_match = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let rest = $code
  let x5 = floor(rest/32)*$supply
  let rest = rest - 32*floor(rest/32)
  let x4 = floor(rest/16)*$supply
  let rest = rest - 16*floor(rest/16)
  let x3 = floor(rest/8)*$supply
  let rest = rest - 8*floor(rest/8)
  let x2 = floor(rest/4)*$supply
  let rest = rest - 4*floor(rest/4)
  let x1 = floor(rest/2)*$supply
  let x0 = (rest - 2*floor(rest/2))*$supply
  alter vt5 = $&x5
  alter vt4 = $&x4
  alter vt3 = $&x3
  alter vt2 = $&x2
  alter vt1 = $&x1
  alter vt0 = $&x0
  op
  let iup = -i(vmeter_up)*1e6
  let idn = -i(vmeter_dn)*1e6
  let mis = 200*(iup - idn)/(iup + idn)
  echo $code $&iup $&idn $&mis
  let step = 100*(iup/($previous + 1e-9) - 1)
  if $code > 0
    if step > $worst_step
      set worst_step = "$&step"
    end
  end
  if abs(mis) > $worst_trim_match
    let absmis = abs(mis)
    set worst_trim_match = "$&absmis"
  end
  if $code = 0
    set icp_trim0 = "$&iup"
  end
  if $code = 63
    set icp_trim63 = "$&iup"
  end
  set previous = "$&iup"
end
echo icp_trim0_ua = $icp_trim0
echo icp_trim63_ua = $icp_trim63
echo worst_trim_step_pct = $worst_step
echo worst_match_at_0p35_pct = $worst_trim_match

* Tabulate the match against vctrl at four codes
set worst_match = 0
foreach code 0 21 42 63
  let rest = $code
  let x5 = floor(rest/32)*$supply
  let rest = rest - 32*floor(rest/32)
  let x4 = floor(rest/16)*$supply
  let rest = rest - 16*floor(rest/16)
  let x3 = floor(rest/8)*$supply
  let rest = rest - 8*floor(rest/8)
  let x2 = floor(rest/4)*$supply
  let rest = rest - 4*floor(rest/4)
  let x1 = floor(rest/2)*$supply
  let x0 = (rest - 2*floor(rest/2))*$supply
  alter vt5 = $&x5
  alter vt4 = $&x4
  alter vt3 = $&x3
  alter vt2 = $&x2
  alter vt1 = $&x1
  alter vt0 = $&x0
  dc vcontrol 0.2 0.5 0.05
  let vctrl = v(vc)
  let iup = -i(vmeter_up)*1e6
  let idn = -i(vmeter_dn)*1e6
  let mis = 200*(iup - idn)/(iup + idn)
  echo match table at trim $code
  print vctrl iup idn mis
  let largest = vecmax(abs(mis))
  if largest > $worst_match
    set worst_match = "$&largest"
  end
end
echo match_worst_pct = $worst_match
.endc
.end
