.subckt clkbuf clk ck ckseq vdd vss
* INPUT STAGE
xinput_n clkb clk vss vss sg13_lv_nmos w=2u l=0.13u ng=2    ; small load on the 50 Ohm clock pin
xinput_p clkb clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4

* LATCH CLOCK DRIVER
xdrive_n ck clkb vss vss sg13_lv_nmos w=8u l=0.13u ng=8     ; seven latches and the spine, edges under 100 ps at ss_cold
xdrive_p ck clkb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=16

* SEQUENCER CLOCK
xseq_n ckseq clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; one bridge input
xseq_p ckseq clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* SPINE
xspine ck vss cparasitic c=50f                              ; estimated spine past seven channels, about 350 um
xwire_seq ckseq vss cparasitic c=3f                         ; short route to the sequencer
.ends
