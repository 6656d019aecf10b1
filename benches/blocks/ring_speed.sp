ring and buffer run time
.options method=trap

* supply vdd and vreg
vsupply vdd 0 {vdd}
vregulated reg_source 0 0.478
r_source reg_source vreg 1
c_decouple vreg 0 200p

* select band 5
vband2 band2 0 {vdd}
vband1 band1 0 0
vband0 band0 0 {vdd}

* load the ring and buffer
xring vreg band2 band1 band0 ring vdd 0 ring
xbuffer ring vreg clk_out clk_div clk_dll vdd 0 output_buffer
c_tree clk_out 0 50f
c_divider clk_div 0 1.5f
c_dll clk_dll 0 7f
cw_ring ring 0 {cwire}

.ic v(ring)=0

* Time 20 ns at the loop's 5 ps maximum step. The CPU seconds are in the rusage lines of the log.
.control
set num_threads=1
tran 1p 20n 0 5p
let half = v(vdd)[0]/2
meas tran edge10 when v(clk_out)=$&half rise=10
meas tran edge50 when v(clk_out)=$&half rise=50
let ghz = 40/(edge50 - edge10)/1e9
echo f_speed = $&ghz
rusage trantime traniter tranpoints
.endc
.end
