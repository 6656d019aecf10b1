divider ratio, duty, delay and reset release
.param fclk=3.2g bit1=1 bit0=1
.options method=trap

* supply and controls
vsupply vdd 0 {vdd}
vdiv1 div1 0 {bit1*vdd}
vdiv0 div0 0 {bit0*vdd}

* Release reset half a clock period before the seventh rising edge.
vreset reset 0 pwl(0 {vdd} {6.75/fclk} {vdd} {6.75/fclk+20p} 0)

* clock with 20 ps edges through 100 ohm
vclock clock_source 0 pulse(0 {vdd} {0.25/fclk} 20p 20p {0.5/fclk-20p} {1/fclk})
rclock clock_source clk_div 100

xdivider clk_div div1 div0 reset fb vdd 0 divider

* PFD input
cfb fb 0 1f

.control
foreach mhz 1200 3200 4500
  foreach ratio 5 6 7 8
    let bits = $ratio - 5
    let bit1 = floor(bits / 2)
    let bit0 = bits - 2 * bit1
    alterparam fclk = {$mhz}meg
    alterparam bit1 = $&bit1
    alterparam bit0 = $&bit0
    reset
    let clock_hz = $mhz * 1e6

    * Run through reset and five output periods with a 5 ps step limit and uic.
    * Larger steps stall at a clock edge, and the operating point does not
    * converge reliably while the flop outputs float with the clock low.
    let clock_period = 1 / clock_hz
    let tstop = (10 + 5 * $ratio) * clock_period
    tran 1p $&tstop 0 5p uic
    let half = mean(v(vdd)) / 2
    let low = 0.2 * mean(v(vdd))
    let high = 0.8 * mean(v(vdd))

    * time four output periods from the second rising edge
    meas tran rise1 when v(fb)=$&half rise=1
    meas tran rise2 when v(fb)=$&half rise=2
    meas tran rise3 when v(fb)=$&half rise=3
    meas tran rise4 when v(fb)=$&half rise=4
    meas tran rise5 when v(fb)=$&half rise=5
    meas tran rise6 when v(fb)=$&half rise=6
    let spans = vector(4)
    let spans[0] = rise3 - rise2
    let spans[1] = rise4 - rise3
    let spans[2] = rise5 - rise4
    let spans[3] = rise6 - rise5
    let error = vecmax(abs(spans * clock_hz - $ratio))
    let divides = error lt 0.05
    let fb_period_ps = 1e12 * (rise6 - rise2) / 4
    echo ratio_n{$ratio}_{$mhz}mhz = $&divides
    echo fb_period_n{$ratio}_{$mhz}mhz_ps = $&fb_period_ps

    * duty from the third rising edge
    let from = rise3
    meas tran fall3 when v(fb)=$&half fall=1 td=$&from
    let duty = 100 * (fall3 - rise3) / (rise4 - rise3)
    echo duty_n{$ratio}_{$mhz}mhz_pct = $&duty

    * delay from the clock edge before the third rising edge
    let from = rise3 - 0.5 * clock_period
    meas tran edge3 when v(clk_div)=$&half rise=1 td=$&from
    let delay_ps = 1e12 * (rise3 - edge3)
    echo fb_delay_n{$ratio}_{$mhz}mhz_ps = $&delay_ps
    let from = fall3 - 0.5 * clock_period
    meas tran edge_fall when v(clk_div)=$&half rise=1 td=$&from
    let delay_ps = 1e12 * (fall3 - edge_fall)
    echo fb_fall_delay_n{$ratio}_{$mhz}mhz_ps = $&delay_ps

    * count clock edges from reset release to the first output edge
    let from = 6.75 * clock_period + 10p
    meas tran edge0 when v(clk_div)=$&half rise=1 td=$&from
    let edges = floor((rise1 - edge0) * clock_hz + 0.5) + 1
    echo reset_edges_n{$ratio}_{$mhz}mhz = $&edges

    * 20 to 80 % rise time and the bump while fb is low
    meas tran rise_time trig v(fb) val=$&low rise=3 targ v(fb) val=$&high rise=3
    let rise_ps = 1e12 * rise_time
    echo fb_rise_n{$ratio}_{$mhz}mhz_ps = $&rise_ps
    let from = fall3 + 0.5 * clock_period
    let to = rise4 - 0.5 * clock_period
    meas tran bump max v(fb) from=$&from to=$&to
    let bump_mv = 1e3 * bump
    echo fb_bump_n{$ratio}_{$mhz}mhz_mv = $&bump_mv
    destroy all
  end
end
.endc
.end
