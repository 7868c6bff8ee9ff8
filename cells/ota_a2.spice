.subckt ota_a2 op vcm vbias out fb sense senseb follow followb vbn vdd vss
* INPUT SELECTORS
* Outside calibration A2 follows the tail bias, so its output sits beside C_cm. The selectors
* are sized as the loop gates, because the follow selector's resistance with the input
* capacitance is a pole inside the follower's loop.
xsp_n inp sense op vss sg13_lv_nmos w=1u l=0.5u          ; under 20 kOhm from 0.3 to 0.9 V at ss_cold
xsp_p inp senseb op vdd sg13_lv_pmos w=2u l=0.5u
xsm_n inm sense vcm vss sg13_lv_nmos w=1u l=0.5u
xsm_p inm senseb vcm vdd sg13_lv_pmos w=2u l=0.5u
xfp_n inp follow vbias vss sg13_lv_nmos w=1u l=0.5u
xfp_p inp followb vbias vdd sg13_lv_pmos w=2u l=0.5u
xfm_n inm follow fb vss sg13_lv_nmos w=1u l=0.5u
xfm_p inm followb fb vdd sg13_lv_pmos w=2u l=0.5u

* DEGENERATED INPUT PAIR
xi1 x1 inp s1 vss sg13_lv_nmos w=1u l=1u                 ; small, its gate loads op
xi2 out inm s2 vss sg13_lv_nmos w=1u l=1u
xt1 s1 vbn vss vss sg13_lv_nmos w=1u l=2u               ; 5 uA each, 10 uA for slewing
xt2 s2 vbn vss vss sg13_lv_nmos w=1u l=2u
xrdeg s1 s2 vss rhigh w=0.5u l=48u                      ; 130 kOhm, about 6 uS at tt, least at ss_cold where the trim path has most gain
* The follower shorts the degeneration, so the preset slews on the whole tail current.
xbypass s1 follow s2 vss sg13_lv_nmos w=1u l=0.13u

* MIRROR LOAD
xp1 x1 x1 vdd vdd sg13_lv_pmos w=2u l=2u
xp2 out x1 vdd vdd sg13_lv_pmos w=2u l=2u

xwout out vss cparasitic c=3f
.ends
