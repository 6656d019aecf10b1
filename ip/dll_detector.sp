* Strobe DLL phase detector
.subckt dll_detector clk data early vdd vss

* Sample data on the rising clock edge
* A true single-phase flip-flop. Its nodes are dynamic for half a period, which is at most 250 ps here.
* 4 fins at minimum L keep clock to output near 15 ps at tt. Each internal node carries 1 fF of layout
* wiring, more than the default wire, because the flip-flop's nodes are otherwise only a few gates.
Nfa1 first_pull data vdd vdd pmos_rvt l=20n nfin=4
Nfa2 first clk first_pull vdd pmos_rvt l=20n nfin=4
Nfa3 first data vss vss nmos_rvt l=20n nfin=4
Nfb1 second clk vdd vdd pmos_rvt l=20n nfin=4
Nfb2 second first second_stack vss nmos_rvt l=20n nfin=4
Nfb3 second_stack clk vss vss nmos_rvt l=20n nfin=4
Nfc1 early_b second vdd vdd pmos_rvt l=20n nfin=4
Nfc2 early_b clk third_stack vss nmos_rvt l=20n nfin=4
Nfc3 third_stack second vss vss nmos_rvt l=20n nfin=4

* Slow the data input
* The flip-flop samples a few ps after the clock's edge, so the line settled about 5 ps long. The clock
* reaches 16 fins and the data 8; 32 more fins on the data delay it by about that lag.
Nbalancen balance data vss vss nmos_rvt l=20n nfin=16
Nbalancep balance data vdd vdd pmos_rvt l=20n nfin=16

* Drive the pump and the logic
Nqn early early_b vss vss nmos_rvt l=20n nfin=4
Nqp early early_b vdd vdd pmos_rvt l=20n nfin=4

cw_first first vss 1f
cw_first_pull first_pull vss 1f
cw_second second vss 1f
cw_second_stack second_stack vss 1f
cw_third_stack third_stack vss 1f
cw_early_b early_b vss 1f
cw_balance balance vss 1f
.ends dll_detector
