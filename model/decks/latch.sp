* SUPPLY AND CLOCK
* One rising edge a run, 100 ps after the start, through the clock buffer as in the latch bench.
vsup vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 100p 100p 100p 1.9n 4n)
rclock clock_source clk 50
xclkbuf clk ck ckseq vdd 0 clkbuf
cseq ckseq 0 2f

* PREAMPLIFIER-LIKE SOURCES
* Each input is the search value plus the history step, which holds until 2.5 ns, between the
* first edge and the second. A deck read at the first edge sets the step to zero.
* Each side is 15 kOhm and 70 fF, the preamplifier's output at tt. Half the differential output
* resistance at channel +3's calibrated point is 15.0 kOhm, and 70 fF with the latch's own 4 fF
* puts the pole at the 142 MHz that the preamp bench measured on the channel in conversion.
vcommon common 0 {0.6*vdd}

* The latches are the drawn one, with its wiring, that the runner carves from the extracted
* channel. Its layout gives it an offset of about -25 mV without mismatch, which the schematic
* latch lacks, so the search spans +-80 mV.

* CHANNELS
* Channel k is j = k - 3, each with its own differential source.
vdiff0 search0 0 0
vhistory0 diff0 search0 pwl(0 {history} 2.4n {history} 2.5n 0)
esource_p0 source_p0 common diff0 0 0.5
esource_m0 source_m0 common diff0 0 -0.5
rsource_p0 source_p0 inp0 15k
rsource_m0 source_m0 inm0 15k
csource_p0 inp0 0 70f
csource_m0 inm0 0 70f
xlatch0 inp0 inm0 ck d0 vdd 0 latch_drawn
cload0 d0 0 10f

vdiff1 search1 0 0
vhistory1 diff1 search1 pwl(0 {history} 2.4n {history} 2.5n 0)
esource_p1 source_p1 common diff1 0 0.5
esource_m1 source_m1 common diff1 0 -0.5
rsource_p1 source_p1 inp1 15k
rsource_m1 source_m1 inm1 15k
csource_p1 inp1 0 70f
csource_m1 inm1 0 70f
xlatch1 inp1 inm1 ck d1 vdd 0 latch_drawn
cload1 d1 0 10f

vdiff2 search2 0 0
vhistory2 diff2 search2 pwl(0 {history} 2.4n {history} 2.5n 0)
esource_p2 source_p2 common diff2 0 0.5
esource_m2 source_m2 common diff2 0 -0.5
rsource_p2 source_p2 inp2 15k
rsource_m2 source_m2 inm2 15k
csource_p2 inp2 0 70f
csource_m2 inm2 0 70f
xlatch2 inp2 inm2 ck d2 vdd 0 latch_drawn
cload2 d2 0 10f

vdiff3 search3 0 0
vhistory3 diff3 search3 pwl(0 {history} 2.4n {history} 2.5n 0)
esource_p3 source_p3 common diff3 0 0.5
esource_m3 source_m3 common diff3 0 -0.5
rsource_p3 source_p3 inp3 15k
rsource_m3 source_m3 inm3 15k
csource_p3 inp3 0 70f
csource_m3 inm3 0 70f
xlatch3 inp3 inm3 ck d3 vdd 0 latch_drawn
cload3 d3 0 10f

vdiff4 search4 0 0
vhistory4 diff4 search4 pwl(0 {history} 2.4n {history} 2.5n 0)
esource_p4 source_p4 common diff4 0 0.5
esource_m4 source_m4 common diff4 0 -0.5
rsource_p4 source_p4 inp4 15k
rsource_m4 source_m4 inm4 15k
csource_p4 inp4 0 70f
csource_m4 inm4 0 70f
xlatch4 inp4 inm4 ck d4 vdd 0 latch_drawn
cload4 d4 0 10f

