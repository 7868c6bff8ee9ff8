.subckt ladder vreft vrefb t1 t2 t3 t4 t5 t6 t7 vss
* SEGMENTS
* Each segment is about 400 Ohm, so the middle tap sees 800 Ohm at tt and under 900 Ohm at wcs.
* Kit mismatch per segment: rsh 1.5 %um / sqrt(2.5 x 3.5) = 0.51 %, w 0.01 / sqrt(3.5) / 2.5 = 0.21 %,
* l 0.01 / sqrt(2.5) / 3.5 = 0.18 %, so 0.58 % in all. The worst tap pair is t6 and t2, where
* sigma = 0.2 V / 16 x sqrt(8) x 0.58 % = 0.21 mV. The pairs t7, t1 and t5, t3 give 0.18 mV.
xr0 vrefb t1 vss rppd w=2.5u l=3.5u                    ; area for 0.58 % matching, see above
xr1 t1 t2 vss rppd w=2.5u l=3.5u
xr2 t2 t3 vss rppd w=2.5u l=3.5u
xr3 t3 t4 vss rppd w=2.5u l=3.5u
xr4 t4 t5 vss rppd w=2.5u l=3.5u
xr5 t5 t6 vss rppd w=2.5u l=3.5u
xr6 t6 t7 vss rppd w=2.5u l=3.5u
xr7 t7 vreft vss rppd w=2.5u l=3.5u

* WIRE LOADS
xw1 t1 vss cparasitic c=20f                            ; tap route across the channel array
xw2 t2 vss cparasitic c=20f
xw3 t3 vss cparasitic c=20f
xw4 t4 vss cparasitic c=20f
xw5 t5 vss cparasitic c=20f
xw6 t6 vss cparasitic c=20f
xw7 t7 vss cparasitic c=20f
.ends
