divider frequency range
.param fclk=4.5g bit1=1 bit0=1
.options method=trap

* supply and controls
vsupply vdd 0 {vdd}
vdiv1 div1 0 {bit1*vdd}
vdiv0 div0 0 {bit0*vdd}
vreset reset 0 pwl(0 {vdd} {6.75/fclk} {vdd} {6.75/fclk+20p} 0)

* clock with 20 ps edges through 100 ohm
vclock clock_source 0 pulse(0 {vdd} {0.25/fclk} 20p 20p {0.5/fclk-20p} {1/fclk})
rclock clock_source clk_div 100

xdivider clk_div div1 div0 reset fb vdd 0 divider
cfb fb 0 1f

.control
* Count fb edges from vectors before any measure, because a measure that
* fails on a stalled output is logged as an error and ends the run.
set highest = 0
set lowest = 1200

* step up until a ratio fails
foreach mhz 4000 4250 4500 4750 5000 5250 5500 5750 6000 6250 6500 6750 7000 7250 7500 7750 8000 8500 9000 9500 10000 11000 12000 13000 14000
  let passed = 1
  foreach ratio 5 6 7 8
    let bits = $ratio - 5
    let bit1 = floor(bits / 2)
    let bit0 = bits - 2 * bit1
    alterparam fclk = {$mhz}meg
    alterparam bit1 = $&bit1
    alterparam bit0 = $&bit0
    reset
    let clock_hz = $mhz * 1e6
    let clock_period = 1 / clock_hz
    let tstop = (10 + 5 * $ratio) * clock_period
    tran 1p $&tstop 0 5p uic

    * count fb edges after the second one
    let half = mean(v(vdd)) / 2
    let above = v(fb) gt half
    let last = length(above) - 1
    let prior = last - 1
    let steps = above[1,$&last] - above[0,$&prior]
    let start = (7.75 + $ratio) * clock_period
    let late = time[1,$&last] gt start
    let rising = (steps gt 0.5) * late
    let count = mean(rising) * length(rising)
    let good = abs(count - 4) lt 0.5
    if good
      meas tran rise2 when v(fb)=$&half rise=2
      meas tran rise5 when v(fb)=$&half rise=5
      let ratio_seen = (rise5 - rise2) * clock_hz / 3
      let good = abs(ratio_seen - $ratio) lt 0.05
    end
    if good eq 0
      let passed = 0
    end
    destroy all
  end
  if passed
    set highest = $mhz
  else
    break
  end
end
echo fmax_mhz = $highest

* step down at the extreme ratios until one fails
foreach mhz 1000 800 600 400
  let passed = 1
  foreach ratio 5 8
    let bits = $ratio - 5
    let bit1 = floor(bits / 2)
    let bit0 = bits - 2 * bit1
    alterparam fclk = {$mhz}meg
    alterparam bit1 = $&bit1
    alterparam bit0 = $&bit0
    reset
    let clock_hz = $mhz * 1e6
    let clock_period = 1 / clock_hz
    let tstop = (10 + 5 * $ratio) * clock_period
    tran 1p $&tstop 0 5p uic

    * count fb edges after the second one
    let half = mean(v(vdd)) / 2
    let above = v(fb) gt half
    let last = length(above) - 1
    let prior = last - 1
    let steps = above[1,$&last] - above[0,$&prior]
    let start = (7.75 + $ratio) * clock_period
    let late = time[1,$&last] gt start
    let rising = (steps gt 0.5) * late
    let count = mean(rising) * length(rising)
    let good = abs(count - 4) lt 0.5
    if good
      meas tran rise2 when v(fb)=$&half rise=2
      meas tran rise5 when v(fb)=$&half rise=5
      let ratio_seen = (rise5 - rise2) * clock_hz / 3
      let good = abs(ratio_seen - $ratio) lt 0.05
    end
    if good eq 0
      let passed = 0
    end
    destroy all
  end
  if passed
    set lowest = $mhz
  else
    break
  end
end
echo fmin_tested_mhz = $lowest
.endc
.end
