* nikel-ring top
.subckt nikel_ring ref bias_en settle reg_en preset pfd_reset div_reset band2 band1 band0
+ trim5 trim4 trim3 trim2 trim1 trim0 div1 div0 clk_out clk_dll vref ibias_amp fb vdd vss

xbias bias_en ibias_amp ibias_pump vmid vpump vdd vss bias
xpfd ref fb pfd_reset up upb dn dnb vdd vss pfd
xpump up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 preset ibias_pump vmid vctrl vdd vss charge_pump
xfilter vctrl vdd vss loop_filter
xlimiter vctrl vmid vref ibias_pump vpump settle vdd vss limiter
xregulator vref reg_en ibias_amp vreg vdd vss regulator
xring vreg band2 band1 band0 ring vdd vss ring
xbuffer ring vreg clk_out clk_div clk_dll vdd vss output_buffer
xdivider clk_div div1 div0 div_reset fb vdd vss divider

* wire load on block-to-block nets
cw_ibias_amp ibias_amp vss {cwire}
cw_ibias_pump ibias_pump vss {cwire}
cw_vmid vmid vss {cwire}
cw_vpump vpump vss {cwire}
cw_fb fb vss {cwire}
cw_up up vss {cwire}
cw_upb upb vss {cwire}
cw_dn dn vss {cwire}
cw_dnb dnb vss {cwire}
cw_vctrl vctrl vss {cwire}
cw_vref vref vss {cwire}
cw_vreg vreg vss {cwire}
cw_ring ring vss {cwire}
cw_clk_div clk_div vss {cwire}
.ends nikel_ring
