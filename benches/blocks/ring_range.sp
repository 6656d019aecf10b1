ring range and self start
.options method=trap

* supply vdd and vreg
vsupply vdd 0 {vdd}
vregulated reg_source 0 0.4675
r_source reg_source vreg 1
c_decouple vreg 0 200p

* set band bits
vband2 band2 0 {vdd}
vband1 band1 0 {vdd}
vband0 band0 0 {vdd}

* load the ring and buffer
xring vreg band2 band1 band0 ring vdd 0 ring
xbuffer ring vreg clk_out clk_div clk_dll vdd 0 output_buffer
c_tree clk_out 0 50f
c_divider clk_div 0 1.5f
c_dll clk_dll 0 7f
cw_ring ring 0 {cwire}

* No .ic here: every run starts from the balanced operating point, so the ring must start on its own.
.control
set num_threads=1
op
let operating = v(vdd)
set supply_text = "$&operating"
destroy
setplot const
let supply = $supply_text
let half = supply/2

* run both rails of vreg at the slowest and fastest band
foreach level 0.30 0.60
  alter vregulated dc = $level
  let reg = $level
  let millivolts = floor(1000*reg + 0.5)
  set tag = "v$&millivolts"
  foreach code 0 7
    let high = supply*floor($code/7)
    alter vband2 dc = $&high
    alter vband1 dc = $&high
    alter vband0 dc = $&high
    * Allow 90 ns at 0.30 V in band 0, because the noiseless start from balance takes 55 ns at ff.
    let stop = 90n*(0.30/reg)^2/(2.5^floor($code/7))
    tran 1p $&stop 0 4p
    meas tran first when v(clk_out)=$&half rise=1
    meas tran edge5 when v(clk_out)=$&half rise=5
    meas tran edge15 when v(clk_out)=$&half rise=15
    meas tran fall5 when v(clk_out)=$&half fall=1 td=$&edge5
    meas tran top max v(clk_out) from=$&edge5 to=$&edge15
    meas tran bottom min v(clk_out) from=$&edge5 to=$&edge15
    let ghz = 10/(edge15 - edge5)/1e9
    let swing = top - bottom
    let first_ns = first*1e9
    let duty = 100*(fall5 - edge5)*ghz*1e9
    echo f_b$code$tag = $&ghz
    echo swing_b$code$tag = $&swing
    echo start_ns_b$code$tag = $&first_ns
    echo duty_b$code$tag = $&duty
    destroy
  end
end
.endc
.end
