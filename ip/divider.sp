* Programmable divider
.subckt divider clk_div div1 div0 reset fb vdd vss

* The four flops form a twisted ring (qb0, q1, qb2, q3) whose feedback is a NOR
* of q1 (N = 5), q2 (N = 5 to 7) and q3 (N = 7, 8), so N = 5 + div.
* The q1 and q2 taps are also enabled while q0 is low. That never changes a legal
* state, and it pulls every illegal state into the count within a few cycles.
* Every device is minimum length, for speed at ss and a light clk_div load.

* decode the taps
* single fins, static nodes
Ndec1 decode_nor div1 vdd vdd pmos_rvt l=20n nfin=1
Ndec2 tap1_on div0 decode_nor vdd pmos_rvt l=20n nfin=1
Ndec3 tap1_on div1 vss vss nmos_rvt l=20n nfin=1
Ndec4 tap1_on div0 vss vss nmos_rvt l=20n nfin=1
Ndec5 tap2_on div1 vdd vdd pmos_rvt l=20n nfin=1
Ndec6 tap2_on div0 vdd vdd pmos_rvt l=20n nfin=1
Ndec7 tap2_on div1 decode_nand vss nmos_rvt l=20n nfin=1
Ndec8 decode_nand div0 vss vss nmos_rvt l=20n nfin=1

* pull the feedback low
* 2 fins, two in series
Nfb1 next reset vss vss nmos_rvt l=20n nfin=2
Nfb2 next q1 pd1 vss nmos_rvt l=20n nfin=2
Nfb3 pd1 tap1_on vss vss nmos_rvt l=20n nfin=2
Nfb4 pd1 qb0 vss vss nmos_rvt l=20n nfin=2
Nfb5 next q2 pd2 vss nmos_rvt l=20n nfin=2
Nfb6 pd2 tap2_on vss vss nmos_rvt l=20n nfin=2
Nfb7 pd2 qb0 vss vss nmos_rvt l=20n nfin=2
Nfb8 next q3 pd3 vss nmos_rvt l=20n nfin=2
Nfb9 pd3 div1 vss vss nmos_rvt l=20n nfin=2

* pull the feedback high
* 3 fins, up to six in series
Nfb10 pu1 reset vdd vdd pmos_rvt l=20n nfin=3
Nfb11 pu2 q1 pu1 vdd pmos_rvt l=20n nfin=3
Nfb12 pu1_self tap1_on pu1 vdd pmos_rvt l=20n nfin=3
Nfb13 pu2 qb0 pu1_self vdd pmos_rvt l=20n nfin=3
Nfb14 pu3 q2 pu2 vdd pmos_rvt l=20n nfin=3
Nfb15 pu2_self tap2_on pu2 vdd pmos_rvt l=20n nfin=3
Nfb16 pu3 qb0 pu2_self vdd pmos_rvt l=20n nfin=3
Nfb17 next q3 pu3 vdd pmos_rvt l=20n nfin=3
Nfb18 next div1 pu3 vdd pmos_rvt l=20n nfin=3

* flop 0, next -> qb0
* 2 fins on the output pull-down for the fb gate and feedback load
N0_1 sample0_stack next vdd vdd pmos_rvt l=20n nfin=2
N0_2 sample0 clk_div sample0_stack vdd pmos_rvt l=20n nfin=2
N0_3 sample0 next vss vss nmos_rvt l=20n nfin=1
N0_4 precharge0 clk_div vdd vdd pmos_rvt l=20n nfin=1
N0_5 precharge0 sample0 precharge0_stack vss nmos_rvt l=20n nfin=2
N0_6 precharge0_stack clk_div vss vss nmos_rvt l=20n nfin=2
N0_7 qb0 precharge0 vdd vdd pmos_rvt l=20n nfin=2
N0_8 qb0 clk_div output0_stack vss nmos_rvt l=20n nfin=2
N0_9 output0_stack precharge0 vss vss nmos_rvt l=20n nfin=2

* flop 1, qb0 -> q1
* sizes of flop 0, one fin on the lighter output
N1_1 sample1_stack qb0 vdd vdd pmos_rvt l=20n nfin=2
N1_2 sample1 clk_div sample1_stack vdd pmos_rvt l=20n nfin=2
N1_3 sample1 qb0 vss vss nmos_rvt l=20n nfin=1
N1_4 precharge1 clk_div vdd vdd pmos_rvt l=20n nfin=1
N1_5 precharge1 sample1 precharge1_stack vss nmos_rvt l=20n nfin=2
N1_6 precharge1_stack clk_div vss vss nmos_rvt l=20n nfin=2
N1_7 q1 precharge1 vdd vdd pmos_rvt l=20n nfin=2
N1_8 q1 clk_div output1_stack vss nmos_rvt l=20n nfin=1
N1_9 output1_stack precharge1 vss vss nmos_rvt l=20n nfin=1

