Design review
=============

The plan was reviewed before any circuit was designed, and again for the benches, by
working concrete cases through it. Each finding below has a failing case, the fix that the
design follows and the test or run that covers it. A test marked pending is not built yet
and stands in the pending list.

Plan
----

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 50 ohm sources into a 1600 ohm ladder leave 301 mV at the ladder, so slice 15 trips at 263.5 mV and the search cannot see it.
     - high
     - The reference is defined at the pins. The bench sources sit behind 5 ohm and are set for 0.86 and 0.54 V at the pins at tt. The trim bench holds the whole ladder and measures against (k - 8) x 40 mV at the macro input.
     - Ladder bench (``ladder.span_error_mv`` at every corner) and the trim bench (``ladder_span_mv``, ``threshold_15_mv``).
   * - R2
     - A search that keeps a bit while the sign holds stops a whole step below the offset, and the outer step is larger.
     - high
     - Half a unit on the side opposite the sign while trim_en is high, so the search keeps the nearest code. Each input pair keeps most of its transconductance at +-280 mV.
     - Trim bench (``step_8_mv``, ``step_15_mv``, ``step_1_mv``). The logic bench on the model with offsets at 0.45, 0.55 and 0.95 steps is pending.
   * - R3
     - Fifteen slices kick the ladder together, and the signal gates behind the mux are kicked differently from the tap gates, so the trim-mode null differs from the normal-mode threshold.
     - high
     - A 1 mV kickback budget, the ladder sized from its slowest mode, and the kick reduced at the comparator and made alike on both pairs.
     - ``make kickback`` (slices 1, 8 and 15 of the whole quantizer after trim), run by hand at tt: the outer slices are at least 1.6 and 2.1 mV beyond half a step, over the budget, and stand in the pending list. The model agreement row is pending.
   * - R4
     - At ss_cold a transmission gate barely conducts, and a gate large enough to conduct loads the input lines so that a four-code step does not settle in the reset half cycle.
     - high
     - A settling budget of 1 mV at the next rising edge with at most 1 pF a line, inputs fed through 100 ohm, and a seeded random walk with steps of up to four codes as the conversion sequence.
     - Conversion bench (``input_error_mv``) at tt in CI. ``make conversion-ss-cold``, run once by hand, read 7.8 mV, and the item stands in the pending list.
   * - R5
     - The plan's own bench table summed to more than its 200 core-minute cap.
     - high
     - Each bench is costed by devices, simulated time and runs.
     - The first whole run's CPU time per bench, recorded in the README.
   * - R6
     - In trim mode the signal and tap pairs share their nodes, so injected bench noise cancels and every vote is unanimous.
     - medium
     - The trim bench runs without injected noise and says so. The vote under noise is shown on the model.
     - Trim bench note. The logic bench on the model is pending.
   * - R7
     - When trim_en falls the slices take the fuse code, so a bench with static fuse sources measures a trimmed slice at code zero.
     - medium
     - The trim bench reads the found codes, writes them to the fuse sources and then drops trim_en, as the tester does.
     - Trim bench (``found_code_k`` beside ``fused_code_k``). The serial readout bench is pending.

Benches
-------

A second reading of the plan found five cases in the verification itself.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Thresholds bisected in a fixed window of +-8 mV are clipped to its edge, so drift, range and cover can pass when missed.
     - high
     - Every bisection widens its window until the two ends give opposite decisions, and fails after six widenings.
     - Unit tests of the bisection (thresholds above and below the window, a reversed decision). Trim and delay benches.
   * - B2
     - The trim bench holds two slices, so the kick of the other thirteen on the ladder is missing from the threshold error and drift.
     - high
     - A whole-quantizer trim run at each corner without mismatch, whose difference from the two-slice run is added to the reported error and drift.
     - Pending. ``make kickback`` measures the whole quantizer at tt by hand.
   * - B3
     - At trim codes of +-15 the threshold has moved by about 30 mV, so 10 mV from the ideal threshold is no defined overdrive.
     - high
     - The delay bench bisects each slice's threshold at each code first and then applies 10 mV beyond it in both directions.
     - Delay bench.
   * - B4
     - Both NOR outputs switch and one is a gate later, so a delay taken on the first output to switch reads short.
     - medium
     - The delay is taken to the later 50 % crossing of d and db, in both directions of decision.
     - Unit tests of the delay measure with either output later. Delay bench.
   * - B5
     - A repeated decision at small overdrive lifts both comparator outputs together, and the losing one can disturb the held latch output.
     - medium
     - The delay bench repeats decisions of both polarities at 10 mV and counts every cycle where d or db strays by more than a fifth of the supply.
     - Delay bench (``hold_violations``, a row of the project's own).
