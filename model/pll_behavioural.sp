* Behavioural loop at N = 8

* loop parameters
.param vdd=0.7
.param fref=400e6
.param n=8
.param f0=3.08e9
.param v0=0.35
.param kvco=3.5e9
.param fmin=2.6e9
.param fmax=3.9e9
.param sharpness=10
.param icp=35u
.param icp_mismatch=0
.param gate_delay=1p
.param reset_delay=30p
.param bridge_edge=5p

* start and run
.param phase_error=100p
.param c1_error=-2m
.param c2_error=-20m
.param ref_delay=200p
.param tstop=400n
* The adc_bridge moves each edge to the next time point, so tmax sets the floor of the static phase error.
.param tmax=0.5p

* loop filter scaling
.param rscale=1
.param cscale=1
.param cwire=0.15f

* derive the start values
* The first divided edge lags the first reference edge by phase_error at the start frequency.
.param vlock={v0 + (n*fref - f0)/kvco}
.param fstart={n*fref + kvco*c2_error}
.param phase0={n - fstart*(ref_delay + 12.5p + phase_error)}

.include ../ip/loop_filter.sp

* reference through its source impedance
vref ref_source 0 pulse(0 {vdd} {ref_delay} 25p 25p {0.5/fref - 25p} {1/fref})
rref ref_source ref 200
cref ref 0 1f

* phase-frequency detector
* Every XSPICE delay is set because the 1 ns default would swamp a 30 ps reset.
abridge_in [ref fb] [ref_d fb_d] input_bridge
.model input_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={gate_delay} fall_delay={gate_delay})
ahigh high_d tie_high
.model tie_high d_pullup(load=0)
aup high_d ref_d NULL reset_d up_d upb_d pfd_flop
adn high_d fb_d NULL reset_d dn_d dnb_d pfd_flop
.model pfd_flop d_dff(clk_delay={gate_delay} set_delay={gate_delay} reset_delay={gate_delay}
+ rise_delay={gate_delay} fall_delay={gate_delay} ic=0)
areset [up_d dn_d] reset_d reset_gate
.model reset_gate d_and(rise_delay={reset_delay} fall_delay={gate_delay})
abridge_out [up_d dn_d] [up dn] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={bridge_edge} t_fall={bridge_edge})

* pump into the real loop filter
bup 0 vctrl i={icp*(1 + icp_mismatch/2)/vdd}*v(up)
bdn vctrl 0 i={icp*(1 - icp_mismatch/2)/vdd}*v(dn)
xlf vctrl 0 0 loop_filter

* oscillator and divider
nvco vctrl out fb phase vco_model
.model vco_model vco(vdd={vdd} f0={f0} v0={v0} kvco={kvco} n={n} fmin={fmin} fmax={fmax}
+ phase0={phase0} sharpness={sharpness})

* preset C1 and C2
.ic v(xlf.nzero)={vlock + c1_error} v(vctrl)={vlock + c2_error}
.options method=trap
.tran 0.5p {tstop} 0 {tmax}

.control
save ref fb out vctrl phase xlf.nzero
run
write behavioural.raw
.endc
.end
