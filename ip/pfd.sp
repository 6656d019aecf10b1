* Phase-frequency detector
.subckt pfd ref fb reset up upb dn dnb vdd vss

* ref flip-flop
* up_armed (low) and up_latch_b (high) float while the clock idles. At ss and
* 125 C leakage parks them 0.17 V and 0.12 V off their rails, which is harmless.
* 3 fins at minimum L keep the reset loop near 32 ps
Nup_arm_p1 up_pull ref vdd vdd pmos_rvt l=20n nfin=3
Nup_arm_p2 up_armed clear up_pull vdd pmos_rvt l=20n nfin=3
Nup_arm_n1 up_armed clear vss vss nmos_rvt l=20n nfin=3
Nup_set_n3 up_latch_b up_armed up_stack vss nmos_rvt l=20n nfin=3
Nup_set_n2 up_stack ref vss vss nmos_rvt l=20n nfin=3
Nup_set_p3 up_latch_b up_armed vdd vdd pmos_rvt l=20n nfin=3

* fb flip-flop
Ndn_arm_p1 dn_pull fb vdd vdd pmos_rvt l=20n nfin=3
Ndn_arm_p2 dn_armed clear dn_pull vdd pmos_rvt l=20n nfin=3
Ndn_arm_n1 dn_armed clear vss vss nmos_rvt l=20n nfin=3
Ndn_set_n3 dn_latch_b dn_armed dn_stack vss nmos_rvt l=20n nfin=3
Ndn_set_n2 dn_stack fb vss vss nmos_rvt l=20n nfin=3
Ndn_set_p3 dn_latch_b dn_armed vdd vdd pmos_rvt l=20n nfin=3

* up and upb drivers
* up comes from one slow inverter (2x L) so that it lands with upb, which
* comes through two fast ones
Nup_out_n up up_latch_b vss vss nmos_rvt l=40n nfin=2
Nup_out_p up up_latch_b vdd vdd pmos_rvt l=40n nfin=2
* 3:2 n:p balances the upb rise and fall skew
Nup_q_n up_q up_latch_b vss vss nmos_rvt l=20n nfin=3
Nup_q_p up_q up_latch_b vdd vdd pmos_rvt l=20n nfin=2
Nupb_out_n upb up_q vss vss nmos_rvt l=20n nfin=3
Nupb_out_p upb up_q vdd vdd pmos_rvt l=20n nfin=3

* dn and dnb drivers
Ndn_out_n dn dn_latch_b vss vss nmos_rvt l=40n nfin=2
Ndn_out_p dn dn_latch_b vdd vdd pmos_rvt l=40n nfin=2
Ndn_q_n dn_q dn_latch_b vss vss nmos_rvt l=20n nfin=3
Ndn_q_p dn_q dn_latch_b vdd vdd pmos_rvt l=20n nfin=2
Ndnb_out_n dnb dn_q vss vss nmos_rvt l=20n nfin=3
Ndnb_out_p dnb dn_q vdd vdd pmos_rvt l=20n nfin=3

* clear gate
* 2 fins trims the reset pulse to 32 ps at tt
Nclear_n1 clear_b up_q clear_stack vss nmos_rvt l=20n nfin=2
Nclear_n2 clear_stack dn_q vss vss nmos_rvt l=20n nfin=2
Nclear_n3 clear_b reset vss vss nmos_rvt l=20n nfin=2
Nclear_p1 clear_pull up_q vdd vdd pmos_rvt l=20n nfin=2
Nclear_p2 clear_pull dn_q vdd vdd pmos_rvt l=20n nfin=2
Nclear_p3 clear_b reset clear_pull vdd pmos_rvt l=20n nfin=2

* clear driver for four gates
Nclear_inv_n clear clear_b vss vss nmos_rvt l=20n nfin=3
Nclear_inv_p clear clear_b vdd vdd pmos_rvt l=20n nfin=3

* wire load
cw_up_pull up_pull vss {cwire}
cw_up_armed up_armed vss {cwire}
cw_up_stack up_stack vss {cwire}
cw_up_latch_b up_latch_b vss {cwire}
cw_up_q up_q vss {cwire}
cw_dn_pull dn_pull vss {cwire}
cw_dn_armed dn_armed vss {cwire}
cw_dn_stack dn_stack vss {cwire}
cw_dn_latch_b dn_latch_b vss {cwire}
cw_dn_q dn_q vss {cwire}
cw_clear_stack clear_stack vss {cwire}
cw_clear_pull clear_pull vss {cwire}
cw_clear_b clear_b vss {cwire}
cw_clear clear vss {cwire}
.ends pfd
