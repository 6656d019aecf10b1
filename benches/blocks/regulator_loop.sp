Regulator loop gain and bandwidth

* Supply and stand-in bias
vsupply vdd 0 {vdd}
ibias vdd ibias_amp 10u
Nmbias ibias_amp ibias_amp 0 0 nmos_rvt l=40n nfin=10

* Rings are linearized as a resistor to a bench node, giving the DC current and
* the incremental conductance of the stand-in ring (about 4.5 I/V). The light
* case uses half that slope to stand for a softer ring load.
vreflight vref_light 0 0.40 ac 1
xlight vref_light vdd ibias_amp vreg_light vdd 0 regulator
rlight vreg_light sink_light 200
vsinklight sink_light 0 {0.40 - 1m*200}

vrefmid vref_mid 0 0.4675 ac 1
xmid vref_mid vdd ibias_amp vreg_mid vdd 0 regulator
rmid vreg_mid sink_mid 52
vsinkmid sink_mid 0 {0.4675 - 2m*52}

vrefheavy vref_heavy 0 0.535 ac 1
xheavy vref_heavy vdd ibias_amp vreg_heavy vdd 0 regulator
rheavy vreg_heavy sink_heavy 38
vsinkheavy sink_heavy 0 {0.535 - 3m*38}

* Guide the operating point, which gmin stepping can otherwise leave with a gate above vdd
.nodeset v(xlight.gate)=0.45 v(xmid.gate)=0.45 v(xheavy.gate)=0.45

.control
ac dec 100 1e6 1e11

* Read the loop as T/(1-T) because vreg is both the sense input and the pass drain
foreach case light mid heavy
  let closed = v(vreg_{$case})
  let loop = closed/(1 - closed)
  let loopmag = mag(loop)
  let loopphase = 180/pi*cph(loop)
  let closedmag = mag(closed)
  meas ac fc_{$case} when loopmag=1 fall=1
  meas ac phase_{$case} find loopphase when loopmag=1 fall=1
  let margin = 180 + phase_{$case}
  echo pm_{$case} = $&margin
  let dcmag = closedmag[0]
  let halfpower = dcmag/sqrt(2)
  meas ac bw_{$case} when closedmag=$&halfpower fall=1
  meas ac peak_{$case} max closedmag
  let dcloop = loopmag[0]
  echo dcloop_{$case} = $&dcloop
end
.endc
.end
