* a made-up extracted channel for the carving tests
.subckt channel vinp vinm vrefp vrefm ck ibias tap tapb sig sigb loop loopb sense senseb follow followb d vdd vss
Xop_xlatch_tail_xlatch_xm xlatch_xm op xlatch_tail vss sg13_lv_nmos w=1.2e-06 l=0.5u ng=2
Xom_xlatch_tail_xlatch_xp xlatch_xp om xlatch_tail vss sg13_lv_nmos w=1.2e-06 l=0.5u ng=2
Xck_vss_xlatch_tail vss ck xlatch_tail vss sg13_lv_nmos w=2e-06 l=0.13u ng=2
Xxlatch_qb_d_vdd vdd xlatch_qb d vdd sg13_lv_pmos w=2e-06 l=0.13u ng=2
Xinp_om_xpre_ns om inp xpre_ns vss sg13_lv_nmos w=1.4e-05 l=2u ng=4
X0 net_1 net_2 vss rppd l=11.65u w=0.5u b=0
Rfloat0 net_1 0 1e15
Cw1 xlatch_xm xlatch_xp 2.5e-15
Cw2 cos xlatch_xm 1e-16
Cw3 op om 3e-15
Cw4 d vss 2e-15
Cw5 op xlatch_xp 3.6e-16
.ends
