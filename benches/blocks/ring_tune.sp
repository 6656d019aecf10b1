ring tuning by band and vreg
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

* Pull the ring node low at the operating point to avoid waiting on the metastable balance.
.ic v(ring)=0

.control
set num_threads=1
op
let operating = v(vdd)
set supply_text = "$&operating"
destroy
setplot const
let supply = $supply_text
let half = supply/2
let levels = vector(3)
let levels[0] = 0.40
let levels[1] = 0.4675
let levels[2] = 0.535
let frequency = vector(24)

* sweep bands at each vreg
let level = 0
while level < 3
  let reg = levels[level]
  alter vregulated dc = $&reg
  let millivolts = floor(1000*reg + 0.5)
  set label = "v$&millivolts"
  let code = 0
  while code < 8
    let bit2 = floor(code/4)
    let bit1 = floor(code/2) - 2*bit2
    let bit0 = code - 2*floor(code/2)
    let high2 = supply*bit2
    let high1 = supply*bit1
    let high0 = supply*bit0
    alter vband2 dc = $&high2
    alter vband1 dc = $&high1
    alter vband0 dc = $&high0
    let stop = 22n/(1.14^code)*(0.4675/reg)^2
    tran 1p $&stop 0 2p
    meas tran edge5 when v(clk_out)=$&half rise=5
    meas tran edge15 when v(clk_out)=$&half rise=15
    let index = 8*level + code
    let frequency[index] = 10/(edge15 - edge5)/1e9
    let ghz = frequency[index]
    echo f_b$&code$label = $&ghz
    destroy
    let code = code + 1
  end
  let level = level + 1
end

* report tuning reach and band overlap at the preset
let code = 0
while code < 8
  let centre = frequency[8 + code]
  let low = frequency[code]
  let high = frequency[16 + code]
  let reach_down = 100*(1 - low/centre)
  let reach_up = 100*(high/centre - 1)
  let gain = (high - low)/0.135
  echo reach_down_b$&code = $&reach_down
  echo reach_up_b$&code = $&reach_up
  echo kvreg_b$&code = $&gain
  if code > 0
    let step = 100*(centre/frequency[7 + code] - 1)
    let overlap = 100*(frequency[15 + code]/frequency[code] - 1)
    echo step_b$&code = $&step
    echo overlap_b$&code = $&overlap
  end
  let code = code + 1
end

* find vreg for 2.0 and 3.2 GHz in the band nearest at the preset
let targets = vector(2)
let targets[0] = 2.0
let targets[1] = 3.2
let case = 0
while case < 2
  let goal = targets[case]
  let code = 0
  let distance = 100
  let candidate = 0
  while candidate < 8
    let ratio = frequency[8 + candidate]/goal
    if ratio < 1
      let ratio = 1/ratio
    end
    if ratio < distance
      let distance = ratio
      let code = candidate
    end
    let candidate = candidate + 1
  end
  let bit2 = floor(code/4)
  let bit1 = floor(code/2) - 2*bit2
  let bit0 = code - 2*floor(code/2)
  let high2 = supply*bit2
  let high1 = supply*bit1
  let high0 = supply*bit0
  alter vband2 dc = $&high2
  alter vband1 dc = $&high1
  alter vband0 dc = $&high0

  * start from the tuning segment that brackets the goal
  let segment = 0
  if goal > frequency[8 + code]
    let segment = 1
  end
  let reg_a = levels[segment]
  let reg_b = levels[segment + 1]
  let freq_a = frequency[8*segment + code]
  let freq_b = frequency[8*segment + 8 + code]

  * refine by secant steps
  let pass = 0
  while pass < 3
    let reg = reg_a + (reg_b - reg_a)*(goal - freq_a)/(freq_b - freq_a)
    alter vregulated dc = $&reg
    let stop = 3n + 26/(goal*1e9)
    tran 1p $&stop 0 2p
    meas tran edge15 when v(clk_out)=$&half rise=15
    meas tran edge25 when v(clk_out)=$&half rise=25
    meas tran fall15 when v(clk_out)=$&half fall=1 td=$&edge15
    meas tran divide15 when v(clk_div)=$&half rise=15
    meas tran divide_fall15 when v(clk_div)=$&half fall=1 td=$&divide15
    meas tran supply_current avg i(vregulated) from=$&edge15 to=$&edge25
    meas tran buffer_current avg i(vsupply) from=$&edge15 to=$&edge25
    let period = (edge25 - edge15)/10
    let measured = 1/period/1e9
    let reg_a = reg_b
    let freq_a = freq_b
    let reg_b = reg
    let freq_b = measured
    let pass = pass + 1
    if pass < 3
      destroy
    end
  end
  let mhz = floor(1000*goal + 0.5)
  set label = "$&mhz"
  let reg_mv = 1000*reg
  let duty_out = 100*(fall15 - edge15)/period
  let duty_div = 100*(divide_fall15 - divide15)/period
  let ring_ma = -1000*supply_current
  let buffer_uw = -1e6*buffer_current*supply
  echo band_at$label = $&code
  echo f_at$label = $&measured
  echo vreg_mv_at$label = $&reg_mv
  echo ring_ma_at$label = $&ring_ma
  echo buffer_uw_at$label = $&buffer_uw
  echo duty_out_at$label = $&duty_out
  echo duty_div_at$label = $&duty_div
  destroy
  let case = case + 1
end
.endc
.end
