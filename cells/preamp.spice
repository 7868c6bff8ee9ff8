.subckt preamp inp inm refp refm op om cos vaux ccm vbn vbp vdd vss
* SIGNAL PAIR
xm1 om inp ns vss sg13_lv_nmos w=14u l=2u ng=4     ; 2 um for drain resistance and a low threshold, narrow for the least drain load
xm2 op inm ns vss sg13_lv_nmos w=14u l=2u ng=4     ; wide enough that the tail stays out of triode at ff_hot

* REFERENCE PAIR
xm1r op refp nr vss sg13_lv_nmos w=14u l=2u ng=4   ; equal to the signal pair, outputs crossed
xm2r om refm nr vss sg13_lv_nmos w=14u l=2u ng=4

* AUXILIARY PAIR
* Split tails and a resistor between the sources keep gm6 near a tenth of the signal pair's
* transconductance at the threshold, linear over C_os within vaux +-150 mV.
xm6 om cos na6 vss sg13_lv_nmos w=5u l=2u          ; sources at 0.16 V or more at ss_cold with C_os 150 mV below vaux
xm7 op vaux na7 vss sg13_lv_nmos w=5u l=2u
xrdeg_aux na6 na7 vss rppd w=0.5u l=19u            ; 10 kOhm
xma6 na6 vbn vss vss sg13_lv_nmos w=1.25u l=1u     ; 6 uA each, correction range of 14 mV at the input
xma7 na7 vbn vss vss sg13_lv_nmos w=1.25u l=1u

* LOADS
* The current sources carry almost all of the tail current, so the outputs sit at vcm_ref with
* 0.43 V across the loads at ss_cold. The resistors set the gain with the drain resistance of
* the pairs and loads, and give the common-mode loop a defined output resistance.
xm3 op vbp vdd vdd sg13_lv_pmos w=27.2u l=1u ng=8  ; 170 uA, 8.5 times the load replica, saturated down to 0.3 V
xm4 om vbp vdd vdd sg13_lv_pmos w=27.2u l=1u ng=8
xrl3 op vdd vss rppd w=0.5u l=233u                 ; 120 kOhm for a gain of 8 at ss_cold
xrl4 om vdd vss rppd w=0.5u l=233u

* TAILS
xms ns vbn vss vss sg13_lv_nmos w=32u l=1u ng=16   ; 160 uA, eight times the tail replica
xmr nr vbn vss vss sg13_lv_nmos w=32u l=1u ng=16

* TRIM
* The trim devices and the tail mirrors together match the loads. The degeneration keeps the
* gain from C_cm to the output common mode within a factor of three over the corners.
xmts ns ccm ds vss sg13_lv_nmos w=24u l=2u ng=12   ; 5 to 25 uA over the corners at the calibrated C_cm
xmtr nr ccm dr vss sg13_lv_nmos w=24u l=2u ng=12
xrds ds vss vss rppd w=0.5u l=5.6u                 ; 3 kOhm
xrdr dr vss vss rppd w=0.5u l=5.6u

* WIRES
xwop op vss cparasitic c=8f                        ; route to latch, A1 and A2
xwom om vss cparasitic c=8f
xwns ns vss cparasitic c=3f
xwnr nr vss cparasitic c=3f
.ends
