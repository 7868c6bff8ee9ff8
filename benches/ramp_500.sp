culflash ramp at 500 MS/s, whole converter from enable with rate high
.include ../cells/seq.spice
.include ../cells/culflash.spice

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
vtop reft 0 0.9
vbot refb 0 0.7
rtop reft vreft 10
rbot refb vrefb 10

* CLOCK AND CONTROL
* rate is high from the start, so the sequencer reads it while en is low and doubles every
* count: ready rises at edge 182 instead of 94.
vclk clksrc 0 pulse(0 {vdd} 2n 100p 100p 0.9n 2n)
rclk clksrc clk 50
ven ensrc 0 pwl(0 0 5n 0 5.1n {vdd})
ren ensrc en 50
vgrant grant 0 0
vrate rate 0 {vdd}

* INPUT
* The ramp bench's input, 88 edges later: held at -200 mV up to the first valid sample, edge 182,
* then 2 mV a sample from 9 mV below every threshold to 9 mV above, and +200 mV from edge 253.
.func edge(n) {4n + n*2n}
vdiff diff 0 pwl(0 -0.2 {edge(182)} -0.2 {edge(183)} -0.159 {edge(192)} -0.141 {edge(193)} -0.109
+ {edge(202)} -0.091 {edge(203)} -0.059 {edge(212)} -0.041 {edge(213)} -0.009 {edge(222)} 0.009
+ {edge(223)} 0.041 {edge(232)} 0.059 {edge(233)} 0.091 {edge(242)} 0.109 {edge(243)} 0.141 {edge(252)} 0.159
+ {edge(253)} 0.2)
einp srcp 0 vol='0.8 + v(diff)/2'
einm srcm 0 vol='0.8 - v(diff)/2'
rinp srcp vinp 100
rinm srcm vinm 100

* CONVERTER AND LOADS
xdut vinp vinm vreft vrefb clk en grant rate d0 d1 d2 d3 d4 d5 d6 ready vdd 0 culflash
xload0 d0 l0 vdd 0 load_inverter
xload1 d1 l1 vdd 0 load_inverter
xload2 d2 l2 vdd 0 load_inverter
xload3 d3 l3 vdd 0 load_inverter
xload4 d4 l4 vdd 0 load_inverter
xload5 d5 l5 vdd 0 load_inverter
xload6 d6 l6 vdd 0 load_inverter
xloadr ready lr vdd 0 load_inverter

.subckt load_inverter in out vdd vss
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u
cwire in vss 10f
.ends

.save v(clk) v(vinp) v(vinm) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(ready) i(vsup)

.control
* As the ramp bench, from zero. The run ends half a cycle after edge 255, which reads the last sample.
tran 20p 515n 0 200p uic
meas tran idd avg i(vsup) from=368n to=514n
let idd_ma = -idd*1000
echo "idd_ma = $&idd_ma"
rusage traniter trantime

set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(clk) v(vinp) v(vinm) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(ready)
.endc
.end
