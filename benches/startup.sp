culflash bias start-up from en

* SUPPLY AND ENABLE
vsup vdd 0 {vdd}
ven en_source 0 pulse(0 {vdd} 10n 100p 100p 1u 2u)
ren en_source en 50

* BIAS WITH SEVEN CHANNEL DIODES
xdut en vdd 0 ib0 ib1 ib2 ib3 ib4 ib5 ib6 bias
vmeasure ib0 diode0 0
xd0 diode0 diode0 0 0 sg13_lv_nmos w=8u l=2u ng=2
xd1 ib1 ib1 0 0 sg13_lv_nmos w=8u l=2u ng=2
xd2 ib2 ib2 0 0 sg13_lv_nmos w=8u l=2u ng=2
xd3 ib3 ib3 0 0 sg13_lv_nmos w=8u l=2u ng=2
xd4 ib4 ib4 0 0 sg13_lv_nmos w=8u l=2u ng=2
xd5 ib5 ib5 0 0 sg13_lv_nmos w=8u l=2u ng=2
xd6 ib6 ib6 0 0 sg13_lv_nmos w=8u l=2u ng=2
cw0 diode0 0 50f
cw1 ib1 0 50f
cw2 ib2 0 50f
cw3 ib3 0 50f
cw4 ib4 0 50f
cw5 ib5 0 50f
cw6 ib6 0 50f

.option method=gear
.save v(en) i(vmeasure) i(vsup)

.control
tran 50p 400n 0 200p

* OFF CURRENT AND SETTLED REFERENCE
meas tran idd_off avg i(vsup) from=5n to=9n
meas tran iref find i(vmeasure) at=400n
let idd_off_ua = -idd_off * 1e6
let iref_ua = iref * 1e6
echo "iref_ua = $&iref_ua"
echo "idd_off_ua = $&idd_off_ua"

* WAVEFORM FOR start_ns
set wr_singlescale
set wr_vecnames
let ibias = i(vmeasure)
wrdata startup.txt v(en) ibias
rusage traniter trantime
.endc
.end
