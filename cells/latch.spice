.subckt latch inp inm clk d vdd vss
* INPUT PAIR AND TAIL
xinput_p xm inp tail vss sg13_lv_nmos w=1.2u l=0.5u ng=1   ; long L for 0.38 V threshold at ss_cold, 0.24 V overdrive at 0.62 V
xinput_m xp inm tail vss sg13_lv_nmos w=1.2u l=0.5u ng=1   ; 0.6 um2 for 7 mV pair sigma, about 4 fF on the preamp
xtail tail clk vss vss sg13_lv_nmos w=2u l=0.13u ng=2      ; integration current for 1 ns decisions at ss_cold

* REGENERATION
xlatch_nm outm outp xm vss sg13_lv_nmos w=1u l=0.2u ng=1   ; longer than minimum for matching behind the pair
xlatch_np outp outm xp vss sg13_lv_nmos w=1u l=0.2u ng=1
xlatch_pm outm outp vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1
xlatch_pp outp outm vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1

* PRECHARGE WHILE CLK IS LOW
xprecharge_om outm clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; well within the 2 ns low phase at ss_cold
xprecharge_op outp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xprecharge_xm xm clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1    ; precharges the pair drains so no memory is left
xprecharge_xp xp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* ISOLATION
* Two equal inverters on each side keep the SR latch off the StrongARM outputs. A NAND input
* loaded them directly with a gate charge that depended on the held state, which gave over 10 mV
* of hysteresis.
xisolate_m1_n set outm vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; light, equal load on both outputs
xisolate_m1_p set outm vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xisolate_p1_n reset outp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xisolate_p1_p reset outp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xisolate_m2_n set_n set vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1   ; drives one NAND input
xisolate_m2_p set_n set vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xisolate_p2_n reset_n reset vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xisolate_p2_p reset_n reset vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* SR LATCH
xnand_q_pa q set_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnand_q_pb q qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnand_q_na q set_n q_stack vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnand_q_nb q_stack qb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnand_qb_pa qb reset_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnand_qb_pb qb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnand_qb_na qb reset_n qb_stack vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnand_qb_nb qb_stack q vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* OUTPUT BUFFER
xbuffer_n d qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1        ; 10 fF and a minimum inverter
xbuffer_p d qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

xwire_d d vss cparasitic c=2f                                ; route to the channel's output pin
.ends
