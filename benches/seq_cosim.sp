culflash sequencer in d_cosim, en to ready
.include ../cells/seq.spice

* SUPPLY AND INPUTS
* en crosses mid-rail at 9.5 ns, 0.45 ns after a clock edge, so edge 1 of
* the count is the one at 13.05 ns.
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rclock clock_source clk 50
ven en_source 0 pulse(0 {vdd} 9.45n 100p 100p 1u 2u)
ren en_source en 50
vgrant grant 0 0
vrate rate 0 0

* SEQUENCER AND LOADS
xseq clk en grant rate cal_in cal_loop cal_sense ready vdd 0 seq
cready ready 0 10f
cin cal_in 0 10f
cloop cal_loop 0 10f
csense cal_sense 0 10f

.save v(en) v(ready)

.control
tran 10p 412n 0 20p
let half = vecmax(v(en)) / 2
meas tran ready_s trig v(en) val=$&half rise=1 targ v(ready) val=$&half rise=1
let ready_ns = ready_s * 1e9
echo "ready_ns = $&ready_ns"
rusage traniter trantime
.endc
.end
