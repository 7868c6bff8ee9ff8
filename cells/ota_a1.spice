.subckt ota_a1 op om vaux out fb sense senseb follow followb loop loopb vbn vdd vss
* INPUT SELECTORS
* The follow selector's resistance with the input capacitance is a pole inside the follower's
* loop, so every selector is sized as the loop gates.
xsp_n inp sense om vss sg13_lv_nmos w=1u l=0.5u          ; under 20 kOhm from 0.3 to 0.9 V at ss_cold
xsp_p inp senseb om vdd sg13_lv_pmos w=2u l=0.5u
xsm_n inm sense op vss sg13_lv_nmos w=1u l=0.5u
xsm_p inm senseb op vdd sg13_lv_pmos w=2u l=0.5u
xfp_n inp follow vaux vss sg13_lv_nmos w=1u l=0.5u
xfp_p inp followb vaux vdd sg13_lv_pmos w=2u l=0.5u
xfm_n inm follow fb vss sg13_lv_nmos w=1u l=0.5u
xfm_p inm followb fb vdd sg13_lv_pmos w=2u l=0.5u

* INPUT PAIR
xi1 d1 inp s1 vss sg13_lv_nmos w=6u l=1u ng=2            ; weak inversion, 1.5 mV threshold sigma each
xi2 d2 inm s2 vss sg13_lv_nmos w=6u l=1u ng=2
xic1 f1 vbic d1 vss sg13_lv_nmos w=8u l=0.5u             ; cascode, the input drains alone would cap the gain near 60 dB
xic2 f2 vbic d2 vss sg13_lv_nmos w=8u l=0.5u

* SENSE TAIL
* One tail reaches both sources through equal switches, so the pair is undegenerated.
xts t vbn vss vss sg13_lv_nmos w=1.1u l=2u               ; 2.9 uA and 43 uS at ss_cold, where the bias block gives least, for the offset loop's crossover
xss1 s1 sense t vss sg13_lv_nmos w=2u l=0.13u            ; a few kOhm, far below 1/gm of the pair
xss2 s2 sense t vss sg13_lv_nmos w=2u l=0.13u

* FOLLOW TAILS
* While A1 follows, split tails of 10 uA slew C_os in the preset. The resistor between the
* sources holds the follower's transconductance near 30 uS, so that it is stable with the loop
* gate open. It is polysilicon because rhigh halves from ss_cold to ff_hot.
xtf1 s1 vbn tf1 vss sg13_lv_nmos w=2.2u l=2u             ; 10 uA at tt
xtf2 s2 vbn tf2 vss sg13_lv_nmos w=2.2u l=2u
xsf1 tf1 follow vss vss sg13_lv_nmos w=1u l=0.13u
xsf2 tf2 follow vss vss sg13_lv_nmos w=1u l=0.13u
xrdeg1 s1 sm vss rppd w=0.5u l=25u                       ; 28 kOhm in all at ss_cold, 24 kOhm at ff_hot
xrdeg2 sm s2 vss rppd w=0.5u l=25u
* In the preset the loop gate ties C_os to the output, which holds the follower stable at twice
* the transconductance, so half the resistor is shorted and the preset slews faster.
xdegsw s1 loop sm vss sg13_lv_nmos w=2u l=0.13u          ; under a tenth of the half resistor

* FOLDING SOURCES
xp1 f1 vbp vdd vdd sg13_lv_pmos w=16u l=4u ng=2           ; 4 uA at tt, wide enough to stay saturated at ff_hot
xp2 f2 vbp vdd vdd sg13_lv_pmos w=16u l=4u ng=2
* The follow sources copy the follow tails, so the cascodes keep their current in either mode.
* They are switched at their drains and their gate bias stays on, because a gate parked at vdd
* took some 40 ns to come down, starving the folding nodes each time A1 began to follow.
xpf1 pf1 vbpf vdd vdd sg13_lv_pmos w=20u l=1u ng=2       ; wide, for headroom at the follow current
xpf2 pf2 vbpf vdd vdd sg13_lv_pmos w=20u l=1u ng=2
xspf1 f1 followb pf1 vdd sg13_lv_pmos w=2u l=0.13u       ; 20 mV at 10 uA
xspf2 f2 followb pf2 vdd sg13_lv_pmos w=2u l=0.13u