* flop 2, q1 -> qb2
N2_1 sample2_stack q1 vdd vdd pmos_rvt l=20n nfin=2
N2_2 sample2 clk_div sample2_stack vdd pmos_rvt l=20n nfin=2
N2_3 sample2 q1 vss vss nmos_rvt l=20n nfin=1
N2_4 precharge2 clk_div vdd vdd pmos_rvt l=20n nfin=1
N2_5 precharge2 sample2 precharge2_stack vss nmos_rvt l=20n nfin=2
N2_6 precharge2_stack clk_div vss vss nmos_rvt l=20n nfin=2
N2_7 qb2 precharge2 vdd vdd pmos_rvt l=20n nfin=2
N2_8 qb2 clk_div output2_stack vss nmos_rvt l=20n nfin=1
N2_9 output2_stack precharge2 vss vss nmos_rvt l=20n nfin=1

* invert qb2 for the feedback
* one fin, drives two gates
Ninv1 q2 qb2 vdd vdd pmos_rvt l=20n nfin=1
Ninv2 q2 qb2 vss vss nmos_rvt l=20n nfin=1

* flop 3, qb2 -> q3
N3_1 sample3_stack qb2 vdd vdd pmos_rvt l=20n nfin=2
N3_2 sample3 clk_div sample3_stack vdd pmos_rvt l=20n nfin=2
N3_3 sample3 qb2 vss vss nmos_rvt l=20n nfin=1
N3_4 precharge3 clk_div vdd vdd pmos_rvt l=20n nfin=1
N3_5 precharge3 sample3 precharge3_stack vss nmos_rvt l=20n nfin=2
N3_6 precharge3_stack clk_div vss vss nmos_rvt l=20n nfin=2
N3_7 q3 precharge3 vdd vdd pmos_rvt l=20n nfin=2
N3_8 q3 clk_div output3_stack vss nmos_rvt l=20n nfin=1
N3_9 output3_stack precharge3 vss vss nmos_rvt l=20n nfin=1

* gate the output
* fb = q0 and not reset, so fb is low during reset with or without a clock.
* qb0 dips by about 0.2 V at each clock edge while it holds high, as every
* TSPC output does. The series PMOS keeps the dip below 5 mV on fb.
* 2 fins for about 1 fF of PFD input
Nout1 fb_stack reset vdd vdd pmos_rvt l=20n nfin=2
Nout2 fb qb0 fb_stack vdd pmos_rvt l=20n nfin=2
Nout3 fb qb0 vss vss nmos_rvt l=20n nfin=1
Nout4 fb reset vss vss nmos_rvt l=20n nfin=1

* load internal wires
cw_decode_nor decode_nor vss {cwire}
cw_decode_nand decode_nand vss {cwire}
cw_tap1_on tap1_on vss {cwire}
cw_tap2_on tap2_on vss {cwire}
cw_next next vss {cwire}
cw_pd1 pd1 vss {cwire}
cw_pd2 pd2 vss {cwire}
cw_pd3 pd3 vss {cwire}
cw_pu1 pu1 vss {cwire}
cw_pu2 pu2 vss {cwire}
cw_pu3 pu3 vss {cwire}
cw_pu1_self pu1_self vss {cwire}
cw_pu2_self pu2_self vss {cwire}
cw_sample0_stack sample0_stack vss {cwire}
cw_sample0 sample0 vss {cwire}
cw_precharge0 precharge0 vss {cwire}
cw_precharge0_stack precharge0_stack vss {cwire}
cw_output0_stack output0_stack vss {cwire}
cw_qb0 qb0 vss {cwire}
cw_sample1_stack sample1_stack vss {cwire}
cw_sample1 sample1 vss {cwire}
cw_precharge1 precharge1 vss {cwire}
cw_precharge1_stack precharge1_stack vss {cwire}
cw_output1_stack output1_stack vss {cwire}
cw_q1 q1 vss {cwire}
cw_sample2_stack sample2_stack vss {cwire}
cw_sample2 sample2 vss {cwire}
cw_precharge2 precharge2 vss {cwire}
cw_precharge2_stack precharge2_stack vss {cwire}
cw_output2_stack output2_stack vss {cwire}
cw_qb2 qb2 vss {cwire}
cw_q2 q2 vss {cwire}
cw_sample3_stack sample3_stack vss {cwire}
cw_sample3 sample3 vss {cwire}
cw_precharge3 precharge3 vss {cwire}
cw_precharge3_stack precharge3_stack vss {cwire}
cw_output3_stack output3_stack vss {cwire}
cw_q3 q3 vss {cwire}
cw_fb_stack fb_stack vss {cwire}
.ends divider
