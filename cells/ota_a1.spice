.subckt ota_a1 op om vaux out fb sense senseb follow followb vbn vdd vss
* INPUT SELECTORS
* Outside calibration A1 follows vaux, so its output sits beside C_os and draws no current.
xsp_n inp sense om vss sg13_lv_nmos w=0.5u l=0.5u        ; gate load only, resistance unimportant
xsp_p inp senseb om vdd sg13_lv_pmos w=1u l=0.5u
xsm_n inm sense op vss sg13_lv_nmos w=0.5u l=0.5u
xsm_p inm senseb op vdd sg13_lv_pmos w=1u l=0.5u
xfp_n inp follow vaux vss sg13_lv_nmos w=0.5u l=0.5u
xfp_p inp followb vaux vdd sg13_lv_pmos w=1u l=0.5u
xfm_n inm follow fb vss sg13_lv_nmos w=0.5u l=0.5u
xfm_p inm followb fb vdd sg13_lv_pmos w=1u l=0.5u

* DEGENERATED INPUT PAIR
xi1 f1 inp s1 vss sg13_lv_nmos w=2u l=2u                ; long for headroom at 0.55 vdd
xi2 f2 inm s2 vss sg13_lv_nmos w=2u l=2u
xt1 s1 vbn vss vss sg13_lv_nmos w=1.6u l=2u             ; 8 uA each
xt2 s2 vbn vss vss sg13_lv_nmos w=1.6u l=2u
xrdeg s1 s2 vss rhigh w=0.5u l=46u                      ; 150 kOhm sets gm near 9 uS at every corner
* The follower shorts the degeneration, so the preset slews on the whole tail current.
xbypass s1 follow s2 vss sg13_lv_nmos w=1u l=0.13u

* FOLDING SOURCES
xp1 f1 vbpa vdd vdd sg13_lv_pmos w=16u l=2u ng=4        ; 16 uA at low overdrive for output swing
xp2 f2 vbpa vdd vdd sg13_lv_pmos w=16u l=2u ng=4

* CASCODES
xpc1 x1 vbpc f1 vdd sg13_lv_pmos w=8u l=1u ng=2
xpc2 out vbpc f2 vdd sg13_lv_pmos w=8u l=1u ng=2
xnc1 x1 vbnc y1 vss sg13_lv_nmos w=8u l=2u ng=2         ; long for output resistance
xnc2 out vbnc y2 vss sg13_lv_nmos w=8u l=2u ng=2
xn1 y1 x1 vss vss sg13_lv_nmos w=4u l=2u
xn2 y2 x1 vss vss sg13_lv_nmos w=4u l=2u

* LOCAL BIAS
xba vbpa vbpa vdd vdd sg13_lv_pmos w=16u l=2u ng=4      ; replica of the folding sources
xban vbpa vbn vss vss sg13_lv_nmos w=3.2u l=2u          ; 16 uA
xbp vbpc vbpc vdd vdd sg13_lv_pmos w=0.8u l=2u          ; a tenth of the cascode W/L leaves 0.2 V on the sources
xbpn vbpc vbn vss vss sg13_lv_nmos w=0.8u l=2u
xbn vbnc vbnc vss vss sg13_lv_nmos w=0.4u l=2u          ; narrow diode lifts the mirror drains to 0.25 V
xbnp vbnc vbpa vdd vdd sg13_lv_pmos w=4u l=2u

xwout out vss cparasitic c=3f
.ends
