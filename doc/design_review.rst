Design review
=============

The plan was reviewed before any design work, by reading and hand calculation against the
requirements and the kit's process data. Findings R21 to R29 come from a second review, of
the drawn and extracted channel and of the revised plan for the model, the sequencer's
verification, the planted faults and CI's cost. Each finding was fixed in the plan, and the
table names the test or run in this repository that covers it. R26, R27 and R29 are faults
of the drawn channel that are not mended yet, and each stands in signoff/pending. R30 came
later, from a trip run at a crossing of the specification's ranges that no row held, and is
open as well. R31 came from a loop run at another such crossing and is mended. Figures from those runs are in the datasheet and in doc/notes/.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Ramp at tt: A1 and A2 parked on shared bias lines outside CAL push tens of µA into
       them and move the ±150 mV thresholds by 0.2 to 0.4 LSB in opposite directions.
     - Serious
     - Outside CAL, cal_sense makes A1 a follower of vaux and A2 a follower of the tail
       bias. vaux and vcm_ref are made in each channel.
     - ``benches/ramp.sp`` at tt prints ``vaux_change_mv`` for every channel and
       ``asymmetry_150_mv``. The ramp holds -200 mV through calibration.
   * - R2
     - Trip at ss_cold, channel +3: a short input pair is subthreshold with both pairs
       steered by 150 mV, and the latch offset refers to 5 to 27 mV.
     - Serious
     - Input pairs 2 µm long at about 0.2 V of overdrive, gain at least 8 at the ±150 mV
       thresholds at ss_cold.
     - ``benches/preamp.sp`` (``gain_ch0``, ``gain_ch6``) at three corners; ``benches/trip.sp``
       at ss_cold with mismatch.
   * - R3
     - Loops at every corner: the common-mode loop crosses beyond the output common-mode
       pole with about 20 degrees of margin.
     - Serious
     - Trim an eighth of each tail and degenerated, A2 degenerated, hold nodes preset. We
       also added a zero resistor under C_cm (doc/notes/cm-loop-doublet.md).
     - ``benches/loops.sp`` on channels -3, 0 and +3 at three corners (rows pm_offset_loop
       and pm_cm_loop); ``benches/preamp.sp`` prints both output poles.
   * - R4
     - ss_cold, 1.08 V: minimum-length gates are 100 to 300 kΩ near mid-rail, which puts a
       pole inside the offset loop and slows the preset.
     - Serious
     - Loop gates under 20 kΩ from 0.3 to 0.9 V and input gates under 2 kΩ from 0.65 to
       0.95 V at ss_cold, with longer devices.
     - ``benches/gates.sp`` at ss_cold; loops and ready at ss_cold.
   * - R5
     - End of start or refresh: ready rose on the edge where cal_in fell, so the first
       flagged code came from the taps.
     - Serious
     - ready rises one cycle after cal_in falls and falls on the edge where cal_in rises.
     - Bench ``seq_bench`` (Icarus, row sequencer_bench), which compares every output on
       every cycle with a model of the phase table; ramp and sine count only samples with
       ready high.
   * - R6
     - Ready at ss_cold: shared bias lines of several pF fed by a few µA settle 0.5 to
       1.5 µs after en.
     - Serious
     - The bias block sends each channel its own current, and each channel makes its gate
       voltages with local diodes.
     - ``benches/ready.sp`` at ss_cold with seven channels and the real bias;
       ``benches/startup.sp``.
   * - R7
     - The whole sign-off run: about 290 CPU minutes, past CI's time on a 2-core machine.
     - Serious
     - Ramp at 2 mV a sample, short trip ramps, each deck with its own maximum step and
       default options.
     - ``make timing`` records each bench's time at ss_cold in doc/bench_times.md.
   * - R8
     - A grant during start cut or stretched calibration, and a grant held high through
       reset counted as an edge.
     - Moderate
     - grant is ignored during start and refresh, and its stored level resets to 1.
     - Bench ``seq_bench`` sweeps a one-cycle grant over every start edge and every
       refresh edge, holds grant through reset, and adds seeded random grant and en
       patterns.
   * - R9
     - Sine at tt: refresh samples were counted and d was read at the input's own edge.
     - Moderate
     - Only samples with ready high count, the input at edge n pairs with d at edge n+1,
       and the refresh comes before the sine.
     - ``tests/test_measure.py`` (latency and refresh-window cases); ``benches/sine.sp``.
   * - R10
     - Gain 10 at 150 MHz into 80 to 125 fF needs about 1 mS, far more than 120 µA of tails
       gives, and the ladder was left out of the sigma budget.
     - Moderate
     - 240 µA of tails per channel, budgets with the real load, ladder term added.
     - ``benches/preamp.sp`` .ac with the real load at three corners; ``benches/trip.sp``.

Second round
------------

