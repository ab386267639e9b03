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
     - Trim bench (``step_8_mv``, ``step_15_mv``, ``step_1_mv``). Logic bench check ``R2_nearest_code``: offsets at 0.45, 0.55 and 0.95 steps of both signs on every slice, then offsets up to 15 steps, must each end at the nearest code.
   * - R3
     - Fifteen slices kick the ladder together, and the signal gates behind the mux are kicked differently from the tap gates, so the trim-mode null differs from the normal-mode threshold.
     - high
     - A 1 mV kickback budget, the ladder sized from its slowest mode, and the kick reduced at the comparator and made alike on both pairs.
     - Kickback bench (``mode_shift`` and ``mode_error`` at every corner): the whole quantizer trimmed by its own logic without mismatch, slices 1, 8 and 15 bisected in normal mode. Model bench (``model_agreement`` at tt), whose block runs have no shared kick.
   * - R4
     - At ss_cold a transmission gate barely conducts, and a gate large enough to conduct loads the input lines so that a four-code step does not settle in the reset half cycle.
     - high
     - A settling budget of 1 mV at the next rising edge with at most 1 pF a line, inputs fed through 100 ohm, and a seeded random walk with steps of up to four codes as the conversion sequence.
     - Conversion bench (``input_settling`` at tt and ss_cold).
   * - R5
     - The plan's own bench table summed to more than its 200 core-minute cap.
     - high
     - Each bench is costed by devices, simulated time and runs.
     - The first whole run's CPU time per bench, recorded in the README.
   * - R6
     - In trim mode the signal and tap pairs share their nodes, so injected bench noise cancels and every vote is unanimous.
     - medium
     - The trim bench runs without injected noise and says so. The vote under noise is shown on the model.
     - Trim bench note. Logic bench checks ``R6_vote_error`` and ``R6_vote_bias``, with 1.0272 mV rms of decision noise at slices 1 and 15 (model seed 1). The vote error is the root sum of squares of the sign vote's spread and centre, from the share of searches that find sign 0 at 41 offsets within 2.5 mV of the vote's noiseless threshold, 200 searches each. It must stay within 0.5 mV at both slices. The bias is the mean, over 800 searches whose offsets are spread evenly from -3 to +3 steps, of the trimmed threshold found with noise less the one that the same search finds without noise, and must stay within 0.15 mV. The rms of the same differences (``R6_search_spread``) misses 0.5 mV and is a listed miss.
   * - R7
     - When trim_en falls the slices take the fuse code, so a bench with static fuse sources measures a trimmed slice at code zero.
     - medium
     - The trim bench reads the found codes, writes them to the fuse sources and then drops trim_en, as the tester does.
     - Trim bench (``found_code_k`` beside ``fused_code_k``). Logic bench checks ``R7_found_code``, ``R7_readout``, ``R7_fused_code`` and ``R7_trimmed_threshold``: a pattern with slice 1 at +1, slice 15 at -14 and every other slice at a code of its own is found, read out bit for bit, written back as fuse codes, and holds each slice within 0.1 mV of its trimmed threshold in normal mode. Check ``fuse_passthrough`` passes fourteen fuse patterns with trim_start low.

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
     - A whole-quantizer trim run at each corner without mismatch, whose normal-mode thresholds at slices 1, 8 and 15 must stay within the 1 mV kickback budget of the trim bench's figures at the same codes. The trim bench holds slices 1, 8 and 15.
     - Kickback bench (``mode_shift``), at every corner in CI.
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

First cut
---------

The first cut converted at typical, and a review of its runs at every corner found eight
cases. Their figures are from a clean-clone CI run of the first cut and from runs at one
corner made for the review.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The gain from the input to dip - din when the latch takes over is 1.19 V/V at slice 8 and 0.99 V/V at slice 15 (tt), so the latch's offset reaches the input almost unreduced and the untrimmed offset sigma is 9.9 mV against the 5 mV budget.
     - high
     - A cross-coupled PMOS pair on dip and din regenerates them during integration, and the second stage holds off until they are lower, for a gain of at least 3 at slice 8 and 2.5 at slices 1 and 15.
     - Noise bench (``gain_centre`` and ``gain_outer`` at every corner, -40 and 85 C). Trim bench (``offset_sigma_8``, ``offset_sigma_1``, ``offset_sigma_15``, 20 samples at every corner).
   * - V2
     - At ss_cold the full code reaches 22.3 to 22.9 mV against an untrimmed offset of 11.0 mV rms, so about one die in three has a slice that no code nulls.
     - high
     - The locked trim rows run 20 samples at every corner, and the reach must be at least four sigma of the untrimmed offset.
     - Trim bench (``trim_range`` and ``trim_cover`` at every corner, and the offset sigma rows above).
   * - V3
     - The noise bench integrated the first stage's current noise alone, leaving out the reset noise sampled on dip and din (0.67 to 0.81 mV referred to the input at tt) and the latch.
     - high
     - The bench adds the reset and latch terms, each referred to the input by the gain of the same run, in rss with the integration term, and prints each part.
     - Noise bench (``noise`` at every corner and temperature, with ``noise_integration``, ``noise_reset`` and ``noise_latch`` printed per slice).
   * - V4
     - Slice 15 of sample 6, trimmed to code 0, moved 14.1 mV at 1.08 V and -40 C, so the slice's own offset drifted with supply and temperature, and drift was sampled at tt alone.
     - high
     - The first-stage gain of V1, held at every corner, and drift sampled at every corner.
     - Trim bench (``drift``, 20 samples at every corner).
   * - V5
     - At ss_cold the code settled 0.91 to 0.96 ns after the clock pin, about 50 ps before the falling clock resets the comparator, and the post read a late decision as a wrong level.
     - high
     - A 0.75 ns target at ss_cold for the comparator, and a post that reads each level at a fixed time after the pin's edge and tells a late decision from a wrong one.
     - Delay bench (``delay`` at every corner and temperature, ``late_decisions`` printed). The drawn slice's own delay row in ``signoff/slice.toml``.
   * - V6
     - After trim, slice 8 sat 1.25 to 1.5 mV from its ideal threshold in 9 of 10 tt samples, whatever its code.
     - medium
     - The cause was the comparator's memory of its last decision together with the probe order. Every probe now follows a fixed opposite decision, and the memory (threshold after a 1 against after a 0) is printed.
     - Trim bench (``threshold_error`` and ``memory_k_mv`` at slices 1, 8 and 15).
   * - V7
     - The comparator and trim array schematics carried estimated wire loads, which an extracted slice would count twice and which fail LVS as ideal elements.
     - medium
     - The estimates sit on the slice's nodes in the slice's SPICE level, and the drawn slice replaces them.
     - LVS of the drawn slice in ``signoff/slice.toml``.
   * - V8
     - At code 0 without mismatch slice 15 tripped between 269.4 and 280.3 mV over the corners and temperatures, up to 10.6 mV inside +280 mV, because the quad's kick reached the tap pair on the ladder and the signal pair behind the mux through different impedances.
     - high
     - The tap pair passes through its own always-on copy of the mux's boosted switch, so both pairs are kicked through the same impedance.
     - Kickback bench (``outer_threshold`` at every corner, -40 and 85 C) and the delay bench (``threshold_outer``).
   * - V9
     - The trim bench gives each slice its own input pair; at the whole quantizer's shared inputs the error after the search read 4.625 mV.
     - high
     - Kick dummies widened to 1.35 um.
     - Whole-trim bench (``threshold_error_whole``).