* CASCODES AND MIRROR
xpc1 x1 vbpc f1 vdd sg13_lv_pmos w=2u l=0.4u             ; short, for the folding pole at -40 C and 1.32 V
xpc2 out vbpc f2 vdd sg13_lv_pmos w=2u l=0.4u
xnc1 x1 vbnc y1 vss sg13_lv_nmos w=2u l=2u               ; short, the mirror pole sits in the follower's loop
xnc2 out vbnc y2 vss sg13_lv_nmos w=2u l=2u
xn1 y1 x1 vss vss sg13_lv_nmos w=1u l=2u                 ; 1.6 uA at tt, a third of the input gm
xn2 y2 x1 vss vss sg13_lv_nmos w=1u l=2u

* LOAD
* Holds the follower's crossover between 19 and 29 MHz with the loop gate open. While the loop
* gate is closed C_os loads the output instead, so the load is switched off and its plate is
* kept at vaux, ready for the run.
xcl load vss cap_cmim w=11.5u l=11.5u                    ; 0.2 pF
xgl_n out loopb load vss sg13_lv_nmos w=1u l=0.5u        ; loop-gate size, under 20 kOhm at ss_cold
xgl_p out loop load vdd sg13_lv_pmos w=2u l=0.5u
xkeep_n load loop vaux vss sg13_lv_nmos w=1u l=0.5u
xkeep_p load loopb vaux vdd sg13_lv_pmos w=2u l=0.5u
xwout out vss cparasitic c=3f

* LOCAL BIAS
xbp vbp vbp vdd vdd sg13_lv_pmos w=16u l=4u ng=2          ; replica of the folding sources
xbpn vbp vbn vss vss sg13_lv_nmos w=0.85u l=2u
xbpf vbpf vbpf vdd vdd sg13_lv_pmos w=10u l=1u           ; half of a follow source
xbpfn vbpf vbn sbf vss sg13_lv_nmos w=1.1u l=2u          ; half of a follow tail, on in every mode
xsbf sbf vdd vss vss sg13_lv_nmos w=1u l=0.13u           ; replica of the tail switch
* The input cascodes sit a resistor's drop below vdd, which tracks the input common mode at
* 0.6 vdd closely enough to keep both the pair and its cascodes saturated at every corner.
xrbi vdd vbic vss rhigh w=0.5u l=27u                     ; 0.18 V at ss_cold to 0.26 V at ff_hot
xbin vbic vbn vss vss sg13_lv_nmos w=0.5u l=2u           ; 2.7 uA at tt
* Each other cascode gate comes from a diode over a device in triode whose gate shares it, so
* the folding sources and the mirror keep their saturation voltage at every corner.
xbt rc vbpc rt vdd sg13_lv_pmos w=1u l=1.5u              ; in triode
xrbt vdd rt vss rhigh w=0.5u l=6u                        ; falls with temperature as the triode drop rises
xbc vbpc vbpc rc vdd sg13_lv_pmos w=2u l=0.4u            ; replica of the PMOS cascodes
xbcn vbpc vbn vss vss sg13_lv_nmos w=0.5u l=2u           ; 2.5 uA at tt
* While A1 follows, more current in the bias branch lowers the folding nodes, so the follow
* sources have the headroom for their larger current.
xbcf vbpc vbn sbc vss sg13_lv_nmos w=0.5u l=2u
xsbc sbc follow vss vss sg13_lv_nmos w=1u l=0.13u
xbnp vbnc vbp vdd vdd sg13_lv_pmos w=14u l=4u ng=2        ; 3.9 uA at tt
xbn vbnc vbnc rn vss sg13_lv_nmos w=2u l=2u              ; replica of the NMOS cascodes
xbm rn vbnc rm vss sg13_lv_nmos w=1u l=2.5u              ; in triode
xrbm rm vss vss rhigh w=0.5u l=6u                        ; falls with temperature as the triode drop rises
.ends