A second reading of the plan and the first cut's own runs gave R11 to R16, and one more
independent reading of the revised plan gave R17 to R20 and a revision of R15. Each case
below was checked against the first cut by the run or arithmetic named in its row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - Trip at ss_cold, 30 samples: 3.61 and 3.11 mV sigma on 28 samples. The loop nulls
       the preamplifier's output to A1's own input offset, and A1's degeneration turned
       every current mismatch behind its pair into 21.6 mV sigma of offset.
     - Serious
     - A1 undegenerated on one shared tail, input pair in weak inversion, folding sources
       and mirror at low gm/ID. The offset loop's crossover is set by gm6/gm1 of about a
       tenth and A1's current.
     - Bench ``a1_offset`` (30 samples at ss_cold, project row ``a1_offset``; DC gain
       row ``a1_gain``); bench ``trip`` at ss_cold.
   * - R12
     - A -200 mV input stepped to -110 mV just after an edge: with a 29 MHz differential
       pole at ss_cold, channel -3 still reads low at the next edge.
     - Serious
     - Differential pole at least 110 MHz at ss_cold with the real load, gain at least 8
       at the ±150 mV thresholds.
     - Bench ``step`` at every corner (project row ``step``, no wrong decision);
       ``benches/preamp.sp`` prints the differential pole.
   * - R13
     - A1 as a follower with its loop gate open rang with 56 to 83% overshoot, and no row
       measured the follower, the mode A1 is in during conversion.
     - Serious
     - Both followers stable with the loop gate open and closed, at least 55 degrees at
       every corner.
     - Bench ``followers`` (four project rows at every corner).
   * - R14
     - The ready bench's matched channels start at the balanced value, so settle_mv reads
       near zero however slow the loop is.
     - Serious
     - Settling is shown on channels with real offsets.
     - Bench ``trip`` prints each sample's settle_mv (project row ``trip_settle``, 30
       samples at ss_cold); bench ``ready`` shifts one input device of each channel by
       8 mV, with alternating signs, at every corner.
   * - R15
     - The first cut's CI took 220 CPU minutes and 34 minutes on 8 cores, and priced at its
       measured 18 to 20 CPU minutes a simulated microsecond the remaining parts would
       bring it near 280.
     - Serious
     - Shorter simulated times (fine ramp steps only near the thresholds, shorter sine,
       ready and trip runs) and each deck's own maximum step, each checked against the
       figure it changes.
     - ``make timing`` (doc/bench_times.md) and one timed ``.ci/run``, in the README.
   * - R16
     - The MCU grants 500 cycles after ready, but the watchdog had already started a
       refresh at 500 cycles after the loop opened, so the grant fell inside it.
     - Moderate
     - The watchdog refresh starts 510 cycles after the loop opens.
     - Bench ``seq_bench`` with a grant 500 cycles after ready, which must start the
       refresh.
   * - R17
     - An undegenerated A1 with a 1.2 µA tail slews a discharged C_os for about 250 ns,
       past the preset.
     - Serious
     - A1's tail is raised while it follows. While the loop gate is closed, half of A1's
       follow degeneration is shorted and its output load is switched off, so the preset
       ends within the preset phase.
     - Bench ``followers`` prints the preset time; benches ``ready`` and ``trip`` start
       from zero at every corner of their rows.
   * - R18
     - A faster preamplifier lowers its output common-mode resistance, so the first cut's
       trim and A2 would cross at 1.9 to 3.8 MHz.
     - Serious
     - A2 and the trim sized again from the new common-mode gain and pole, crossing at
       6.6 MHz or more at the slowest corner and at 0.4 of the pole or less at the fastest.
     - ``benches/preamp.sp`` (common-mode pole, gain from C_cm to op) and bench ``loops``
       at three corners.
   * - R19
     - A1's follow selector at vaux was 100 to 300 kΩ at ss_cold, a pole inside the
       follower's loop.
     - Serious
     - Selectors of A1 and A2 under 20 kΩ from 0.3 to 0.9 V at ss_cold.
     - Bench ``gates`` sweeps both amplifiers' selectors; bench ``followers``.
   * - R20
     - With ±8 mV sweeps in turn, the second trip came 1.84 µs after the first, not 2 µs.
     - Moderate
     - The shift is taken between a sweep from the first valid sample after CAL falls
       and one whose trip lies at least 2.04 µs later.
     - Bench ``hold`` prints the interval it measured; its measurement's test plants a
       linear drift over 2.04 µs.
   * - R21
     - The clean-clone run of the drawn channel took 53 minutes and 324 CPU minutes on
       8 cores, against 174 to 196 for the same benches a day before. With the model,
       ramp_500, the flow and the faults it would need about 210 minutes on 2 cores.
     - Serious
     - Cost is counted in ngspice's transient iterations, which do not depend on the
       machine, by bench and by class beside CPU minutes. New benches are priced before
       they land and paid for by cuts: the trapezoidal rule on the trip bench, a 200 ps
       maximum step on ramp, sine and ramp_500, and a sine of 32 samples at 250/64 MHz.
     - Every transient deck prints its iterations. ``make iterations`` sums them from the
       run folders into ``doc/iterations.md``. The clean-clone run's iterations, CPU
       minutes and wall time are in the README.
   * - R22
     - At tt the extracted converter lies within about 2.5 mV of the ideal thresholds, so a
       model that returned 50j mV would meet the 3 mV agreement row. The error lies in the
       layout, which the schematic's block decks cannot see.
     - Serious
     - Every systematic term comes from the netlist that the comparison simulates. The
       latch deck runs the drawn latch carved from the extracted channel, and C_os, vaux
       and op - om are probed by net name in the comparison run. The equation has a vaux
       term. A project row holds the gap to 1 mV, and the bench prints the transistors'
       gap from the ideal thresholds beside it.
     - Bench ``model`` at tt, rows model_agreement and model_agreement_project.
       ``tests/test_model_levels.py`` runs the model with every measured term zeroed
       against the transistor levels recorded from that bench and checks that it fails
       the 1 mV row.
   * - R23
     - A slip in a block that the model reads moves model and transistors together, so
       the agreement row does not catch it, and a fault in a drawn cell's schematic alone
       leaves the simulated extraction unchanged.
     - Serious
     - Project rows on the model's trip-point sigma at ±150 mV, 30 samples at ss_cold and
       ff_hot from its block decks. The circuit fault is planted in schematic and layout
       together and built with the GDS.
     - Bench ``model``, rows model_trip_sigma_p150 and model_trip_sigma_m150. The fault
       latch_pair_short, the StrongARM's input pair at minimum length, fails the +150 mV row
       at ff_hot with 2.68 mV in the clean-clone run of c1ed46d.
   * - R24
     - By device area A1's offset would be 1 to 2 mV sigma against the 3.03 mV that the
       kit's mismatch gives, and no run gave the offset before calibration.
     - Moderate
     - Each block's offset comes from seeded mismatch runs of the model's own block decks
       at the corner. The offset before calibration is a transistor run of channels +3
       and -3 with the hold nodes left at their preset.
     - Row model_a1_sigma at ss_cold. ``make offset`` writes ``doc/offset.md``, and the
       datasheet gives both offsets beside the model's.
   * - R25
     - At rate high the converter clocks the sequencer at 2 ns, and a flow closed at 4 ns
       leaves that mode untimed.
     - Moderate
     - The sequencer's flow runs at a 2 ns clock, at the slow and fast corners with a 5%
       derate.
     - Bench ``seq_flow`` (``flow/seq.sh``), rows sequencer_setup, sequencer_hold and
       sequencer_routing.
   * - R26
     - After a full-scale step the latch decides too late at ss_cold on the extracted
       channel, 3 wrong decisions of 18.
     - Serious, open
     - Bound the preamplifier's swing in overdrive, or give the latch a pair that decides
       at 0.43 V, and draw the latch with less wiring on its own nodes. Not done yet.
     - Row step at every corner. Pending as ``culflash:spec:step``.
   * - R27
     - Without mismatch the extracted channel +3 trips 2.5 to 4.8 mV below its threshold
       at tt and ff_hot, and each channel's vaux moves 7 to 25 mV over the ramp.
     - Moderate, open
     - The model names the cause of the offset. The drawn latch has -25 mV of offset at tt
       from its clock wiring (``doc/notes/drawn-latch-offset.md``). The latch is not
       redrawn and vaux is not buffered yet.
     - Bench ``model`` at tt prints each channel's terms. Pending as
       transition-asymmetry and vaux-stability.
   * - R28
     - The trip rows ran their mismatch at ss_cold, but the preamplifier has least gain at
       the ±150 mV thresholds at ff_hot (6.17 against 8.07), where the extracted channel's
       trip sigma is 1.85 and 1.80 mV against 1.38 and 1.23 mV.
     - Serious
     - The trip rows run their 30 samples at ss_cold and at ff_hot. The settling row keeps
       the ss_cold samples.
     - Bench ``trip``, rows trip_sigma_p150 and trip_sigma_m150 at both corners.
   * - R29
     - At ff_hot the preamplifier's gain at the ±150 mV thresholds is 6.17 against 8.07 at
       ss_cold, and the extracted trip sigma there is 1.85 mV.
     - Serious, open
     - A gain of at least 8 at every corner, or a latch with less offset. Not done yet.
     - Rows trip_sigma_p150 and trip_sigma_m150 at ff_hot. Pending with the rows of R30.
   * - R30
     - With ff devices at 1.08 V and 85 °C the preamplifier's gain falls to 3.5 and the
       extracted trip sigma to 4.15 mV.
     - Serious, open
     - Three attempts missed. Not mended.
     - Rows trip_sigma_p150_fast_low_supply and trip_sigma_m150_fast_low_supply, pending.
   * - R31
     - At 1.32 V and -40 °C the offset loop crosses over at 20.9 MHz and has 53.4° of
       margin with ff devices.
     - Moderate
     - A1's PMOS cascodes at 2/0.4 µm raise its folding pole.
     - Rows pm_offset_loop_cold_high_supply and pm_cm_loop_cold_high_supply.