vdiff5 search5 0 0
vhistory5 diff5 search5 pwl(0 {history} 2.4n {history} 2.5n 0)
esource_p5 source_p5 common diff5 0 0.5
esource_m5 source_m5 common diff5 0 -0.5
rsource_p5 source_p5 inp5 15k
rsource_m5 source_m5 inm5 15k
csource_p5 inp5 0 70f
csource_m5 inm5 0 70f
xlatch5 inp5 inm5 ck d5 vdd 0 latch_drawn
cload5 d5 0 10f

vdiff6 search6 0 0
vhistory6 diff6 search6 pwl(0 {history} 2.4n {history} 2.5n 0)
esource_p6 source_p6 common diff6 0 0.5
esource_m6 source_m6 common diff6 0 -0.5
rsource_p6 source_p6 inp6 15k
rsource_m6 source_m6 inm6 15k
csource_p6 inp6 0 70f
csource_m6 inm6 0 70f
xlatch6 inp6 inm6 ck d6 vdd 0 latch_drawn
cload6 d6 0 10f
.save v(vdd) v(xlatch0.outp) v(xlatch0.outm) v(xlatch1.outp) v(xlatch1.outm) v(xlatch2.outp) v(xlatch2.outm) v(xlatch3.outp) v(xlatch3.outm) v(xlatch4.outp) v(xlatch4.outm) v(xlatch5.outp) v(xlatch5.outm) v(xlatch6.outp) v(xlatch6.outm)

.control
* Vectors made before the first analysis belong to the constant plot and outlast every analysis.
let low = 0*vector(7) - 0.08
let high = 0*vector(7) + 0.08
let above = 0*vector(7)
let below = 0*vector(7)
let stopped = 0*vector(7)
let silent = 0

* The decision depends on the time step in the first few hundred picoseconds after the edge.
* A 25 ps step with trtol 1 stayed within 0.08 mV of a 5 ps step on one mismatch sample at each
* corner, in about half the transient iterations of a 10 ps step.
option trtol=1

* BISECTION
* outp above outm means the input lies above the latch's offset. Twelve halvings of 160 mV leave
* 39 uV. The StrongARM is read at 1.8 ns, 1.5 ns after the edge reaches it at ss_cold and
* before the clock falls. A latch that has fired but whose outputs have not split by a
* hundredth of the supply by then is metastable, so its input sits on its offset and its
* search stops there. A matched latch does this at once, at 0 mV. A latch that has not fired
* at all, or that decides only one way, is an error.
repeat 12
  foreach k 0 1 2 3 4 5 6
    alter vdiff{$k} dc = (low[$k] + high[$k])/2
  end
  tran 25p $&read_at 0 25p
  let last = length(v(vdd)) - 1
  let supply = v(vdd)
  foreach k 0 1 2 3 4 5 6
    let split = v(xlatch{$k}.outp) - v(xlatch{$k}.outm)
    let level = (v(xlatch{$k}.outp) + v(xlatch{$k}.outm))/2
    let middle = (low[$k] + high[$k])/2
    if split[last] > 0.01*supply[last]
      let high[$k] = middle
      let above[$k] = above[$k] + 1
    else
      if split[last] < -0.01*supply[last]
        let low[$k] = middle
        let below[$k] = below[$k] + 1
      else
        if level[last] > 0.8*supply[last]
          let silent = silent + 1
        end
        let stopped[$k] = 1
        let low[$k] = middle
        let high[$k] = middle
      end
    end
  end
end

let one_sided = 0
let metastable = 0
foreach k 0 1 2 3 4 5 6
  let value = 500*(low[$k] + high[$k])
  echo "latch_offset_ch{$k}_mv = $&value"
  if stopped[$k] = 1
    let metastable = metastable + 1
  else
    if above[$k] = 0
      let one_sided = one_sided + 1
    end
    if below[$k] = 0
      let one_sided = one_sided + 1
    end
  end
end
echo "metastable = $&metastable"
echo "silent = $&silent"
echo "one_sided = $&one_sided"
rusage traniter trantime
.endc
