.subckt hold a1out a2out cos ccm loop loopb vdd vss
* OFFSET HOLD
xgos_n a1out loop cos vss sg13_lv_nmos w=1u l=0.5u      ; 17 kOhm at ss_cold from 0.3 to 0.9 V
xgos_p a1out loopb cos vdd sg13_lv_pmos w=2u l=0.5u
xcos cos vss cap_cmim w=18.2u l=18.2u                   ; 0.5 pF

* COMMON-MODE HOLD
xgcm_n a2out loop ccm vss sg13_lv_nmos w=1u l=0.5u
xgcm_p a2out loopb ccm vdd sg13_lv_pmos w=2u l=0.5u
xccm ccm vss cap_cmim w=18.2u l=18.2u                   ; 0.5 pF
.ends
