Design review
=============

The plan was reviewed before any design work, by reading and hand calculation against the
requirements and the kit's process data. Each finding below was fixed in the plan, and the
table names the test or run in this repository that covers it. Figures from those runs are
in the README and in doc/notes/.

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
     - ``tests/test_seq.py`` (Icarus); ramp and sine count only samples with ready high.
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
     - ``tests/test_seq.py`` sweeps a one-cycle grant over every start edge, holds grant
       through reset, and checks a grant inside a refresh.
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
