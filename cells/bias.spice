.subckt bias en vdd vss ib0 ib1 ib2 ib3 ib4 ib5 ib6
* ENABLE
xinvn disable en vss vss sg13_lv_nmos w=0.5u l=0.13u      ; static inverter driving three gates
xinvp disable en vdd vdd sg13_lv_pmos w=1u l=0.13u
xoffp pgate en vdd vdd sg13_lv_pmos w=1u l=0.13u          ; en low parks every PMOS gate at vdd
xoffn ngate disable vss vss sg13_lv_nmos w=1u l=0.13u     ; en low parks the NMOS gates at vss

* CONSTANT-GM CORE
xp1 ngate pgate vdd vdd sg13_lv_pmos w=12u l=0.8u ng=6    ; half of each output mirror
xp2 pgate pgate vdd vdd sg13_lv_pmos w=12u l=0.8u ng=6    ; diode of the mirror line, 20 uA for its speed
xn1 ngate ngate vss vss sg13_lv_nmos w=2u l=2u            ; long channel for its low threshold at ss_cold
xn2 pgate ngate nsource vss sg13_lv_nmos w=8u l=2u ng=4   ; four times xn1
xrs nsource vss vss rppd w=1u l=31u                       ; sets gm of xn1 and so 20 uA in each branch at tt

* START-UP
* kick is high only while the core carries almost no current. Its device pulls pgate to vss, so
* every PMOS turns on at once, and xksense ends the kick when ngate rises.
xkup kick disable vdd vdd sg13_lv_pmos w=0.15u l=2u       ; weak pull-up, loses to xksense once the core runs
xksense kick ngate vss vss sg13_lv_nmos w=1u l=2u         ; half of xn1, so the start-up lets go late in the rise
xkoff kick disable vss vss sg13_lv_nmos w=0.5u l=0.13u    ; holds the start-up off while en is low
xkick pgate kick vss vss sg13_lv_nmos w=1u l=0.13u        ; pulls pgate down with full gate drive

* OUTPUT MIRRORS
xo0 ib0 pgate vdd vdd sg13_lv_pmos w=24u l=0.8u ng=12    ; 40 uA, l=0.8u for 0.75 V compliance at ss_cold
xo1 ib1 pgate vdd vdd sg13_lv_pmos w=24u l=0.8u ng=12
xo2 ib2 pgate vdd vdd sg13_lv_pmos w=24u l=0.8u ng=12
xo3 ib3 pgate vdd vdd sg13_lv_pmos w=24u l=0.8u ng=12
xo4 ib4 pgate vdd vdd sg13_lv_pmos w=24u l=0.8u ng=12
xo5 ib5 pgate vdd vdd sg13_lv_pmos w=24u l=0.8u ng=12
xo6 ib6 pgate vdd vdd sg13_lv_pmos w=24u l=0.8u ng=12

* WIRE LOADS
xwpgate pgate vss cparasitic c=20f                        ; mirror line along the seven outputs
xwngate ngate vss cparasitic c=4f
.ends
