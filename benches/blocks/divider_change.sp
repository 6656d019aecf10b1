divider ratio change during a run
.options method=trap

* supply and reset
vsupply vdd 0 {vdd}
vreset reset 0 pwl(0 {vdd} 2.1n {vdd} 2.12n 0)

* Step N through 8, 5, 7, 6 and 8 at times that have no fixed phase to the count.
vdiv1 div1 0 pwl(0 {vdd} 12.37n {vdd} 12.39n 0 24.61n 0 24.63n {vdd} 36.93n {vdd} 36.95n 0 49.11n 0 49.13n {vdd})
vdiv0 div0 0 pwl(0 {vdd} 12.37n {vdd} 12.39n 0 36.93n 0 36.95n {vdd})

* clock at 3.2 GHz with 20 ps edges through 100 ohm
vclock clock_source 0 pulse(0 {vdd} 78p 20p 20p 136.25p 312.5p)
rclock clock_source clk_div 100

xdivider clk_div div1 div0 reset fb vdd 0 divider
cfb fb 0 1f

.control
tran 1p 62n 0 5p uic
let half = mean(v(vdd)) / 2
let cycle = 312.5p

* count fb rising edges
let above = v(fb) gt half
let last = length(above) - 1
let prior = last - 1
let steps = above[1,$&last] - above[0,$&prior]
let count = mean(steps gt 0.5) * length(steps)
echo fb_edges = $&count

* shortest and longest period and shortest high time, in input cycles
let shortest = 100
let longest = 0
let narrowest = 100
let index = 1
while index lt count
  let next_index = index + 1
  meas tran rise_now when v(fb)=$&half rise=$&index
  meas tran rise_next when v(fb)=$&half rise=$&next_index
  meas tran fall_now when v(fb)=$&half fall=1 td=$&rise_now
  let span = (rise_next - rise_now) / cycle
  let high = (fall_now - rise_now) / cycle
  echo period_$&index = $&span
  if span lt shortest
    let shortest = span
  end
  if span gt longest
    let longest = span
  end
  if high lt narrowest
    let narrowest = high
  end
  let index = index + 1
end
echo change_min_period_cycles = $&shortest
echo change_max_period_cycles = $&longest
echo change_min_high_cycles = $&narrowest
.endc
.end
