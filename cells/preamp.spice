.subckt preamp inp inm refp refm op om cos vaux ccm vbn vbp vdd vss
* SIGNAL PAIR
xm1 om inp ns vss sg13_lv_nmos w=16u l=2u ng=4     ; long for 0.27 V threshold at ss_cold, gain 10 at 150 mV steering
xm2 op inm ns vss sg13_lv_nmos w=16u l=2u ng=4

* REFERENCE PAIR
xm1r op refp nr vss sg13_lv_nmos w=16u l=2u ng=4   ; equal to the signal pair, outputs crossed
xm2r om refm nr vss sg13_lv_nmos w=16u l=2u ng=4

* AUXILIARY PAIR
xm6 om cos na vss sg13_lv_nmos w=6u l=3u ng=2      ; gm6 about a fifth of gm1, range of 25 mV at the input
xm7 op vaux na vss sg13_lv_nmos w=6u l=3u ng=2

* LOADS
xm3 op vbp vdd vdd sg13_lv_pmos w=48u l=2u ng=10   ; 100 uA at low overdrive for 0.4 V of headroom at ss_cold
xm4 om vbp vdd vdd sg13_lv_pmos w=48u l=2u ng=10

* TAILS
xms ns vbn vss vss sg13_lv_nmos w=16u l=2u ng=8    ; 80 uA, twice the local diode
xmr nr vbn vss vss sg13_lv_nmos w=16u l=2u ng=8
xma na vbn vss vss sg13_lv_nmos w=4u l=2u ng=2     ; 20 uA for the auxiliary pair

* TRIM
* The trim devices carry about an eighth of each tail and are degenerated, so C_cm moves the
* output common mode by little and the common-mode loop keeps its crossover below the pole.
xmts ns ccm ds vss sg13_lv_nmos w=8u l=2u ng=4     ; about 14 uA with C_cm at the tail bias
xmtr nr ccm dr vss sg13_lv_nmos w=8u l=2u ng=4
xrds ds vss vss rppd w=0.5u l=15.2u                ; 8 kOhm, a third of the trim gm
xrdr dr vss vss rppd w=0.5u l=15.2u

* WIRES
xwop op vss cparasitic c=8f                        ; route to latch, A1 and A2
xwom om vss cparasitic c=8f
xwns ns vss cparasitic c=3f
xwnr nr vss cparasitic c=3f
.ends
