culflash latch decision, kickback and current at 250 MHz
.include channel_parts.inc

* SUPPLIES
vsup vdd 0 {vdd}
vlatch vdd_latch 0 {vdd}

* CLOCK THROUGH CLKBUF
vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rclock clock_source clk 50
xclkbuf clk ck ckseq vdd 0 clkbuf
cseq ckseq 0 2f

* PREAMP-LIKE SOURCE
* The differential source alternates between +26 and -26 mV 1 ns after each rising clock edge.
* Through 30 kOhm and 100 fF it reaches 0.4 of that by the next edge, so the latch decides on
* about 10 mV (printed as vin_mv).
.param step=26m common=0.66
vsignal signal 0 pulse({-step} {step} 2.2n 100p 100p 3.9n 8n)
einput_p source_p 0 vol='{common} + v(signal)/2'
einput_m source_m 0 vol='{common} - v(signal)/2'
rinput_p source_p inp 30k
rinput_m source_m inm 30k
cinput_p inp 0 100f
cinput_m inm 0 100f

* Replica network with no latch, so that the difference is the latch's kickback alone. Its
* extra 4 fF stands for the latch's input capacitance.
rreplica_p source_p replica_p 30k
rreplica_m source_m replica_m 30k
creplica_p replica_p 0 104f
creplica_m replica_m 0 104f

* LATCH UNDER TEST
xdut inp inm ck d vdd_latch 0 latch
cload d 0 10f
xload_n load d 0 0 sg13_lv_nmos w=0.15u l=0.13u
xload_p load d vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* SIX MORE LATCHES ON THE CLOCK
vquiet_p quiet_source_p 0 0.665
vquiet_m quiet_source_m 0 0.655
rquiet_p quiet_source_p quiet_p 5k
rquiet_m quiet_source_m quiet_m 5k
cquiet_p quiet_p 0 100f
cquiet_m quiet_m 0 100f
xlatch1 quiet_p quiet_m ck d1 vdd 0 latch
xlatch2 quiet_p quiet_m ck d2 vdd 0 latch
xlatch3 quiet_p quiet_m ck d3 vdd 0 latch
xlatch4 quiet_p quiet_m ck d4 vdd 0 latch
xlatch5 quiet_p quiet_m ck d5 vdd 0 latch
xlatch6 quiet_p quiet_m ck d6 vdd 0 latch
cd1 d1 0 10f
cd2 d2 0 10f
cd3 d3 0 10f
cd4 d4 0 10f
cd5 d5 0 10f
cd6 d6 0 10f

.save v(vdd) v(ck) v(d) v(inp) v(inm) v(replica_p) v(replica_m) i(vlatch)

.control
tran 5p 62n 0 10p

* LEVELS
meas tran supply find v(vdd) at=1n
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply
let vdiff = v(inp) - v(inm)
let kick = abs(vdiff - (v(replica_p) - v(replica_m)))

* CLOCK EDGE AT THE LATCHES
meas tran ck_rise trig v(ck) val=$&low rise=4 targ v(ck) val=$&high rise=4
meas tran ck_fall trig v(ck) val=$&high fall=4 targ v(ck) val=$&low fall=4

* DECISIONS FROM THE FOURTH EDGE ON
let resolve = 0
let errors = 0
let vin = 1
let k = 4
while k le 14
  meas tran edge when v(ck)=$&half rise=$&k
  meas tran vin_edge find vdiff at=$&edge
  let sample_time = edge + 3n
  meas tran decision find v(d) at=$&sample_time
  meas tran crossing when v(d)=$&half cross=1 td=$&edge
  let delay = crossing - edge
  if delay gt 3n
    let delay = 3n
  end
  if delay gt resolve
    let resolve = delay
  end
  if vin_edge gt 0
    if decision lt half
      let errors = errors + 1
    end
  else
    if decision gt half
      let errors = errors + 1
    end
  end
  if abs(vin_edge) lt vin
    let vin = abs(vin_edge)
  end
  let k = k + 1
end

* SUPPLY CURRENT OVER TEN CYCLES
meas tran idd avg i(vlatch) from=20n to=60n
meas tran kick_peak max kick from=16n to=60n

let resolve_ps = resolve * 1e12
let idd_ua = -idd * 1e6
let kick_mv = kick_peak * 1e3
let vin_mv = vin * 1e3
let ck_edge_ps = max(ck_rise, ck_fall) * 1e12
echo "resolve_ps = $&resolve_ps"
echo "errors = $&errors"
echo "idd_ua = $&idd_ua"
echo "kick_mv = $&kick_mv"
echo "vin_mv = $&vin_mv"
echo "ck_edge_ps = $&ck_edge_ps"
rusage traniter trantime
.endc
.end
