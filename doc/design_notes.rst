Design notes
============

Each note records a design failure met while building the macro, with its cause and the
fix taken. Figures name the deck and corner that made them. Development decks are not
kept in the repository, and their figures were not rerun after the fix unless a project
bench is named.

Comparator
----------

Charge sharing at the clock edge
   In an early drain-switched first stage, the charge on the quad's drain nodes dropped dip
   by 0.7 V when the switches closed, the outputs hung at mid-rail and the first decision
   was wrong. About 40 fF on dip and din (the second stage's M18 and M19 gates and the trim
   array) now makes the sharing a small common-mode step.

Latch hysteresis
   The Miller capacitance of the latch load depends on its state, which gave 4.2 mV of
   hysteresis. Wider and longer M18 and M19 (6 um at 0.3 um) hold the outputs low until dip
   has integrated longer, and left about 1 mV (development threshold deck, tt). The trim and
   delay benches bisect with whatever decision came before each probe, so their thresholds
   carry up to about half of this.

Kickback through the mux
   With a source-switched tail, kick through the 1 kohm mux shifted slice 15 by more than
   60 mV. Drain switches keep the quad's channels formed through reset (+39 mV), and four
   dummy devices driven from clkb through about 1 kohm of rppd cancel most of the rest.
   Driven directly, the dummies were early and left +6.3 mV. Dummy drive resistances of
   0.7, 1, 1.4 and 2 kohm left -0.3, -4.3, -6.2 and -8.4 mV, and 1 kohm gave the smallest
   spread between normal and trim mode over the corners (0.11, 0.20 and 0.37 mV at tt,
   ss_cold and ff_hot, one slice behind its own mux). With the fifteen slices emulated on
   one signal line the spread was 1.9 mV at tt, over the 1 mV allowed. The whole quantizer,
   trimmed by its logic at tt without mismatch (``make kickback``), then read normal-mode
   thresholds 3.3 mV above the ideal at slice 1, 0.6 mV at slice 8 and 3.3 mV below it at
   slice 15, which is at least 1.6, 0.2 and 2.1 mV beyond half a step of each slice's found
   code. This was measured before the tap pair got its own switch copies (below) and has
   not been repeated since.

Quad in triode
   A narrow drain switch left the quad in triode. The kick was smaller, but the noise rose
   to 1.9 mV. The switch is 6 um wide.

Slow regeneration at ss_cold
   A shorter, faster quad let dip and din collapse before the latch had regenerated, and
   the ss_cold delay grew to 0.57 to 0.66 ns. The latch tail is 8 um and the latch PMOS
   stronger.

No gain before the latch took over
   The first cut's first stage gave 1.0 V/V at slice 8 and 0.8 to 1.1 V/V at the outer
   slices from the input to dip - din when the first latch output reached a quarter of the
   supply (development slice deck, tt). Its quad runs at about 0.35 V overdrive for the
   outer slices' linearity, so gm/I_D is near 4 and a plain fall of dip and din cannot
   reach a gain of 3. A cross-coupled PMOS pair on dip and din (M20, M21), after the
   improved double-tail comparator of Babayan-Mashhadi and Lotfi (IEEE Trans. VLSI Systems
   22(2), 2014), now regenerates dip - din once both have fallen a threshold below vdd, and
   M18 and M19 hold the latch off until dip and din are lower. The noise bench reads 5.3
   and 4.1 V/V (slice 8, worse outer slice) at ss_cold and -40 C, 5.1 and 4.4 at ss_cold
   and 85 C, 12.5 and 12.4 at tt and -40 C, 42.6 and 29.8 at tt and 85 C, and 73 and 53 at
   ff_hot and -40 C (``signoff sim ... noise``). At ff_hot and 85 C the first stage has
   latched before the take-over and the figure, about 300, is a large-signal ratio.

Feedback current after the decision
   With the pair's sources on vdd, the side held high kept drawing its quad's current
   through its feedback device until clk fell: three slices drew 910 uA against 449 uA for
   the first cut (development slice deck, tt). A PMOS (M22) now cuts the pair's common
   source as soon as either latch output has risen, through skewed inverters and a NAND.
   Cutting each device by its own latch output instead let the side that had fallen
   recharge the other, and the comparator oscillated within the cycle. The cut saves about
   a tenth of the increase, because most of the extra current flows through the pair while
   it regenerates.
   A faster cut (M24 and M26 at 0.6 um, M27 and M28 at 1.5 um, M29 and M30 at 1.2 um) took
   slice 8's current through M22 from 87.7 to 73.4 uA but raised the reset devices' from
   60.2 to 69.9 uA, because the side held high then falls all the way and must be
   restored, and the slice drew 256.7 against 257.0 uA (development copy of the conversion
   deck on the first drawing of the slice, tt, first 20 cycles). The cut logic keeps its
   sizes.

Incomplete reset at ss_cold
   With the feedback pair's drains on dip and din, the 1 um reset PMOS left din 15 mV short
   of vdd at ss_cold and -40 C, the next decision followed the last one and the memory
   reached 22 to 49 mV (development slice deck). The reset devices are 2 um in two fingers.

Cross-coupled NMOS instead of PMOS
   A StrongARM-like pair of cross-coupled NMOS between the drain switches and dip and din
   pushed the quad into triode and, without the PMOS pair, gave 1.0 V/V; with both pairs
   the common mode hung near 0.6 V, the delay from the clock grew from 0.45 to 0.55 ns and
   the memory to 5 to 9 mV at tt (development slice deck). It was dropped.

Offset of the feedback pair
   A 2 mV step on one gate moved slice 8's threshold by 1.8 mV for a quad device, 2.8 mV
   for a feedback device, 1.1 mV for M18 and 0.8 mV for M14, and by nothing measurable for
   the reset devices, drain switches and latch NMOS (development slice deck, tt, with the
   feedback pair at 8 um). The feedback pair regenerates with more transconductance than
   the quad has, so its mismatch outweighs the quad's, and with the pair at 8 um the
   untrimmed sigma was 7.7, 8.7 and 8.8 mV at slices 1, 8 and 15 (12 fixed-seed samples,
   tt), against 8.1, 8.4 and 4.8 mV for the first cut in 6 samples. A longer pair
   (10 um at 0.2 um) with a quad of 5 um by 1.4 um lowered the gain to 1.4 to 1.7 V/V at tt
   and slowed ss_cold to 0.87 to 1.05 ns from the clock driver; a quad of 5 um by 1.4 um
   alone gave 2.2 to 2.8 V/V at tt and 0.72 to 0.77 ns at ss_cold (development slice deck).
   The final pair (12 um), which the speed at ss_cold needs, gives 7.9, 8.0 and 10.4 mV
   at slices 1, 8 and 15 at tt, at most 26.4 mV in one sample, and 6.7, 6.1 and 10.1 mV at
   ss_cold and -40 C, at most 23.1 mV (20 fixed-seed samples each, development slice deck).
   The 5 mV budget is missed, and the full code (24.6 mV at slice 8 and 29.4 mV at slice 15
   at ss_cold) covers every sample but not four sigma at slice 15. A better-matched pair
   must be longer and so heavier on dip and din, which the ss_cold delay does not allow.
   Without trim, the thresholds of two samples moved by at most 3.7 mV from 27 C and 1.2 V
   to -40 C and 1.08 V or 85 C and 1.32 V (development slice deck, tt).

   On the drawn slice with its widened trim capacitors, the trim bench reads an untrimmed
   sigma of 8.11, 6.18 and 5.89 mV at tt, 6.20, 5.91 and 6.62 mV at ss_cold and 9.97, 8.44 and 7.37 mV at
   ff_hot (slices 1, 8 and 15, 20 samples each, the tt figures from the trim runs of
   ``.ci/run`` on a clean clone and the others from ``signoff sim ... trim --samples 20``). The
   full code now reaches 22.75 mV at least at ss_cold, and drift, threshold error and cover
   are met at every corner, so the offset rows remain the only trim-related misses.

Outer thresholds pulled in (design review V8)
   The tap pair sits on the ladder while the signal pair sits behind the mux, so the quad's
   kick reached the two pairs differently, and the dummies' share of it moved with the
   corner. Dummies of 0.5, 1 and 1.5 um put slice 15 at -4.1, +1.9 and +6.4 mV from 280 mV
   at tt, +3.1, +7.1 and +11.9 mV at ss_cold and -40 C, and -5.9 and -0.9 mV (0.5 and 1 um)
   at ff_hot (development slice deck), so no single width served all corners. Each tap
   input now passes through an always-on copy of the mux's normal-path switch (M31 to M34),
   so that both pairs are kicked through the same impedance. The delay bench reads at most
   0.375 mV at ss_cold, 0.875 mV at tt and 0.875 mV at ff_hot, at both temperature ends
   (``signoff sim ... delay``). The copies must follow the mux's switch if it is resized.

Slow at 1.08 V
   The first cut took 0.91 to 0.96 ns from the clock pin to code at ss_cold and -40 C. With
   the feedback pair at 8 um it took 0.867 ns at -40 C and 0.923 ns at 85 C, the worst cases
   all at the full trim codes, where one side carries the whole array (code 0 took 0.78 to
   0.80 ns at 85 C). A 12 um pair and a smaller trim unit gave 0.765 and 0.871 ns. M18 and
   M19 at 6 um instead of 8 um, which take less of dip and din's capacitance, and the trim
   unit resized to match gave 0.740 and 0.797 ns (``signoff sim ... delay --corner
   ss_cold``). The 0.75 ns target is met at -40 C and missed by 47 ps at 85 C. A stronger
   latch (M14 and M15 at 0.13 um) took 45 ps off at -40 C in the development deck but let
   the latch take over so early that the gain at ss_cold and 85 C fell to 1.0 to 1.4 V/V
   (``signoff sim ... noise``), so it was not kept.

Second-stage input pair narrowed
   M18 and M19 sink the tail's current until dip and din have fallen, so at 6 um they cost
   both tail current and time. At 5 um the slice delay at ss_cold is 0.763 and 0.882 ns
   (-40 and 85 C) against 0.760 and 0.931 ns at 6 um on the same drawing (``signoff sim
   signoff/slice.toml slice_delay --corner ss_cold``), and the conversion bench reads
   7.274 against 7.407 mW at tt (``signoff sim ... conversion --corner tt``). The gains at
   ss_cold are 5.43 and 4.16 V/V at slice 8 and 2.95 and 3.43 V/V at the worse outer slice
   (-40 and 85 C), against the 3 and 2.5 V/V of the gain rows, and the noise is at most
   0.974 mV rms (``signoff sim ... noise --corner ss_cold``, schematic with the first
   drawing's wiring). At 4 um the gain rows were missed
   (Layout, slow after extraction). With two samples at ss_cold the trim range is 26.75 mV
   at least and the threshold error 1.375 mV at most (``signoff sim ... trim --corner
   ss_cold --samples 2``).

Wire loads in the leaf cells (design review V7)
   The comparator and trim array schematics carried their own cparasitic estimates, which
   an extracted slice would count twice. The estimates on dip, din, outp, outn, the inputs
   and the clocks now sit on those nodes in the slice's SPICE level, with the same totals.
   The estimates on xp, xn, nd and tl (0.5 to 1 fF each) could not be reached from there and
   were dropped, since the extraction carries them once the slice is drawn.

   With the slice drawn, its SPICE level and its estimates were removed, and every macro
   bench but the noise bench simulates the extracted slice. The noise bench holds dip and
   din by sources, so it takes the comparator, trim array and latch schematics and puts the
   extracted wiring of each of the slice's nets on it, lumped to ground (22.6 fF on dip,
   19.5 fF on outp, 17.2 fF on clk, against the 4.5, 1.8 and 2 fF estimated before). The
   drawn slice is 27.5 um wide, not the 15 um that the floorplan assumed, so the estimates of
   the input lines, the tap wires and the clock spine and branches in the macro's SPICE
   level grew by 27.5/15 (46 fF on each input line, 41 fF on the spine).

Drift at ff_hot (open)
   The drift row read 9.844 mV at ff_hot in sample 3 (CI run of the schematic). Rerun by
   hand, slice 8 of that sample held its fused code of -11 at every condition and its memory
   was 0 mV, while its untrimmed threshold moved by +13.8 mV at 1.08 V and 85 C and by
   -7.4 mV at 1.32 V and -40 C, from an offset of 28.6 mV. The drift is the slice's own
   offset scaling with supply and temperature, and it is large because that sample's offset
   lies far beyond the 5 mV budget. It comes down with the offset sigma (the note above).

Trim array
----------

Code zero not alike on both sides
   The NAND pull-ups loaded dip and din differently at code 0, which moved the threshold by
   -1.35 mV. The bit input now drives the strong pull-up and the top NMOS, and the side
   select a minimum pull-up and the bottom NMOS, which left -0.08 mV.

Unit step too large
   A minimum-size unit gave 2.2 to 2.4 mV steps. A unit length of 0.14 um gives 2.02 mV at
   slice 8 at tt, and the half unit is the difference between a 0.165 um and a 0.13 um
   device.

Unit step too small behind the regenerating first stage
   With the feedback pair and the heavier dip and din, the 0.15 um unit moved slice 8 by
   12.4 mV at full code at tt (delay bench, tt). The unit width followed each change of the
   comparator: 0.43 um gave 30.6 to 37.3 mV at tt, 0.38 um gave 23.1 to 23.4 mV at slice 8
   at ss_cold and -40 C, and the final 0.34 um gives 30.6 to 30.9 mV at slice 8 and 34.9 to
   35.6 mV at the outer slices at tt (2.05 and at most 2.37 mV a step), and 24.6 to 24.9 mV
   at slice 8 and 28.9 to 31.1 mV at the outer slices at ss_cold and -40 C (delay bench).
   The half unit keeps its two lengths at the new width.

The full codes are the slowest
   At full code one side carries the whole array, and at ss_cold and 85 C the full codes
   took up to 120 ps longer than code 0. The smaller unit that the lighter dip and din
   allowed brought the worst case to 0.797 ns (see the comparator's note on speed at
   1.08 V).

Reach lost to the drawn wiring
   The drawn slice adds about 20 fF of wiring to dip and din, which dilutes the trim
   capacitors. With the 0.34 um unit, code 15 moved slice 8 by 14.0 mV at ss_cold and
   -40 C on the extracted slice (``signoff sim signoff/slice.toml slice_delay --corner
   ss_cold``), under the 20 mV of the trim range row. Every trim capacitor is now 0.72 um
   wide, with its length, its binary weight and the half unit unchanged. The reach was
   nearly proportional to the width, 28.8 mV at the same corner with the earlier drawing
   at 0.72 um (development copy of the slice delay bench that holds the code, described
   in the Layout section, where the reach of the present drawing is given). On the
   schematic at ss_cold the wider array left the gain at 4.5 to 7.8 V/V at slice 8 and
   4.0 to 5.1 V/V at the outer slices, and the noise at 0.72 to 1.04 mV rms
   (``signoff sim signoff/vanflash.toml noise --corner ss_cold``).

Outer step over its budget
   The widened array gives a larger step than the 2.5 mV budget at the outer slices. At
   tt the trim bench's ``step_1_mv`` and ``step_15_mv`` read 2.375 to 3.125 mV over the 20
   samples (median 2.875 mV at both), and ``step_8_mv`` 2.125 to 2.875 mV (median
   2.375 mV), in the CI run of 21 December on the second drawing. Each figure is the
   difference of two 0.25 mV bisections, so it is good to about 0.25 mV. The threshold
   error row is met with it (2.625 mV at most against 4 mV), because the half unit keeps
   the nearest code and leaves at most half a step. The array was not changed, since a
   narrower unit gives back the reach that the wiring took.

SR latch
--------

Plain NOR latch too slow
   A NOR latch took 200 to 290 ps to its later output at ss_cold, even with a 10 fF input,
   because that output rises through two series PMOS onto the DAC line. The latch is now a
   weak cross-coupled keeper overdriven on each side by a direct NMOS and an
   inverter-driven PMOS, so it is set and reset like the NOR latch of the plan but no
   input drives a series PMOS stack. It took 122.7 ps at ss_cold, over its 0.10 ns share.

Held output disturbed by the comparator's bump
   With the input inverter at half-supply trip, a 0.65 V common-mode bump on both inputs
   lifted the held-low output by 0.31 V at tt. The input inverter was skewed (0.5 um NMOS,
   1.2 um PMOS) to trip at 0.63 V, which left 38 mV for a 0.65 V bump. A 0.7 V bump still
   upset it at tt.

Slow behind the new comparator
   The comparator's outputs now rise more slowly at the end of a decision at ss_cold, and
   the latch added about 135 ps after outp reached half the supply (development deck with
   the clock tree, ss_cold and -40 C). PMOS drivers of 4 um, direct NMOS of 1.2 um and
   input inverters of 1.8 um by 0.75 um took 17 ps off the delay bench's worst case at
   ss_cold and -40 C, and input PMOS of 1.2 um, which bring the trip nearer mid-supply, about
   9 ps more (development slice deck). The comparator's outputs now rise to only about
   0.45 V together before one falls back, and the delay bench counts no disturbed held
   output at any corner.

Clock tree
----------

Slow branch and clk against clkb skew
   The first tree took 231 ps at ss_cold, with 45 ps between clk and clkb, because the
   clk-side branch inverter drove at a fanout of four to five and clkb is one stage longer.
   Lower fanouts, a slower one-stage side sized to meet the two-stage side, and a weak
   cross-coupled pair on the branch nodes gave 168.9 ps and 7.6 ps of skew at ss_cold
   (development clock tree deck). The
   tree was sized for 12 fF on clk and 6 fF on clkb a slice, and the comparator presents 29
   and 37 fF, so its figures stand until the corners are closed on the whole quantizer.

Slow clkb at ss_cold reversed the outer slices
   In the first whole run, the delay bench found no threshold for slice 1 at ss_cold and
   -40 C, and the staircase bench read 38 wrong codes at ss_cold, with slices 1 and 13 to 15
   stuck. Stepping slice 1's input from -800 to +160 mV in the delay bench's circuit at
   1.08 V showed decisions reversed over most of that range. The clkb buffer, sized for
   6 fF, drove 37 fF with a 360 ps edge (10 to 90 %), so the latch started after dip and din
   had both fallen to about 0.1 V, and the decision was left to the latch's own imbalance.
   The per-slice clk buffers are now 5 um by 2.5 um (2.5 times), the clkb buffers the same
   (5 times), and the branch stages three times their width. The clkb edge became 74 ps,
   clk and clkb arrive 19 ps apart, and slice 1 switched once, between -280 and -260 mV
   (development decks from the delay bench's circuit at ss_cold, -40 C and 1.08 V).

Wire loads in the tree's schematic
   The tree was one schematic with its spine, branch and stub wires inside. It is now
   assembled in SPICE from three leaf cells (a branch, a three-slice branch and a slice
   buffer), with the wires in that level, so that the cells can be drawn without them. The
   tree still takes 165 ps from the clk pin to a slice's clk at ss_cold and -40 C
   (development deck with the tree).

Smaller slice buffers (not kept)
   Slice buffers of 3 um by 1.5 um took the conversion bench at tt from 7.274 to 6.998 mW,
   but the macro's delay at ss_cold and 85 C rose from 1.106 to 1.151 ns, and slice 1's
   threshold at code 0 lay 4.125 mV from -280 mV, against 1.875 mV with the 5 um buffers
   and the 2 mV of the outer threshold row (``signoff sim ... delay --corner ss_cold``).
   The slower clkb edge most likely moves the dummy kick through R1 against the quad's own
   kick, which was not traced further. The buffers stay at 5 um by 2.5 um. The tree draws
   1.69 mA at tt (development copy of the conversion deck, first 20 cycles), and by the
   device sizes most of it charges the slices' own clk and clkb loads.

Ladder
------

Tap capacitance too large
   With 0.30 pF on each tap, the comparators' gate charge returned at the reset edge left
   about 1 mV at the outer taps at the next decision, because the ladder relaxes in its
   slowest mode only 1 ns before that decision (development kick deck, tt, 15 stand-in first
   stages). The tap capacitors were reduced to 0.15 pF, which left 0.30 mV.

Corner spread through the end sources
   A 471.8 ohm ladder moved t15 - t1 by 0.54 mV at ff_hot with the sources held at their tt
   values (ladder bench, ``signoff sim ... ladder --corner ff_hot``), over the 0.5 mV that
   the ladder may take. The spread through the 5 ohm ends falls with the ladder's
   resistance, so the segments were lengthened to 34.7 ohm (554.9 ohm in all). The ladder
   bench then read 0.40 mV at ss_cold and 0.47 mV at ff_hot, and the ladder draws 0.58 mA.

Trim-mode mux
-------------

Floating switch gates
   A self-bootstrapped transmission gate held its gates only weakly, so each gate followed
   earlier input levels and the NMOS stayed weak after a falling step. A four-code step
   settled to 4.9 mV at ss_cold (development settling deck). The gates were then driven
   statically from the mode select, and are now held on a rail that the clock refreshes.

PMOS well on vdd
   With the PMOS wells on vdd, the PMOS was weak below 0.66 V, and switches wide enough to
   compensate put about 1.7 pF on each input line (7.4 mV settling error at tt, development
   settling deck). Each PMOS well is now tied to the node it switches, which removes the
   body effect and gives 2.5 times the conductance at 0.62 V at ss_cold.

Narrow NMOS fingers
   At ss_cold the lv NMOS is much weaker in narrow fingers (106 kohm um at 0.62 V with
   1.25 um fingers against 31 kohm um at 10 um, development on-resistance deck). The switch
   NMOS are drawn as single fingers; the first cut's 2.5 um at 0.35 um gave at most
   4.03 kohm over 0.54 to 0.86 V at ss_cold.

Settling and kick on the input lines
   The conversion bench at ss_cold (``make conversion-ss-cold``) read a worst input error of
   7.8 mV at a rising edge, against the 1 mV settling budget (design review R4), and 0.55 mV
   at tt. A development deck of the whole quantizer with four-code steps at ss_cold read
   7.9 mV with the clock running and 4.0 mV with the clock held, so half of the error was
   the mux's own settling and half the slices' kick. Each comparator's gates were kicked by
   20 to 40 mV at both clock edges, by an amount that follows the input level, and the
   mux's 310 ps time constant left enough of the reset kick at the next edge to compress
   the input by about 1.4 %. The line settles with a time constant of about R_s C_line +
   R_mux C_node: 100 ohm with 1.05 pF on the line, and about 5.5 kohm with 56 fF behind each
   mux, of which 44 fF are the comparator's inputs (development capacitance and settling
   decks, ss_cold).

Static gate drive above vdd
   A passive switch cannot reach 1 mV at ss_cold within 1 pF a line: the comparators take
   0.66 pF of it, and in the weakest range (0.62 to 0.74 V) both devices are near their
   threshold. The nmos gates are now driven from a boosted rail that each mux lifts from its
   slice clock: a 24 fF capacitor on a 96 fF divider lifts a node by about 0.19 vdd, a
   switch opened only while clk and the lifted plate are both high passes it to the rail,
   and a level shifter on the rail gives the normal and trim gates. The ratio holds the rail
   at 1.29 V at ss_cold and under 1.6 V at 1.32 V (1.599 V at most in the trim bench at tt,
   sample 1, by hand), under the 1.65 V gate stress limit (SG13G2 Process Specification,
   section 2.1). With 4 um nmos at 0.13 um and 4 um pmos the development settling deck read
   1.9 mV. An nmos at 0.35 um has the lowest threshold in the weak range with this gate
   drive and gave at most 1.22 kohm over 0.54 to 0.86 V at ss_cold (development
   on-resistance deck), and 1.0 to 1.15 mV in the settling deck. A lift of 0.2 vdd with
   5 um devices gave the same figure, because the line's own 100 ohm with its larger
   capacitance then took the gain. The rail needs about two cycles to come up, so the
   staircase and conversion sequences start two cycles after the clock.

Input settling at ss_cold (open)
   With the earlier comparator the conversion bench read 1.27 mV at ss_cold and 0.49 mV at
   tt against the 1 mV budget, after three recorded designs: the passive switch (7.8 mV),
   the boosted gate at 0.13 um (1.9 mV) and at 0.35 um (1.27 mV). The present comparator's
   inputs are heavier, and the bench now reads 1.68 mV at ss_cold (``signoff sim ...
   conversion --corner ss_cold``), at a four-code step from code 15 to code 11.

   A fourth attempt started from the cause. A development deck of the whole quantizer at
   ss_cold, with four-code steps from the centre and back (codes 8, 12, 8, 4, 8, 12, 8),
   read at most 1.38 mV at the comparator inputs and 0.88 mV on the input lines ahead of
   the muxes, so the lines carry about two thirds of the error. The error always lies
   toward the previous level. It fits about 0.13 mV for each code of the step and 0.18 mV
   for each code that the previous level lay from the centre, which also places the
   conversion bench's worst cycle. The second term is the
   decision-dependent kick: when code 12 was decided, the fifteen comparators drew the
   lines 24 mV apart, and a quarter of that was still there when the next step began. The
   tail near the rising edge decays with about 190 ps, against 120 ps for the source's
   100 ohm with the line's 1.2 pF, because the comparator inputs keep drawing charge
   through the reset half cycle.

   The mux's own share was then varied in the same deck:

   .. list-table::
      :header-rows: 1

      * - Mux variant
        - Worst input error (mV)
      * - present, 4 um nmos and pmos switches, lift capacitor 24 fF, boost 1.30 V
        - 1.38
      * - 8 um switches, their wells added to the lines
        - 1.88
      * - 3 um switches
        - 1.81
      * - lift capacitor 30 fF, boost 1.335 V
        - 1.11

   The width is near its best, since a wider switch adds line capacitance faster than it
   takes resistance away. A higher boost helps, but a lift ratio that gives 1.335 V at
   1.08 V gives about 1.63 V at 1.32 V, within 20 mV of the 1.65 V gate stress limit
   before mismatch, so it was not kept. The row can only be met with a smaller or less
   decision-dependent kick from the comparator inputs, or a gate drive above vdd that does
   not scale with the supply.

   With the drawn slice in all fifteen places and the line estimates grown to its 27.5 um
   pitch (46 fF of wire on each input line), the bench reads 2.197 mV at ss_cold
   (``signoff sim ... conversion --corner ss_cold``), and the conversion at ss_cold, which no
   row judges, read 55 wrong codes because the slice decides late there (the delay row).

Tap pairs kicked unlike the signal pairs
   The signal gates sit behind the mux and the tap gates sat on the ladder's 0.15 pF, so a
   kick that depends on the gate level (0.84 V against 0.56 V at slice 15) moved the two
   pairs differently. With the boosted mux and the taps wired to the comparator directly,
   the untrimmed outer thresholds without mismatch still sat 6.9 mV inside +-280 mV at tt
   and 5.8 mV at ss_cold and -40 C (development deck of the trim bench's three slices). Each
   mux now also passes its tap pair to the comparator through an always-on copy of the
   signal switch, with off devices that stand for the off path on the signal side, so both
   pairs see the same source impedance in both modes. The outer thresholds then sit within
   0.22 mV at tt and 0.63 mV at ss_cold over -40 to 85 C (kickback bench). The tap gates now
   take the kick too, which slowed slice 15 at 10 mV from 713 ps (first cut) to 744 ps at
   ss_cold (development delay deck from the clock source, without the clock tree); without
   the tap path the boosted mux alone gave 647 ps.

Whole quantizer against three slices (open)
   Trimmed by its logic without mismatch, the whole quantizer's slices 1, 8 and 15 sit 0.56,
   0.25 and 0.56 mV from the trim bench's three-slice circuit at the same codes at tt, 0.56,
   0.13 and 1.13 mV at ss_cold, and 4.38, 0.25 and 4.00 mV at ff_hot (kickback bench), so
   the 1 mV limit is missed at ss_cold and ff_hot. With gear integration (see the kickback
   bench's note) they read 0.44, 0.25 and 0 mV at tt and 1.00, 0 and 1.25 mV at ss_cold,
   and ff_hot was not run again. The whole quantizer's normal-mode centre
   lies 0.78, 1.75 and 5.25 mV from the ideal at tt, ss_cold and ff_hot. At ff_hot the outer
   slices are pulled toward the centre. With the input lines driven stiffly instead of
   through 100 ohm, slices 1 and 15 of the whole quantizer came within 1.9 mV of the ideal
   after a 0 (development deck of the kickback bench at ff_hot), so the shift is carried by
   the lines: while a slice integrates at its threshold, the slices whose inputs lie far
   from their own thresholds decide at once and draw unequal gate charge from vinp and vinn
   through their muxes. The disturbance seen by the slice has an area of about the source
   resistance times that charge, whatever the line capacitance, so it comes down only with
   a smaller decision-dependent kick in the comparator, or with inputs that are sampled at
   the clock edge, which changes the mux into a sampling switch and needs a review of the
   architecture.

   With the drawn slice the kickback bench reads a shift of 1.0, 2.56 and 3.56 mV and a
   normal-mode error of 1.63, 2.41 and 5.44 mV at tt, ss_cold and ff_hot, and outer
   thresholds within 1.31, 2.28 and 1.88 mV of +-280 mV (``signoff sim ... kickback``, each
   corner). The extracted slice's memory, the threshold after a 1 against after a 0, is
   0.4 to 0.5 mV at tt and 1.5 to 2.6 mV at ss_cold in the same runs.

   The charge was then measured on the extracted slice alone (development charge deck, each
   input through 100 ohm from a DC source, the input held 50 mV above and below the
   threshold). The figures below are the charge drawn from each input over the evaluation
   half cycle, which the reset half cycle returns. After the decision the losing side's drain
   node (xp for a 1) follows its first-stage output to ground, so its two quad devices enter
   triode and draw their channel charge, while the winning side's node stays near 0.5 V with
   its devices saturated.

   .. list-table:: Charge drawn over the evaluation half cycle, deciding 1 / deciding 0 (fC)
      :header-rows: 1

      * - Slice, corner
        - inp
        - inn
        - refp
        - refn
        - Decision difference of inp - inn
        - Decision difference of refp - refn
      * - 8, tt
        - +5.67 / -0.43
        - -0.52 / +5.58
        - -0.53 / +5.33
        - +5.36 / -0.52
        - +12.21
        - -11.74
      * - 15, tt
        - +7.16 / -0.42
        - -0.39 / +4.26
        - -0.44 / +6.77
        - +4.04 / -0.40
        - +12.22
        - -11.65
      * - 8, ff_hot
        - +6.96 / -0.73
        - -0.83 / +6.86
        - -0.84 / +6.59
        - +6.62 / -0.83
        - +15.38
        - -14.88
      * - 15, ff_hot
        - +8.50 / -0.81
        - -0.60 / +5.51
        - -0.87 / +8.10
        - +5.29 / -0.62
        - +15.41
        - -14.88

   Each attempt below was judged in a development deck of the whole quantizer (extracted
   slice in all fifteen places, macro netlist and bench sources as in the kickback bench) that
   holds a copy of slice 15 beside it on its own ladder, mux and 100 ohm lines with 30 fF. Both
   copies of slice 15 are bisected together to 0.25 mV, each probe after a decision of 0, and
   the figure is the whole quantizer's threshold less the copy's. The devices were added to
   the extracted netlist by hand, so none of them was drawn.

   .. list-table:: Slice 15 in the whole quantizer against its copy (mV, development bisection deck)
      :header-rows: 1

      * - Comparator
        - tt
        - ss_cold
        - ff_hot
      * - drawn slice
        - -0.25
        - +1.50
        - -3.25
      * - a 1.2 um by 1 um neutralizing device for each quad device, on the opposite drain node
        - not run
        - -1.50
        - -7.00
      * - the same, with the dummies at 2.2 um and R1 halved
        - +0.25
        - +3.00
        - -5.75
      * - the same, with 5.5 fF from inp to xn and from inn to xp (ideal capacitors)
        - not run
        - +3.75
        - -5.50
      * - drain switches opened by cut, the dummies driven from their gate through an inverter
        - not run
        - -2.25
        - -7.00
      * - R1 at 1.2 um (about 0.7 kohm)
        - not run
        - not run
        - -2.50
      * - R1 at 2.4 um (about 1.4 kohm)
        - not run
        - not run
        - -3.75
      * - dummies split by side, each pair taken off by nand(clk, dip) or nand(clk, din)
          through 1 kohm
        - not run
        - -2.75
        - -2.50
      * - dummies split by side, each pair taken off by its latch output through a nor
          with clkb, an inverter and 0.5 kohm
        - not run
        - -2.25
        - -3.75

   The neutralizing devices (gate on the quad device's input, source and drain on the other
   drain node) cut the decision difference of inp - inn over the evaluation half cycle from
   12.2 to 0.4 and 1.0 fC at tt and from 15.4 to 0.6 and 0.75 fC at ff_hot (slices 8 and 15),
   yet every whole-quantizer figure got worse. Their channels collapse when xp and xn rise at
   the clock edge, so the edge releases their charge as well as the quad's, and with the
   input 300 mV either side of the threshold the charge of inp - inn in the first 150 ps
   moved by 4.8 fC against 0.55 fC without them (charge deck, tt). That charge follows the gate level, so on the
   shared lines it adds over all fifteen slices. Dummies grown to take it back cancel the edge
   but leave about a third of a quad device's channel charge times vinp - vinn drawn at each
   decision and returned at reset, and the added capacitance slowed the lines' decay after
   reset from about 200 to 250 ps, so about 1.3 mV of the reset kick was still on slice 15's
   input at the next rising edge, as before. At ff_hot the outer slices decide within about
   250 ps of the edge, so this residual and the edge kick set their threshold, and the
   decision kick of the other slices comes mostly after it. The cross capacitors, sized so
   that the level-dependent charge cancels over the fifteen decisions of a thermometer code,
   removed the residual at the next edge (-0.1 mV) but not the kick in the first 300 ps. Opening
   the drain switches when cut rises leaves nothing to return at reset, but cut rises 0.6 to
   0.8 ns after the edge at ff_hot with 50 mV of overdrive, and the inverter delayed the
   dummies enough to put slice 15's input 12 mV above its copy's about 200 ps after the edge.
   R1 moves the edge balance by 0.5 to 0.75 mV per 0.5 um at ff_hot, which is not enough to
   close the row and would move the other corners. Splitting the dummies, so that the pair on
   the losing side turns off as its drain node falls, leaves nothing to return at reset
   either, but a nand on dip trips either late (with a weak pmos) or during integration
   (with a strong one), and the latch output comes 100 to 150 ps after the drain node at
   50 mV of overdrive. The two halves then no longer switch together, and the copy's own
   threshold moved by 3.75 to 5.5 mV.

   The kickback bench confirms the direction on the schematic at ff_hot: without the
   neutralizing devices it reads a shift of 3.437 mV, a normal-mode error of 4.312 mV and an
   outer error of 0.875 mV, and with them 15.75, 18.25 and 2.5 mV (``signoff sim ... kickback
   --corner ff_hot --schematic``, 20.7 and 20.3 minutes of CPU). None of these attempts was
   drawn, and the comparator is unchanged.

   The rows need input devices whose state changes only at the clock edges, where the dummies
   cancel it. That means opening the losing side's drain switch and holding its node up until
   reset, which costs the quad's current for the rest of the cycle against a power row that
   is already missed, or
   isolating the comparator inputs from the shared lines (a sampling mux or a preamplifier),
   which changes the architecture and needs its review.

Threshold error after the search, in the whole quantizer
   The trim bench gives each of its three slices an input pair of its own, so its threshold
   error leaves out the other fourteen slices' kick on the shared input lines. Measured at the
   whole quantizer's shared vinp and vinn after its own search (whole-trim bench, tt, 27 C and
   1.2 V, ``signoff sim ... whole_trim --samples 3``), the comparator with its kick dummies at
   1 um read 3.375, 3.875 and 4.625 mV in samples 1 to 3 against the 4 mV of the specification,
   where the trim bench read at most 2.625 mV. Without mismatch (development copy of the
   whole-trim bench, sample 0) slices 1, 8 and 15 read +1.125, -1.125 and -3.625 mV after a 0
   at tt, +1.625, -1.125 and -3.875 mV on the ss models and +0.625, -1.375 and -3.375 mV on the
   ff models, both at 27 C and 1.2 V: a part common to all three slices, which the three-slice
   bench shows too, and a part in proportion to k - 8 that pulls the outer thresholds in by
   about 2.3 mV.

   The proportional part is the edge kick. At the rising edge the quad devices leave triode
   and give back channel charge in proportion to their gate overdrive, so the higher line of
   the pair rises further and the input is widened. The dummies M9 to M12 take back a charge
   that follows the gate level too, and at 1 um they balanced one slice behind its own mux;
   on the shared lines fifteen slices add behind 100 ohm. Three attempts, each in development
   copies of the whole-trim bench with devices added to the extracted slice by hand and judged
   without mismatch, since an added device changes the mismatch draw of every later one:

   .. list-table:: Whole quantizer after its own search, sample 0, tt, 27 C and 1.2 V (mV, after a 0)
      :header-rows: 1

      * - Comparator
        - Slice 1
        - Slice 8
        - Slice 15
        - Worst, after a 0 or a 1
      * - dummies 1 um, as drawn before
        - +1.125
        - -1.125
        - -3.625
        - 3.875
      * - linear cross capacitors of 8 fF from each input to the opposite drain node (ideal)
        - +1.375
        - -1.625
        - -5.375
        - 5.375
      * - the same at 12 fF
        - +0.625
        - -2.125
        - -5.125
        - 5.375
      * - xp and xn pulled to vss by a 1 um NMOS on clkb
        - +0.875
        - -1.375
        - -3.625
        - 3.875
      * - the same at 3 um
        - +0.625
        - -1.375
        - -4.125
        - 4.125
      * - dummies 0.7 um
        - +2.625
        - -1.125
        - -5.375
        - 5.375
      * - dummies 1.5 um
        - -0.875
        - -1.125
        - -1.625
        - 1.625
      * - dummies 2 um
        - -2.375
        - -1.125
        - +0.125
        - 2.375

   The cross capacitors turn the decision kick into a common one, yet the ends moved further
   in, so the decision kick was not what pulled them. Resetting the drain nodes at the falling
   edge finishes the reset kick early and changed nothing, so its remainder at the next edge
   was not the cause either. The dummies' width moves the ends by about 4 mV per micron at
   each end and leaves slice 8 where it was, which places the cause in the level-dependent
   edge charge. At 1.5 um the ss and ff models at 27 C and 1.2 V read 1.875 and 1.625 mV
   without mismatch, against 4.375 and 3.375 mV at 1 um.

   The kickback bench at ss_cold (1.08 V and -40 C) then read a mode shift of 1.0, 1.0 and
   1.5 mV and a mode error of 1.375, 1.875 and 1.625 mV with dummies of 1.25, 1.35 and 1.5 um
   (``signoff sim ... kickback --corner ss_cold``, each width drawn), against 1 mV for both
   (design review R3). With them at 1 um the same bench read 1.0 and 0.875 mV, so the mode
   error at ss_cold, met before, is now missed. At ss_cold slice 1 sits 1.875 mV below its
   ideal in the three-slice circuit as well, so that miss is the slice's own normal-mode error
   at code 0. The whole-trim bench read 2.625 to 3.375 mV (1.25 um), 2.375 to 3.125 mV
   (1.35 um) and 1.875 to 2.625 mV (1.5 um) in samples 1 to 3. The dummies are drawn at
   1.35 um, the widest that keeps the mode shift at ss_cold within its 1 mV. Over the
   specification's 20 samples the whole-trim bench then read 0.875 to 3.625 mV, at most at
   sample 4 (``signoff sim ... whole_trim --samples 20``, as ``make whole-trim`` runs it,
   on a copy with the same drawing). With them the kickback bench reads a shift of 1.0 and
   3.5 mV and a mode error of 2.25 and 5.625 mV at tt and ff_hot, against 2.5 and 4.5 mV and 3.25 and 7.0 mV at 1 um, and the outer thresholds
   within 1.5, 1.875 and 2.125 mV of +-280 mV at tt, ss_cold and ff_hot (``signoff sim ...
   kickback``, each corner). At ff_hot, 1.32 V and 85 C, slices 1 and 15 still sit +2.375 and
   -5.625 mV from their ideal after the search, so the edge charge that the dummies cancel at
   27 C and 1.2 V is only part of the kick there.

The estimated well loads of the mux now sit in the level above (``spice/vanflash.spice``
and the trim bench): 5 fF on each line and 12 fF on each tap for every mux.

Benches
-------

Time step and threshold accuracy
   The trim bench first ran with the ngspice default cap on the time step, which is the
   10 ps print step. Bisected thresholds then differed by 0.8 mV at slice 15 between
   trapezoidal and gear integration, and with trapezoidal integration between a 10 ps and a
   20 ps cap. With reltol 1e-4 and a 200 ps cap, thresholds at codes -15, 0, 2 and 7 equal
   those with a 5 ps cap, at half the CPU time of the 10 ps cap. The delay bench uses that
   setting, and the staircase and conversion benches, which read codes 20 mV from any
   threshold, keep reltol 1e-3 with the same cap. With the boosted muxes the trim bench cost
   11 minutes a run at reltol 1e-4. At reltol 1e-3 the thresholds of slices 1, 8 and 15
   after a 0 and after a 1, at codes 0 and 4, were equal to those at 1e-4 but for one
   0.25 mV step at slice 15, at half the CPU time (development deck of the trim bench, tt,
   sample 1), so the trim and kickback benches now run at 1e-3.

Delay bench cost
   The first delay bench took 11 minutes of CPU a run, because the 5 ps print step capped
   the time step, and the twelve unmeasured comparators that load the clock tree sat at
   equal inputs and went metastable every cycle. Their inputs are now 40 mV apart, the cap
   is 200 ps and the bisection stops at 1 mV. In the CI run of 20 December 2026 the seven
   delay runs took 26.1 core-minutes, about 3.7 minutes each.

Fuse codes lost at a restart
   In the first whole run, the trim bench read drifts that did not follow from the codes,
   because d_cosim sends only outputs that change and keeps its state through a reset while
   the digital nodes start again at zero: after each restart at a new supply and
   temperature, the slices sat at code zero. The fuse sources are now parameters that
   survive the reset, every fuse is flipped for one cycle after each restart so that the
   logic drives its code again, and the bench fails if a held slice's code differs from its
   fused code or trim_en is high.

Decision read between levels
   Sample 17 of the first whole run stopped on a latch output between levels, left by a
   probe within a hair of the threshold. Such a probe is now taken again after a preset.
   At ss_cold the slow comparator left slice 8 of the whole quantizer between levels at the
   same probe four times running (development deck of the kickback bench), so a probe left
   undecided twice now ends the search there, since it lies within the comparator's
   metastable window.

Inputs changed after the 700 MHz edge
   The delay bench changed its inputs 1.475 ns after each cycle's start, in the middle of
   the reset half at 500 MHz. At 700 MHz that time is 46 ps after the next edge, so each
   decision began on the old input and ended on the new one. This went unseen while the
   clock tree was slow, and after it was mended slices 1 and 15 took the wrong level at
   85 C at tt and ff_hot (``signoff sim ... delay``), which voided the whole run. Inputs now
   change three quarters into the cycle at either rate. The 0.66 ns at 700 MHz of the first
   whole run came from this fault; the bench now reads 0.52 ns there at tt, and every
   decision at tt and ff_hot takes its level (``signoff sim ... delay --corner tt,ff_hot``).

Temperature lost at a restart
   ``option temp`` followed by ``reset`` left every restart at the deck's own ``.temp`` line,
   because reset restores it. The trim bench of the first cut therefore held its codes over
   supply alone, at the corner's temperature, and the untrimmed thresholds of the kickback
   bench came out equal at -40, 27 and 85 C. The temperature is now set after the reset, and
   the session fails unless ngspice reports the transient at that temperature.

Thresholds piled up at one distance
   In 9 of the first 10 tt samples, slice 8 ended 1.25 to 1.5 mV from its ideal threshold
   whatever its code (design review V6). The comparator has a memory: its threshold after a
   1 lies 0.6 to 1.3 mV above that after a 0 at tt and 0.2 to 0.6 mV below it at ss_cold,
   the same with ideal sources on its inputs as behind its mux (development memory deck).
   The first cut's bisection let each probe follow whatever decision came before it, and a
   model of it with half a millivolt of memory either side returns results that jump
   between a few fixed values near +-1.4 mV rather than following the threshold. Every
   probe now follows a preset cycle at a margin below the window, which fixes the decision
   before it at 0, unless the cycle before already gave 0. The trimmed thresholds after a 0
   and after a 1 are found together, each probe going to the search that the previous
   decision belongs to, and the trim bench prints their difference as the memory of slices
   1, 8 and 15 and takes the worse of the two as the threshold error. Over 20 samples at tt, slice 8's trimmed centre
   (the mean of both thresholds) now spreads from -1.12 to +1.75 mV from the ideal, and the
   memory of slices 1, 8 and 15 reads 0.56 to 1.44 mV (``signoff sim ... trim --corner tt
   --samples 20``). The memory itself is the comparator's.

Event-driven elements double the time points
   Any XSPICE element in a deck, even a bridge on a static node, made ngspice take about
   twice the time points of the same circuit without it (1907 against 910 over 40 ns of the
   trim bench's circuit). The trim and kickback benches therefore run the logic's search in
   one deck, read and fuse its codes there, and bisect the thresholds in a second deck whose
   fuses are static sources, as in the other benches. The two decks hold the same analog
   elements in the same order, so they draw the same mismatch, and the bench checks the
   drawn threshold offsets of two devices in every held slice and fails if they differ.

Trim bench cost
   The trim bench holds slices 1, 8 and 15 in every run. It took 69.4 minutes of CPU for 20
   samples at tt (3.5 a run), 58.7 for 20 at ss_cold (2.9 a run) and 14.8 for 4 at ff_hot
   (3.7 a run), against the 1.5 minutes a run that 60 runs a CI allow. Of a run at tt, about 1.4 minutes are the search
   deck, which simulates 47 cycles with the logic, and 2.0 the thresholds deck, about 120
   cycles at five conditions, where each probe needs close to two cycles with its preset.
   On the present comparator a run took 4.6 minutes at tt and 4.4 at ff_hot (sample 1, the
   bench's command by hand with KLU, on a shared machine), so 60 runs hold about two thirds
   of a CI run's CPU time.

Bisection cost
   Every bisection probed both ends of its window before it halved it, so a search that
   found its threshold inside the window spent two or three cycles on the ends. The ends
   are now probed only when a search closes on one of them, and the window then widens
   beyond it as before. With the drawn slice at tt, sample 1 of the trim bench took 102
   cycles in its thresholds deck against 129 before, and its figures moved by at most one
   bisection step (``signoff sim ... trim --corner tt --samples 2``, before and after). Its
   two samples took 394 s of CPU in all. The drift bisection starts from a 3.5 mV window
   instead of 2.5 mV, which takes the same four probes and spares the widening that drifts
   of 3 to 4 mV needed. The delay, slice delay and noise benches use the same search.

Memory in the gain probes
   The noise bench took its gain from a probe 1 mV above the threshold after a decision of
   1 and one 1 mV below after a decision of 0, so the comparator's memory, the threshold
   after a 1 less that after a 0, counted against the 2 mV between them. On the second
   drawing at ss_cold and 85 C, where that memory is 1.25 to 2.5 mV, the bench read a gain
   of 2.689 V/V at slice 8 against a test-charge gain of 3.538 V/V, and with M18 and M19 at
   6 um it read a negative gain and stopped (``signoff sim ... noise --corner ss_cold``).
   Each gain and charge probe now follows a preset 20 mV below the threshold, and the bench
   reads 3.78 and 3.825 V/V at slice 8 (85 and -40 C) and 3.127 V/V at the worse outer
   slice, with M18 and M19 at 5 um. The earlier gain figures at ss_cold, in these notes and
   in the first crossed-corner table, carry the memory.

Offsets and drift on the second drawing (open)
   On the second drawing, with M18 and M19 at 5 um, the trim bench reads an untrimmed sigma
   of 7.96, 9.13 and 9.08 mV at tt, 7.11, 8.17 and 7.71 mV at ss_cold and 10.36, 11.89 and
   11.41 mV at ff_hot (slices 1, 8 and 15, 20 samples), against 8.11, 6.18 and 5.89 mV at
   tt on the first drawing, and sample 11 drifts 7.656 mV at tt and ff_hot against the
   7 mV of the drift row (``.ci/run`` on a clean clone, 21 December). The two samples run at
   ss_cold before the change was kept did not show it. Which of the moved rows and the
   narrower M18 and M19 raised the offsets was not traced. M18 feeds its own mismatch into
   the decision and hands over sooner, so less first-stage gain stands in front of the
   latch, which makes it the first suspect, and M18 and M19 back at 6 um is the next
   attempt. Both rows stand in the open items.

   That attempt was drawn in a copy of the slice (DRC and LVS clean, 3169.9 um2) and run
   with ``signoff sim ... trim --samples 11`` at tt and ff_hot. Over samples 1 to 11 the
   worst drift fell from 7.656 mV (sample 11) to 5.906 mV at tt and 6.344 mV at ff_hot (both
   sample 6), with sample 11 at 3.719 mV. The untrimmed sigma over the same samples moved
   from 6.56, 10.13 and 8.51 mV to 7.42, 8.66 and 7.07 mV at tt (slices 1, 8 and 15), and
   from 8.23, 12.57 and 11.15 mV to 10.57, 11.39 and 8.72 mV at ff_hot, so the offsets did
   not come down as a whole. The delay bench read 1.1944 ns at ss_cold and 85 C against
   1.1133 ns at 5 um, and the outer thresholds were unchanged at 2.375 mV at ff_hot and
   85 C (``signoff sim ... delay``, ss_cold and ff_hot). The change was not kept, because it
   costs 81 ps on the delay row, which is open already, and its drift margin over 20 samples
   and at ss_cold was not run.

Outer thresholds on the second drawing (open)
   With the second drawing in all fifteen places and the delay bench's clock loads taken
   from its extraction (clk 9.3 fF, clkb 20.0 fF), slices 1 and 15 at code 0 sit 2.125 and
   2.375 mV from +-280 mV at ff_hot (-40 and 85 C), against 1.625 mV at tt and 1.875 mV at
   ss_cold and the 2 mV of the row (``signoff sim ... delay``, each corner). The first
   drawing read 1.875 mV at ff_hot in the CI run of 20 December. The delay bench bisected the
   code-0 thresholds to 0.5 mV, and the two figures 0.25 mV either side of the limit were
   one step apart, so it now bisects them to 0.25 mV, one probe more. The second drawing's
   clkb is the slower edge, and the smaller clock buffers, which slowed it further, moved
   slice 1 to 4.125 mV (see the clock tree's note), so the kick dummies' drive through R1,
   which sets how their kick meets the quad's at the clock edge, is the next attempt. The
   row stands in the open items.

Tolerances do not buy iterations
   On 40 ns of the trim bench's thresholds deck (tt, sample 1, by hand), ngspice took 808
   time points and 3429 iterations at the bench's settings, 705 and 3477 with trtol 15,
   642 and 3473 with reltol 3e-3, and 808 and 3374 with abstol 1e-10 and vntol 1e-5. About
   90 % of the time is device evaluation, about 6 ms an iteration for the 528 MOSFETs of
   three extracted slices, their muxes and loads, so fewer time points with more iterations each
   save nothing, and the settings were kept.

Time step too small at ss_cold
   One sample of 20 at ss_cold stopped on a time step too small at the node vrefp with
   trapezoidal integration at reltol 1e-3. The same sample ran through with gear
   integration in 4.5 minutes against about 3.2. A sample that stops so is now measured
   again in a gear copy of the thresholds deck, and the bench prints which integration it
   used; in the next 20 samples at ss_cold, sample 6 took that path and the other 19 did
   not.

Whole-quantizer trim run cost
   The kickback bench runs the logic's search on the whole quantizer without mismatch, and
   at code 0 every comparator sits exactly at its threshold in the first vote. It took 14.3
   minutes of CPU at tt, of which 9.2 were the search, 23.2 at ss_cold and 13.9 at ff_hot
   (``signoff sim ... kickback``).

Kickback bench stopped at ss_cold
   In the whole CI run the kickback bench stopped at ss_cold on a time step too small at
   13.57 ns, with the trouble named at vrefp, and mode_shift, mode_error and
   outer_threshold had no value there. ``signoff sim ... kickback --corner ss_cold``
   stopped the same way after 38.9 minutes of CPU, in the three-slice deck at 85 C, and a
   replay of that deck's commands repeated it in 30 s. At the last accepted time point
   slice 15, probed at 280 mV within a fraction of a millivolt of its threshold, had hung
   with outp and outn near 0.43 V while ngspice grew its step to 133 ps. That step carried
   the latch into its regeneration (outn from 0.44 to 0.60 V in one step), and after it no
   smaller step converged with trapezoidal integration. vrefp is the first node of the
   deck that no source fixes, and ngspice names the first node that fails its test, so the
   name does not locate the cause. The replay stopped at the same point with KLU and with
   25 fF of pin wiring on vrefp and vrefn, and ran through with gear integration.

   All three decks of the kickback bench now run with gear integration, so that the whole
   quantizer and the three slices are bisected alike. At ss_cold the bench reads 1.25 mV
   for mode_shift, 1.69 mV for mode_error and 0.63 mV for outer_threshold, in 23.3 minutes
   of CPU (``signoff sim ... kickback --corner ss_cold``). The first two miss their 1 mV
   limit, as before (see the trim-mode mux's note on the whole quantizer against three
   slices).

   At tt the bench read 0.44, 0.47 and 0.13 mV with trapezoidal integration and the default
   solver in 20.4 minutes of CPU, and 0.44, 0.44 and 0.13 mV with gear integration and KLU
   in 25.1 minutes (``signoff sim ... kickback --corner tt``), so gear moves no figure by
   more than one 0.25 mV bisection step and costs about a quarter more there.

Sparse solver
   ngspice 45 solves with Sparse 1.3 unless a deck asks for KLU. On 8 ns of the whole
   quantizer at ss_cold (development deck from the conversion sequence) KLU took 36 s of
   CPU against 82 s, with the same 953 iterations and 198 accepted time points. Each bench
   was then run before and after at tt, with these results:

   .. list-table::
      :header-rows: 1

      * - Bench, run
        - Default solver (min)
        - KLU (min)
        - Figures
      * - staircase, ``signoff sim ... --corner tt``
        - 9.65
        - 8.52
        - equal
      * - trim, sample 1 at tt, the bench's command by hand
        - 4.85
        - 4.59
        - equal
      * - delay, ``signoff sim ... --corner tt``, three runs
        - 6.51
        - 7.75
        - equal but for one full-code shift, 1 mV apart at its 2 mV resolution

   The staircase, conversion, trim and kickback decks now ask for KLU, and the delay bench
   keeps the default solver. The noise bench keeps it too, because KLU breaks ``.noise``.
   The saving over a whole run was much smaller than on the 8 ns deck.

Layout
------

The slice (comparator, trim array and SR latch) is drawn by ``layout/slice.tcl`` in Magic
from the kit's device generators, and ``make build`` (or ``make layout``) writes it to
``build/gds/slice.gds``. Every device size, the net of every source, drain and gate, the
rows, the channel tracks and the columns are tables at the top of the script, and the
drawing follows them. The schematic that LVS compares against is ``xschem/slice.sch``,
which holds the comparator, trim array and latch schematics and no wire loads.

The devices stand in rows mirrored about the slice's vertical axis. The dip side of the
comparator, the cp and hp halves of the trim array and the set side of the latch lie left
of the axis, and their partners are their mirror images on the right. The devices of a row
are drawn without rings of their own and share one guard ring, a ptap ring for NMOS rows
and an ntap ring in an NWell for PMOS rows. Each device keeps the distance to that ring
that the generator gives its own ring. From the top the rows are:

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
   * - latch PMOS
     - latch M1, M3, M5, M7, M9, M11
   * - latch NMOS
     - latch M2, M4, M6, M8, M10, M12
   * - second stage PMOS
     - M13 on the axis, M14 and M15, and the cut logic's M23, M25, M27, M28
   * - second stage NMOS
     - M16 and M17, M18 and M19, and the cut logic's M24, M26, M29, M30
   * - first stage PMOS
     - M7 and M8, the cross-coupled pair M20 and M21, and M22 as two 8 um halves, one on
       each side, which LVS merges
   * - first stage NMOS
     - M5 and M6
   * - trim capacitors
     - trim array M43 to M54, the dip capacitors left and the din capacitors right
   * - input quad
     - the quad on the axis, M9 to M12 and R1 beside it
   * - trim decode PMOS (two rows)
     - trim array M1, M3, M4, M7, M8, M11, M12, M15, M16, M19, M20, M23, M24, M27, M28,
       M31, M32, M35, M36, M39, M40
   * - trim decode NMOS
     - trim array M2, M5, M6, M9, M10, M13, M14, M17, M18, M21, M22, M25, M26, M29, M30,
       M33, M34, M37, M38, M41, M42

Sources and drains are drawn on Metal1 only. Every gate is contacted at its upper end
alone, except the quad's and those of the two half-unit capacitors, whose lower contact
holds the poly strip that widens them. Gates are taken up into a channel above their row
and sources and drains down into a channel below it, on Metal3, to horizontal
Metal4 tracks. Vertical Metal5 columns join the channels. The comparator's nets run in
columns next to the axis and the trim and supply nets in columns beside them, all over
the rows. A net without a mirror partner (clk, clkb, cut, the magnitude bits, vdd, vss)
has a column on each side, so that every wire beside dip has its twin beside din. Nets
that swing against each other (outp and outn, d and db, outp and xs, clk and clkb) are
not placed on neighbouring tracks or columns, because their coupling counts about twice.
Between outn and outp lies the clkb track or the outp_low and outn_low track, and a
column that carries nothing at that height or a quiet net separates the columns of dip,
outp, xs, d, clk and clkb. Devices
stand on the lower edge of their row's ring, except the latch tail M13, which hangs from
the upper edge to keep the clkb drop short. Where a device has two or four fingers, the
drain on the critical node (dip, din, outp, outn, d and db) is the inner stripe, as the
schematic's junction areas assume.

The input quad is one ten-finger device with a dummy at each end. Its fingers are placed
X A B C D D C B A X, where A is M1 (inp), B is M4 (refn), C is M3 (refp) and D is M2
(inn), so the four devices share one centroid. A and B share the xp drain stripes and C
and D the xn ones. The xp and xn tracks under the quad are drawn equally long. Above the
comparator PMOS the gates of M20 and M21 cross to their columns on tracks of their own,
each between two cut tracks, so that dip and din see the same neighbours.

The ports are labelled on their Metal5 columns. Magic writes the rppd without its
EXTBlock (111/0) layer, and ``layout/extblock.py`` adds it over the resistor (its PolyRes
body and the GatPoly heads that touch it, grown by 0.18 um). ``make layout-plot`` draws
``doc/slice_layout.png``.

.. image:: slice_layout.png
   :width: 25%

.. list-table:: Drawn slice, ``signoff run signoff/slice.toml``
   :header-rows: 1

   * - Item
     - Result
   * - DRC, the kit's KLayout deck
     - no errors
   * - LVS against ``xschem/slice.sch``
     - match, 97 devices and 16 ports
   * - Size
     - 27.5 um by 115.3 um, 3156 um2
   * - Check times
     - drc 12 s alone (79 s beside two simulations), lvs 2 to 3 s, pex 2 to 3 s
   * - Extracted wiring capacitance
     - 515 fF, of which dip and din 20.3 and 20.4 fF, outp and outn 15.2 and 14.7 fF,
       clk and clkb 9.3 and 20.0 fF, d and db 11.9 and 13.7 fF, xp and xn 11.2 and 11.1 fF
   * - Centre threshold at code 0
     - -1.25 and -1.75 mV at tt (-40 and 85 C), -1.75 mV at ss_cold, -1.25 and -1.75 mV at
       ff_hot (bisection to 1 mV)

The delay row is read at codes 0 and 15, and the slice delay bench lets one cycle pass
after each code change (see the note on the first decision after a code change). The
figures below are the second drawing's, with M18 and M19 at 5 um.

.. list-table:: Slice delay on the extracted slice, limit 0.65 ns, worst of slices 1, 8 and 15
   :header-rows: 1

   * - Corner
     - Code 0, -40 C
     - Code 0, 85 C
     - Code 15, -40 C
     - Code 15, 85 C
   * - tt
     - 0.442 ns
     - 0.549 ns
     - 0.475 ns
     - 0.576 ns
   * - ss_cold
     - 0.731 ns
     - 0.775 ns
     - 0.763 ns
     - 0.882 ns
   * - ff_hot
     - 0.343 ns
     - 0.491 ns
     - 0.357 ns
     - 0.503 ns

The trim reach is the move of each slice's threshold from code 0 to code 15, from the
same runs. At ff_hot and 85 C a code step at the outer slices is then about 3.9 mV.

.. list-table:: Trim reach at code 15 on the extracted slice, slices 1, 8 and 15
   :header-rows: 1

   * - Corner
     - -40 C
     - 85 C
   * - tt
     - 44.0, 37.7 and 46.0 mV
     - 52.0, 47.5 and 54.0 mV
   * - ss_cold
     - 39.7, 31.7 and 40.0 mV
     - 47.5, 40.0 and 47.5 mV
   * - ff_hot
     - 48.5, 44.5 and 50.0 mV
     - 57.5, 54.0 and 59.0 mV

The slice is 27.5 um wide, so a column of fifteen slices along that side is about 410 um
long, where the floorplan for the wire estimates assumed about 15 um of pitch and 250 um
of line.

Cuts lost off Magic's grid
   The first drawing extracted 143 nets where the schematic has 47, with no contact
   between the Metal2 and Metal3 landings. Magic places via cuts on a grid of the cell
   that holds them, and a 0.2 um via painted in the top cell away from that grid gave no
   cut. Every via is now an instance of the kit's via generator, whose cut sits on its own
   cell's grid.

Half-unit capacitor length off the grid
   The generator centres a gate on its own origin, so the 0.165 um half-unit capacitors
   (trim array M47 and M53) came out 0.17 um long and failed LVS. They are drawn at
   0.16 um and widened by a 5 nm strip of poly. The strip brought the gate end within
   0.065 um of the contact's diffusion (Gat.d), so these two devices are generated with
   a diffusion-to-poly space of 0.075 um, which moves their contacts out by one grid step.

Contact too close to the widened half-unit gate
   At 0.34 um the half-unit capacitors are wider than a contact's diffusion, and the
   generator ignores the diffusion-to-poly space there. The 5 nm strip then left their
   diffusion contacts 0.105 um from the gate (Cnt.f, 0.11 um). They are now generated with
   the gate-to-contact distance raised from 0.19 to 0.195 um.

Resistor not recognised
   Magic draws the rppd body as PolyRes with GatPoly only under the heads, so a marker
   grown from the GatPoly alone covered the heads and left the resistor unrecognised by
   LVS. The marker now covers the PolyRes body as well.

Metal2 notch in the 1 um PMOS pair
   Drawn with their own Metal2 stripes, the two-finger reset devices M7 and M8 (1 um
   fingers) left 0.125 um between a stripe and its landing (M2.b). Every device but the
   quad now has Metal1 stripes and lands on Metal2 through its own via, which also took
   2 to 3 fF off dip and din.

pSD too close to a gate end without a contact
   With their gates contacted at the top alone, the trim capacitors' lower gate ends came
   0.22 um from the row ring's pSD (pSD.j, 0.3 um), because the generator sets its ring
   for a device with both contacts. A device contacted at the top alone now keeps 0.1 um
   more from its row's ring. Moving those gate contacts nearer the diffusion as well
   brought the landings within 0.18 um of each other on Metal1, Metal2 and Via1 (214
   errors) and took nothing off dip, so the 0.45 um contact distance of narrow and single
   fingers stays.

Metal5 stubs under the minimum area
   With the tracks 0.55 um apart, a port column that meets a single track (inp, refn) was
   0.14 um2 of Metal5 (M5.d, 0.144 um2). Every column now runs a landing's width past its
   last track.

Offset from one-sided routing
   With every column beside the widest rows and clk, clkb and the supplies in one column
   each, the extracted slice bisected its thresholds at +176 mV at the centre slice and
   the other two moved with it (``signoff sim signoff/slice.toml slice_delay``, tt,
   27 C). dip coupled 4.1 fF to clk and din 0.9 fF, and dip carried 5 fF more than din.
   With the columns mirrored, a column on each side for the unpaired nets and the outp
   and outn tracks arranged alike, the centre threshold was 8.3 mV, and -7.4 mV once the
   comparator's columns had moved next to the axis. That offset came from xp and xn,
   whose tracks under the quad differed by 0.9 fF, and which share charge with dip and
   din when clk rises. With those tracks drawn equally long the centre threshold was
   1.25 mV, with about 0.2 fF left between xp and xn. This was the earlier comparator.

Offset from the cross-coupled pair's tracks
   With M20 and M21 in the comparator PMOS row, the gate tracks ran clk, outn, outp,
   clkb, din, dip and cut from the row up. dip then lay beside cut (2.2 fF) and din beside
   clkb, 1.6 fF more on dip than on din to cut and 0.8 fF less to clkb. The centre
   threshold came out at +11.75 mV at tt and -40 C, and at 85 C no decision at code 15
   came within the cycle, because the bisection window no longer held the threshold
   (``signoff sim signoff/slice.toml slice_delay --corner tt``). With din and dip each
   between two cut tracks the two nets differ by 0.15 fF and the centre threshold is
   +1.75 mV on the same run.

Slow after extraction (open)
   The slice delay row holds the drawn slice alone to 0.65 ns, the macro's 0.85 ns less
   the clock tree's 0.20 ns. The schematic of the slice, with no wire loads, takes 0.353
   and 0.451 ns at tt (-40 and 85 C) and 0.543 and 0.617 ns at ss_cold, and with the
   schematic's own estimates added (4.5 fF on dip and din, 1.8 fF on outp and outn, 2 fF
   on clk and clkb, 1 fF on each input) it takes 0.652 ns at ss_cold and 85 C (a
   development copy of the slice netlist with those loads, on the slice bench with
   ``signoff sim``). The attempts on the present comparator, each on
   ``signoff sim signoff/slice.toml slice_delay --corner tt`` at 85 C:

   .. list-table::
      :header-rows: 1

      * - Drawing
        - Size
        - dip wiring
        - Delay
      * - earlier floorplan, M20 and M21 beside M7 and M8, Metal2 stripes
        - 77.2 by 99.7 um
        - 36.1 fF
        - 2.0 ns (no code-15 decision within the cycle, from the offset above)
      * - Metal1 stripes, dip and din tracks alike
        - 77.2 by 102.3 um
        - 33.6 fF
        - 0.729 ns
      * - one guard ring a row
        - 56.2 by 100.9 um
        - 29.7 fF
        - 0.697 ns
      * - trim decode in two PMOS rows, trim columns beside the comparator's, tracks
          0.2 um nearer their rows
        - 27.5 by 102.3 um
        - 28.8 fF
        - 0.695 ns
      * - trim capacitors and M18 to M21 contacted at the top alone
        - 27.5 by 102.4 um
        - 24.3 fF
        - 0.696 ns
      * - every gate but four contacted at the top alone
        - 27.5 by 101.5 um
        - 24.2 fF
        - 0.688 ns

   The last two drawings took 4.6 fF off dip, which shortened the code-0 delay at 85 C from
   0.652 to 0.622 ns, but the worst case at code 15 (slice 15, rising) moved by 7 ps only.
   At ff_hot and 85 C that case went from 0.633 to 0.664 ns (``signoff run
   signoff/slice.toml``), while code 0 takes 0.54 ns. There the extracted slice at code 15
   rises in 0.664 ns and falls in 0.506 ns at slice 15, where the schematic takes 0.406 and
   0.400 ns (``signoff sim signoff/slice.toml slice_delay --corner ff_hot``, with and
   without ``--schematic``). Those code-15 figures were read at a threshold that the bench
   had placed too low (see the next note), so the rising case had less than its 10 mV of
   overdrive and the falling case more, which probably accounts for the difference.
   Of the 24.2 fF then on dip, 5.8 fF were the trim capacitors' gates and their track (the
   same drawing extracted with those gates on vss). The coupling of dip to outp, 4.1 fF,
   was taken for M18's gate against its drains, but 2.2 fF of it went once the dip and
   outp columns no longer lay side by side. The drain of M20 couples 3.8 fF to its fs
   sources and the drain of M5 2.8 fF to its xp sources, inside the devices as the
   generator draws them. Gathering the trim capacitors into the comparator NMOS row took
   1.8 fF off dip and made the slice 36.7 um wide, and four fingers of 3 um for M20 and
   M21 added 1 fF on dip, so neither was kept.

   With the trim capacitors at 0.72 um, removing the wiring of one pair of nets from the
   extracted netlist took 138 ps off the worst code-15 case at tt and 85 C for dip and
   din, 117 ps for outp and outn, 49 ps for d and db and 20 ps for clk and clkb. The later
   attempts therefore moved nets that swing against each other apart. Each was run on the
   development copy of the bench that holds code 15 (worst of slices 1, 8 and 15):

   .. list-table::
      :header-rows: 1

      * - Drawing
        - dip wiring
        - tt, 85 C
        - ss_cold, 85 C
      * - trim capacitors at 0.72 um
        - 24.2 fF
        - 0.683 ns
        - 1.082 ns
      * - outp and outn apart (a clk or clkb track between them, xp between the dip and outp
          columns), clk and clkb columns apart, a cut track between dip and din
        - 23.5 fF
        - 0.650 ns
        - 0.982 ns
      * - d and db tracks apart and away from xs, the extra cut track removed
        - 22.6 fF
        - 0.641 ns
        - 0.956 ns
      * - M18 and M19 at 4 um (not kept)
        - 22.4 fF
        - 0.588 ns
        - 0.901 ns

   A tail of 12 um instead of 8 um took 4 ps off at ss_cold and 85 C (development copy
   of the extracted netlist, junction areas unchanged), so it was not drawn. M18 and M19
   at 4 um hand over to the latch before the first stage has gained enough: the gain fell
   to 2.4 and 3.0 V/V at slice 8 and 2.0 and 2.4 V/V at the outer slices at ss_cold (-40
   and 85 C), below the 3 and 2.5 V/V of the gain rows, and the centre noise rose to
   0.86 mV rms (``signoff sim signoff/vanflash.toml noise --corner ss_cold``, schematic).
   On the figures of the delay table above, the row is met at tt and ff_hot and missed at
   ss_cold, where the schematic without wire loads already takes 0.617 ns at 85 C and the
   wiring on dip and on outp remains about 18 fF over the schematic's estimates.

   In the macro, with the clock tree and the mux, the delay bench read 0.634 and 0.772 ns
   at tt (-40 and 85 C) on that drawing, against the 0.85 ns row, and 0.994 and 1.298 ns at
   ss_cold (``signoff sim ... delay``, each corner).

   The second drawing gives the second stage its own rows directly below the latch rows,
   with the first stage's rows below them and above the trim capacitors (the row table
   above). The cut logic moved from the latch rows into the second stage rows, so
   outp, outn and cut no longer cross the first stage's rows, and the latch channels lost
   seven tracks. The slice grew from 102.4 to 115.3 um in height at the same width. The
   wiring changed as below (``signoff extract``, the second drawing with M18 and M19 at
   5 um). clkb grew because its columns now run from the second stage PMOS row down to R1
   beside the quad. With the second stage NMOS row above the PMOS row instead, clkb came
   to 17.8 fF but dip and din to 21.6 and 21.8 fF, so that order was not kept.

   .. list-table:: Wiring of the switching nets
      :header-rows: 1

      * - Net
        - First drawing
        - Second drawing
      * - dip, din
        - 22.6, 22.5 fF
        - 20.3, 20.4 fF
      * - outp, outn
        - 19.5, 19.5 fF
        - 15.2, 14.7 fF
      * - clk, clkb
        - 17.2, 16.6 fF
        - 9.3, 20.0 fF
      * - cut
        - 26.9 fF
        - 23.1 fF
      * - fs
        - 22.0 fF
        - 19.2 fF
      * - tl
        - 12.2 fF
        - 8.7 fF
      * - xp, xn
        - 12.1, 12.0 fF
        - 11.2, 11.1 fF
      * - outp_low, outn_low
        - 6.4, 6.3 fF
        - 7.3, 7.3 fF
      * - all nets
        - 525.4 fF
        - 514.6 fF

   .. list-table:: Slice delay at ss_cold, ``signoff sim signoff/slice.toml slice_delay``
      :header-rows: 1

      * - Drawing
        - -40 C
        - 85 C
      * - first drawing (code-15 copy of the bench)
        - 0.813 ns
        - 0.956 ns
      * - second drawing
        - 0.760 ns
        - 0.931 ns
      * - second drawing, M18 and M19 at 5 um (Comparator)
        - 0.763 ns
        - 0.882 ns

   The macro's delay bench then reads 0.595 and 0.709 ns at tt and 0.921 and 1.106 ns at
   ss_cold (-40 and 85 C, ``signoff sim ... delay``, at ss_cold one temperature a run), and
   0.606 ns at 700 MHz at tt. Both delay rows stay missed at ss_cold, where the slice's
   schematic alone takes 0.617 ns at 85 C, and the staircase bench still reads 15 wrong
   codes there (``signoff sim ... staircase --corner ss_cold``).

Power after extraction (open)
   The conversion bench at tt read 7.667 mW on the first drawing of the slice against the
   6.5 mW limit, where the schematic with its estimated wiring had read 5.60 mW (``.ci/run``
   on a clean clone). A development copy of the bench's deck, from a ``signoff sim`` run
   folder, fed the clock tree, the muxes, slice 8 and the other slices through supplies of
   their own and split that figure as follows.

   .. list-table:: Power at tt on the first drawing (development copy, 64 cycles)
      :header-rows: 1

      * - Part
        - Power
        - Budget
      * - clock tree, with the slices' clk and clkb loads
        - 2.057 mW
        - 1.2 mW
      * - fifteen slices (comparator, trim array, SR latch, DAC gate loads)
        - 4.558 mW
        - 2.4 mW
      * - fifteen muxes
        - 0.360 mW
        - in the reserve
      * - ladder, drawn from its ends and counted at vdd
        - 0.692 mW
        - 1.0 mW
      * - total
        - 7.667 mW
        - 6.5 mW

   A second copy, over the first 20 cycles, fed slice 8's PMOS sources through one supply
   for each group of devices. Of the slice's 308 uW, 105 uW flow through the feedback
   pair's switch M22, 79 uW through the second stage's tail M13, 72 uW through the reset
   devices M7 and M8, 41 uW through the cut logic, 11 uW through the SR latch, and nothing
   through the trim decode. The feedback pair holds the winning side of dip and din high
   against its quad until cut rises, about 0.5 ns after the decision at tt, and the tail
   current flows through M18 and M19 until dip and din have fallen.

   Each extracted net's share was estimated as its wiring capacitance times vdd times its
   rising swing per cycle times 500 MHz, with the swing taken from slice 8's waveforms in
   the first copy. The wiring takes 136.5 uW of each slice, or 2.05 mW in all, and the
   0.38 mW of it on clk and clkb is drawn through the clock tree. Note that outp and outn
   swing less than the supply on average, because each rises only in the cycles that it
   wins, and that d and db switch only when the code changes.

   .. list-table:: Wiring power of slice 8 on the first drawing, largest first
      :header-rows: 1

      * - Net
        - Wiring
        - Rising swing a cycle
        - Power
      * - cut
        - 26.9 fF
        - 1.26 V
        - 20.3 uW
      * - dip, din
        - 22.6, 22.5 fF
        - 1.14, 1.09 V
        - 15.4, 14.7 uW
      * - clk, clkb
        - 17.2, 16.6 fF
        - 1.26, 1.26 V
        - 13.1, 12.6 uW
      * - outp, outn
        - 19.5, 19.5 fF
        - 0.81, 0.60 V
        - 9.5, 7.0 uW
      * - nd
        - 10.1 fF
        - 1.23 V
        - 7.4 uW
      * - fs
        - 22.0 fF
        - 0.53 V
        - 7.0 uW
      * - tl
        - 12.2 fF
        - 0.81 V
        - 6.0 uW
      * - xp, xn
        - 12.1, 12.0 fF
        - 0.51, 0.51 V
        - 3.7, 3.7 uW
      * - xs, xr, outp_low, outn_low, cut_mid
        - 6.3 to 8.1 fF
        - 0.47 to 0.79 V
        - 2.0 to 3.2 uW each
      * - d, db
        - 12.6, 14.0 fF
        - 0.13, 0.11 V
        - 0.9 uW each

   The attempts, each on ``signoff sim signoff/vanflash.toml conversion --corner tt``:

   .. list-table::
      :header-rows: 1

      * - Change
        - Power at tt
      * - first drawing
        - 7.667 mW
      * - second stage rows beside the latch rows (Layout, slow after extraction)
        - 7.407 mW
      * - and M18 and M19 at 5 um (Comparator, second-stage input pair narrowed)
        - 7.274 mW
      * - and slice clock buffers at 3 um by 1.5 um (Clock tree, smaller slice buffers),
          not kept
        - 6.998 mW

   Two sizes were tried on development copies of the conversion deck (first 20 cycles)
   and of the slice delay deck at ss_cold and 85 C, both on the second drawing with M18
   and M19 at 6 um, and not kept. M22 at 8 um saved 0.12 mW and slowed the slice by
   58 ps, and M13 at 5 um saved 0.10 mW and slowed it by 15 ps. A faster cut saved
   nothing (Comparator, feedback current after the decision). What remains over the limit
   lies in the first stage, whose feedback and reset took 177 uW of a slice on the first
   drawing, and in the clock tree. The slices' clkb loads there include the kick
   neutralisation's R1 and its four 1 um by 1 um capacitors on nd, which by the device
   sizes and the 10 fF of nd wiring come to about 46 fF a slice at full swing, some
   0.5 mW in all.

First decision after a code change
   The slice delay bench changes the trim code in the same reset half as its first probe,
   half a cycle before the clock edge that decides it. On the extracted slice that first
   decision at code 15 came out high with the input at 22 mV, although
   with the code held from the start the threshold lies 29 to 55 mV above code 0. Every
   later probe then came out low, and the bisection ended at 21.75 mV for all three
   slices at every corner (``signoff run signoff/slice.toml``). The decisions 10 mV either
   side of that level are wrong, so the bench reports 2 ns at code 15. The 0.34 um array
   also ended at 21.75 mV at tt and 85 C, so its 20.5 mV reach there may be this limit
   too. The schematic decides that first probe correctly. A development copy of the bench
   that waits one cycle after the code change found the same code-15 thresholds as the
   held code at tt and 85 C, and read 0.640 ns as its worst case there. Whether dip and
   din are not yet restored after the capacitors switch, or the trim decode is still
   settling, was not traced.
   The slice bench and the macro's delay bench now let one cycle pass after each code
   change before the first probe.

Decision read on both latch outputs
   With the drawn slice's wiring on the noise bench, the losing latch output rose to about
   0.46 V and turned back without crossing half the supply, and the post, which asked both
   outputs for a crossing, stopped at ss_cold and -40 C (``signoff sim ... noise --corner
   ss_cold``). The decision is now the first crossing of either output, and the bench then
   read 0.961 mV rms and gains of 5.1 and 3.7 V/V at ss_cold and 85 C.

Crossed corners
---------------

The locked corners pair the slow models with 1.08 V, -40 C and the wcs passives, and the fast
models with 1.32 V, 85 C and the bcs passives. The specification's ranges of supply,
temperature and process also allow the crossings below, which ``corners/crossed.toml`` adds to
the project configuration. Each block's shortest bench was run once at each crossing with
``signoff sim corners/crossed.toml BENCH --corner NAME -j 1``, as ``make crossed`` does. These runs are not part of CI.

.. list-table:: Crossings
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistors, capacitors and HBT
   * - ss_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - ss_cold_high
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - ff_cold_low
     - ff
     - 1.08 V
     - -40 C
     - bcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs

Rows with ``at temp`` (noise, gain, delay, hold and outer threshold) run at -40 and 85 C at
every corner, so at a crossing their bench runs at both ends, one of which is the corner's own
temperature. The table gives the temperature of the worse figure. The ladder and conversion
benches run at the corner's own temperature. The trim bench trims at 27 C and 1.2 V on the
corner's models and passives, holds the found codes at the four ends of supply and temperature,
and takes the untrimmed offset, range and cover at the corner's own supply and temperature. Its
threshold error, drift and gate boost therefore depend on the models and passives alone, and
ss_hot and ss_cold_high give the same figures, as do ff_cold_low and ff_hot_low. For the same
reason the noise and delay decks of ff_hot_low are exactly those of ff_cold_low, which were not
run a second time, and ss_hot at -40 C is the locked ss_cold corner.

The trim bench ran two samples (``--samples 2``), and each trim figure is the worse of
samples 1 and 2. The offset sigma rows need 20 samples and are left out of the table.

.. list-table:: Figures from ``signoff sim corners/crossed.toml BENCH --corner NAME -j 1``
   :header-rows: 1

   * - Row (bench)
     - Limit
     - ss_hot
     - ss_cold_high
     - ff_cold_low
     - ff_hot_low
     - ff_hot_wcs
     - ss_cold_bcs
   * - ladder_span (ladder)
     - at most 0.5 mV
     - 0.4318
     - 0.3959
     - 0.4975
     - 0.4687
     - 0.4318
     - 0.4975
   * - noise (noise)
     - at most 1.5 mV rms
     - 1.179 at 85 C
     - 0.962 at 85 C
     - 1.346 at 85 C
     - 1.346 at 85 C (ff_cold_low run)
     - 1.048 at 85 C
     - 1.189 at 85 C
   * - gain_centre (noise)
     - at least 3 V/V
     - 3.322 at -40 C
     - 6.217 at -40 C
     - 3.938 at -40 C
     - 3.938 at -40 C (ff_cold_low run)
     - 70.065 at -40 C
     - 3.069 at -40 C
   * - gain_outer (noise)
     - at least 2.5 V/V
     - 2.775 at -40 C
     - 5.987 at -40 C
     - 3.233 at -40 C
     - 3.233 at -40 C (ff_cold_low run)
     - 50.936 at -40 C
     - 2.546 at -40 C
   * - delay (delay)
     - at most 0.85 ns
     - 0.803 at 85 C
     - 0.649 at 85 C
     - 0.572 at 85 C
     - 0.572 at 85 C (ff_cold_low run)
     - 0.524 at 85 C
     - 0.789 at 85 C
   * - delay_hold (delay)
     - 0 cycles
     - 0 at -40 and 85 C
     - 0 at -40 and 85 C
     - 0 at -40 and 85 C
     - 0 at -40 and 85 C (ff_cold_low run)
     - 0 at -40 and 85 C
     - 0 at -40 and 85 C
   * - threshold_outer (delay)
     - at most 2 mV
     - 0.375 at -40 and 85 C
     - 0.375 at -40 and 85 C
     - 0.375 at -40 and 85 C
     - 0.375 at -40 and 85 C (ff_cold_low run)
     - 0.375 at -40 and 85 C
     - 0.375 at -40 C
   * - conversion (conversion)
     - 0 codes
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - input_settling (conversion)
     - at most 1 mV
     - 1.759, missed
     - 0.490
     - 0.612
     - 0.735
     - 0.601
     - 1.572, missed
   * - power (conversion)
     - at most 6.5 mW (tt)
     - 4.56
     - 6.83
     - 5.18
     - 5.36
     - 8.09
     - 4.61
   * - threshold_error (trim)
     - at most 4 mV
     - 2.31
     - 2.31
     - 1.38
     - 1.38
     - 1.69
     - 1.56
   * - drift (trim)
     - at most 7 mV
     - 2.97
     - 2.97
     - 5.16
     - 5.16
     - 5.47
     - 2.66
   * - trim_range (trim)
     - at least 20 mV
     - 27.50
     - 18.50, missed
     - 33.75
     - 39.50
     - 37.75
     - 21.25
   * - trim_cover (trim)
     - at least 0 mV
     - 16.38
     - 12.25
     - 21.88
     - 23.12
     - 26.88
     - 12.75
   * - gate_boost (trim)
     - at most 1.65 V
     - 1.600
     - 1.600
     - 1.601
     - 1.601
     - 1.602
     - 1.599

Trim range at ss and 1.32 V (missed)
   At ss_cold_high the full code moved the threshold by 18.5 mV in sample 1 and 19.5 mV in
   sample 2, against the 20 mV limit (trim bench, ss_cold_high). The bench prints only the
   smaller reach. Its probes in each sample's ``trim_measure.log`` put that reach at slice 8
   toward positive codes in both samples, about 19 mV, against 22 to 23 mV toward negative
   codes and 24.6 to 27.4 mV at slices 1 and 15. At 1.08 V and -40 C on the same models,
   slice 8 of the same samples reached 20.8 to 21.8 mV both ways with the wcs passives
   (trim bench, ss_cold, which printed 20.5 mV for sample 2) and 21.8 to 22.8 mV with the
   bcs passives (trim bench, ss_cold_bcs). Without mismatch, the delay bench moves slice 8
   by +23.4 and -22.9 mV at codes +15 and -15 at 1.32 V (delay bench, ss_cold_high, -40 C)
   and by +23.4 and -23.9 mV at 1.08 V (delay bench, ss_hot, -40 C), so the loss toward
   positive codes at 1.32 V appears in the trim bench's samples only. The centre slice has
   the smallest step, and the locked ss_cold corner takes the range at 1.08 V alone, where
   these two samples leave 0.5 mV of margin. Whether the sign decode or the capacitors that
   it selects lose reach at 1.32 V was not found from these runs.

Input settling at ss and 1.08 V (missed)
   The worst input error at a rising edge was 1.759 mV at ss_hot and 1.572 mV at
   ss_cold_bcs, against the 1 mV budget (conversion bench at each). At every crossing the
   worst error follows the same four-code step (level 15 to 11), lies on the side of the
   previous level and is alike at slices 1, 8 and 15 within 20 uV, so it is the settling of
   the muxes and the line rather than the kick of one slice. Both misses are on the slow
   models at 1.08 V, where the boosted gate sits at 1.24 to 1.32 V, against 1.51 to 1.61 V at
   1.32 V. The same models and supply gave 1.27 mV with the wcs passives at -40 C (ss_cold,
   in the mux note on input settling above, not run again here). At 85 C the boosted NMOS
   switch most likely conducts less, because at this gate drive the lower mobility outweighs
   the lower threshold. The boost divider is two cap_cmim, so its ratio does not follow the
   cap corner, and the 0.3 mV that the bcs passives add at -40 C was not traced. The row is
   judged at tt and ss_cold alone, so CI sees neither crossing. The switch's on-resistance
   was not measured at these crossings.

Gain at ss with the bcs passives
   At ss_cold_bcs and -40 C the first-stage gain is 3.069 V/V at slice 8 and 2.546 V/V at
   the outer slices (noise bench), against 3.322 and 2.775 V/V with the wcs passives at the
   same models, supply and temperature (the ss_hot run at -40 C). The latch takes over 4 ps
   earlier (195 against 199 ps after the clock at slice 8), which fits the lighter wire
   estimates on dip and din at bcs leaving the feedback pair less time to build up. Both
   rows are met with about 2 % margin, and the locked corners never pair the slow models
   with the bcs passives.

Ladder span at -40 C with the bcs resistors
   The ladder bench depends only on the resistor corner and the temperature. With the bcs
   resistors at -40 C (ff_cold_low and ss_cold_bcs) it reads 0.4975 mV, 2.5 uV under the
   0.5 mV limit, against 0.469 mV with the bcs resistors at 85 C (ff_hot_low, the same
   deck as at ff_hot) and 0.396 mV with the wcs resistors at -40 C (ss_cold_high).
   This pairing is the ladder's worst case, and the locked corners do not reach it.

Power at 1.32 V
   The power row is judged at typical alone. The conversion bench read 6.83 mW at
   ss_cold_high and 8.09 mW at ff_hot_wcs, and 4.56 to 5.36 mW at 1.08 V.

The conversion bench took 23 and 24 minutes of CPU at ss_cold_high and ss_cold_bcs, about
three times its time at the other crossings, and no run failed to finish.

.. list-table:: CPU time of each run in minutes, from the user time of ``signoff sim``
   :header-rows: 1

   * - Bench
     - ss_hot
     - ss_cold_high
     - ff_cold_low
     - ff_hot_low
     - ff_hot_wcs
     - ss_cold_bcs
   * - ladder
     - 0.03
     - 0.03
     - 0.03
     - 0.03
     - 0.03
     - 0.04
   * - noise
     - 3.1
     - 3.2
     - 2.9
     - as ff_cold_low
     - 3.0
     - 3.8
   * - delay
     - 8.5
     - 10.2
     - 8.5
     - as ff_cold_low
     - 11.9
     - 10.7
   * - conversion
     - 8.2
     - 23.0
     - 7.5
     - 9.3
     - 9.8
     - 24.2
   * - trim (two samples)
     - 7.6
     - 8.0
     - 8.0
     - 9.0
     - 9.5
     - 8.8

On the first drawing of the slice
   The crossings were run again once the first drawing of the slice stood extracted in all
   fifteen places, before its second stage moved beside the latch, with the same commands
   in two streams side by side. The gain figures in this table come from gain probes that
   each followed a decision of their own sign, before the noise bench took every probe
   after a preset (see the noise bench's note on memory in the gain).

   .. list-table:: Figures on the drawn slice, from ``signoff sim corners/crossed.toml BENCH --corner NAME -j 1``
      :header-rows: 1
   
      * - Row (bench)
        - Limit
        - ss_hot
        - ss_cold_high
        - ff_cold_low
        - ff_hot_low
        - ff_hot_wcs
        - ss_cold_bcs
      * - ladder_span (ladder)
        - at most 0.5 mV
        - 0.4317918
        - 0.3959365
        - 0.4974872
        - 0.4686514
        - 0.4317918
        - 0.4974872
      * - noise (noise)
        - at most 1.5 mV rms
        - 0.9611 at 85 C
        - 0.7861 at 85 C
        - 1.1349 at 85 C
        - 1.1349 at 85 C
        - 0.889 at 85 C
        - 1.0163 at 85 C
      * - gain_centre (noise)
        - at least 3 V/V
        - 5.117 at 85 C
        - 17.268 at -40 C
        - 15.223 at -40 C
        - 15.223 at -40 C
        - 115.566 at -40 C
        - 4.644 at 85 C
      * - gain_outer (noise)
        - at least 2.5 V/V
        - 3.652 at 85 C
        - 20.802 at -40 C
        - 11.04 at -40 C
        - 11.04 at -40 C
        - 87.92 at -40 C
        - 3.381 at 85 C
      * - delay (delay)
        - at most 0.85 ns
        - 1.2976 at 85 C, missed
        - 0.8442 at 85 C
        - 0.7434 at 85 C
        - 0.7434 at 85 C
        - 0.6596 at 85 C
        - 1.3383 at 85 C, missed
      * - delay_hold (delay)
        - 0 cycles
        - 0 at -40 C
        - 0 at -40 C
        - 0 at -40 C
        - 0 at -40 C
        - 0 at -40 C
        - 0 at -40 C
      * - threshold_outer (delay)
        - at most 2 mV
        - 1.875 at -40 C
        - 1.375 at 85 C
        - 1.875 at -40 C
        - 1.875 at -40 C
        - 1.375 at -40 C
        - 1.875 at -40 C
      * - conversion (conversion)
        - 0 codes
        - 55, missed
        - 0
        - 0
        - 0
        - 0
        - 55, missed
      * - input_settling (conversion)
        - at most 1 mV
        - 2.097, missed
        - 0.808
        - 1.066, missed
        - 1.236, missed
        - 1.05, missed
        - 1.99, missed
      * - power (conversion)
        - at most 6.5 mW (tt)
        - 5.6511
        - 8.6915, missed
        - 6.9266, missed
        - 6.768, missed
        - 10.1318, missed
        - 5.7838
      * - threshold_error (trim)
        - at most 4 mV
        - 1.125
        - 1.125
        - 2.437
        - 2.437
        - 1.875
        - 2.125
      * - drift (trim)
        - at most 7 mV
        - 3.281
        - 3.281
        - 3.906
        - 3.906
        - 4.219
        - 3.281
      * - trim_range (trim)
        - at least 20 mV
        - 34.75
        - 27.5
        - 41.75
        - 49.75
        - 50.25
        - 23.75
      * - trim_cover (trim)
        - at least 0 mV
        - 28.375
        - 23.625
        - 33.125
        - 36.625
        - 41.875
        - 21.875
      * - gate_boost (trim)
        - at most 1.65 V
        - 1.5993
        - 1.5993
        - 1.598
        - 1.598
        - 1.5996
        - 1.5989

   The slow models at 1.08 V and 85 C decide late on the drawn slice (the delay row at
   ss_cold and 85 C), so ss_hot and ss_cold_bcs read 55 wrong codes in the conversion bench
   and 1.298 and 1.338 ns in the delay bench. Input settling is missed at five crossings,
   worst at ss_hot (2.097 mV), from the kick that the drawn slice's longer lines carry. The
   power row, which the specification states at typical, reads 6.77 to 10.13 mW at the
   crossings with the fast models or 1.32 V. The widened trim unit reaches 27.5 mV at
   ss_cold_high, where the earlier unit missed. The offset sigma rows, on two samples,
   miss at every crossing as at the locked corners. The centre noise goal of 0.8 mV rms is
   missed at ss_hot, ff_hot_low and ff_hot_wcs (at most 1.053 mV), and the 700 MHz goal is
   measured at tt alone. Every other row is met.

Model
-----

Parameters from the held slices
   The model takes its ladder from the ladder alone and its slices from slices 1, 8 and 15
   held on the whole ladder as in the trim bench, each with its own input pair through
   100 ohm. The slices between are interpolated linearly in their distance from the centre.
   At tt the held slices read offsets of -1.38, -1.38 and -1.62 mV, steps of 2.63, 2.63 and
   2.88 mV, 0.25 mV of memory and 0.45 ns at 10 mV from the clock at the slice, and five
   mismatch samples give an offset sigma of 5.3, 8.6 and 6.5 mV (``signoff sim ... model``,
   tt).

Delay without the clock tree
   The held slices take their clocks from the bench's sources, so the first cut's delay
   table left out the clock tree and read 0.45 ns at 10 mV. The bench now also runs the
   tree alone, with the delay bench's stand-in for each slice's clocked devices on every
   output, and adds its 0.111 ns (0.112 ns to slice 15) to the table, which then reads 0.56
   ns at 10 mV from the clk pin at code 0 (``signoff sim ... model``, tt). The table is taken
   at code 0, so it lies below the delay row, which takes the slowest of codes 0 and +-15.

Thresholds against the whole quantizer
   The first cut read 2.5 mV of agreement at tt against the 2 mV limit. Slice 8 agreed
   exactly (-1.375 mV in both), while slices 1 and 15 of the whole quantizer sat 2.5 and
   1.75 mV nearer the centre than the model (``signoff sim ... model``, tt). The held slices
   have an input pair each, and in the whole quantizer every slice shares one pair with the
   fourteen others, which is the shift that the kickback bench measures between the whole
   quantizer and the three held slices.

   The decision-dependent kick alone does not explain it. Slice 8 on one input pair with
   four aggressor slices, whose taps came from a second ladder that could be reversed, read
   -0.59 mV with every aggressor deciding 1 and -1.84 mV with every one deciding 0
   (development deck, tt, 0.125 mV bisection). That is 0.31 mV per aggressor, which would
   move slice 1, where the others all decide 0, outward by 2.2 mV, against the inward shift
   of the whole quantizer. It was not put into the model. Slice 1 with four aggressors on
   t8 deciding 0 moved 0.94 mV inward (same deck), because at the outer thresholds the
   shared lines sit at 0.56 and 0.84 V and the others' kick depends on that level as well
   (Tap pairs kicked unlike the signal pairs).

   The model then got a share per slice (``share_mv``), a normal-mode threshold shift from
   the other slices on the input pair. The bench first measured it on slices 1, 8 and 15,
   each on an input pair shared with four aggressor slices that decided as the other
   fourteen do at that threshold (all 0 at slice 1, all 1 at slice 15, two of each at
   slice 8) at about their mean overdrive, and scaled the shift by 14/4. With the kick
   dummies at 1 um the shares read 1.53, 0.66 and -0.66 mV, and the agreement was 1.0 mV at
   tt (``signoff sim ... model``, tt); the next note gives the present way. Trim mode ties
   each slice to its own taps, so the share stays out of the search. A bisection of the
   held slices to 0.0625 mV stopped on a time step too small with gear integration, so they
   stay at 0.25 mV.

Share from four aggressors after the dummies were widened
   With the kick dummies at 1.35 um the CI run of 4fa1f0a read an agreement of 3.5 mV at
   tt. The shares from four aggressors scaled by 14/4 were -1.09, 0.66 and +2.84 mV at
   slices 1, 8 and 15, so the model put slice 15 at 281.1 mV where the whole quantizer
   tripped at 277.6 mV. The dummies now cancel most of the edge charge of fifteen slices on
   one line, and what remains on a line with five slices and a third of the gate load is
   neither a third of it nor of the same sign. Each of slices 1, 8 and 15 now sits in a deck
   of its own, on an input pair shared with the other fourteen slices on their own tap
   pairs, and its shift is the share without scaling: 0.69, 0.31 and 0.56 mV, with an
   agreement of 1.25 mV and a DNL of 0.0875 LSB (``signoff sim ... model``, tt). The three
   shared decks take about 3.5 minutes of the bench's 10.4 (one run beside others on the machine).

DNL over mismatch
   Two hundred draws in the model, each with the sampled offset sigma, trimmed by the search
   with noise and bisected without it, give a worst DNL of 0.094 LSB at tt. No trimmed code
   sat at full scale. The draws vary the offsets alone, with the steps, memory and ladder as
   measured without mismatch.

Bench cost
   The bench took 12.2 core-minutes at tt for the first cut, 13.7 with the shared input
   pairs and 15.0 with the clock tree run. Of the 13.7, about 2 minutes go to the held
   slices, 1.5 to the shared pairs, 3.5 to the five mismatch samples, 1 to the noise deck,
   5.5 to the whole quantizer and a quarter to the draws in Icarus (times of the run's
   files). The tree run itself takes about a quarter of a minute.

Presets too short for a planted tap pair
   With the planted fault ``tap_pair`` applied to a copy, the held slices read offsets of
   +75.9 mV at slice 1, -1.1 mV at slice 8 and -78.4 mV at slice 15 (``signoff sim ...
   model``, tt). The bench then stopped twice on a preset, first in the transistor
   bisection and then in the model's, because a missed preset doubled its margin only three
   times, up to 64 mV beyond a 4 mV window. Both now double it five times. The harness
   part, rerun by hand on that run's parameter file, puts the model's thresholds of slices
   1 and 15 at -202.6 and +200.9 mV, against -279.9 and +277.6 mV without the fault. The
   conversion row catches the same fault with 53 wrong codes at tt (``signoff sim ...
   conversion``, on the patched copy).

Trim logic
----------

``rtl/trim_search.sv`` runs on clk. A search starts when trim_start rises, votes the sign
and then mag[3] down to mag[0], each step taking one settling cycle and seven counted
decisions, and holds trim_done once the fifth step is decided. trim_en, sign and mag follow
the trial code until trim_start falls, and the fuse codes pass through whenever the search
is idle.

The found codes are read out through a 75-bit shift register that is clocked by clk, not
by the tester's readout_clk. The tester must run clk during the search anyway, so the
readout adds no second clock domain to the block or to the flow. readout_clk and
readout_load each pass two synchronising registers, and a rising edge of the synchronised
readout_clk shifts the register by one bit. A load is ignored unless trim_done is high.
The bits leave slice 1 first, each slice as sign and then mag[3] down to mag[0].

.. list-table:: Readout timing at the tester (clk at 500 MHz)
   :header-rows: 1

   * - Signal
     - Rule
   * - readout_load
     - High for at least 3 clk periods while trim_done is high, then low for at least 3
       periods before the first rising edge of readout_clk.
   * - readout_clk
     - High and low for at least 5 clk periods each. The n-th rising edge puts bit n on
       readout_data.
   * - readout_data
     - Valid 5 clk periods after a rising edge of readout_clk until the next rising edge.
       The tester samples it at the falling edge of readout_clk.

The logic bench (``benches/logic_bench.sv``, run by ``make logic``) drives the model and the
search together with the parameters in ``tests/cases/logic_parameters.txt``. The vote error
and bias that it checks are defined in the design review under R6. A case known to miss is
printed as listed and left out of the failure count, with its figure.

.. list-table:: Logic bench and reset test (``signoff sim signoff/vanflash.toml logic``)
   :header-rows: 1

   * - Check
     - Result
   * - fuse_passthrough, 28 comparisons
     - 0 failures
   * - R2_nearest_code, 150 slice searches
     - 0 failures
   * - R7_centre_bisection, R7_found_code, R7_readout, R7_fused_code, R7_trimmed_threshold
     - 0 failures
   * - R6_vote_error, 41 offsets of 200 searches at slices 1 and 15
     - 0.483 mV rms against 0.5 mV, 0 failures
   * - R6_vote_bias, 1600 slice searches
     - -0.064 mV against 0.15 mV, 0 failures
   * - R6_search_spread, the same searches
     - 0.942 mV rms against 0.5 mV, listed and not counted
   * - reset_unknowns, inputs held at 0 and at 1
     - 0 unknown outputs

The run takes about 4 minutes of CPU, most of it the 8200 searches of R6_vote_error. With
the planted fault ``vote_short`` applied to a copy, the same bench reads a vote error of
0.615 mV and a bias of 0.262 mV, so 2 failures against none without it (``signoff sim ...
logic`` on the patched copy).

Vote error under noise (design review R6)
   The first logic bench judged the vote by the spread of the trimmed threshold, the rms
   over evenly spread offsets of the threshold found with 1.0272 mV rms of decision noise at
   slices 1 and 15 less the one found without noise. It read 0.942 mV against 0.5 mV
   (``signoff sim ... logic``). A search that ends one code away moves the threshold by a
   whole step (2.37 mV), so that spread goes as the square root of the vote's own noise
   times the step, and it is large even for a vote that works as planned. Three attempts
   were run, with VOTES raised by a parameter override in the logic bench by hand: 7 votes
   gave 0.942 mV, 15 votes 0.804 mV and 31 votes 0.683 mV. The same rule puts 0.5 mV near
   100 votes a step, and every vote is a clock cycle of the search in the transistor trim
   bench, so the search keeps seven votes. The figure stays in the bench as the listed miss
   R6_search_spread and in the open items.

   The vote itself is now judged by its transition. The sign step votes each outer slice
   200 times at each of 41 offsets within 2.5 mV of the vote's noiseless threshold, and the
   share of searches that find sign 0 gives the vote's spread (the square root of pi times
   the integral of P (1 - P)) and its centre. The larger of the two slices' root sum of
   squares reads 0.483 mV at slice 15 (spread 0.483 mV, centre -0.004 mV) and 0.470 mV at
   slice 1, against 0.5 mV. A majority of seven acts as one decision with about 0.46 times
   the decision noise, 0.47 mV here.

Vvp crash on a queue of wide vectors
   The first logic bench stopped with a segmentation fault in vvp at time 0, before any
   check had run, while one of its tasks held a queue of 75-bit vectors, even with that
   task never called (Icarus 13). The patterns now sit in a fixed array.

Unknown state hidden by an if
   An ``always_comb`` whose ``if (trim_en)`` chose between the trial and the fuse codes took
   the fuse branch while trim_en was unknown, so the reset test saw known codes before
   reset. The selection is now a conditional operator, which gives an unknown result where
   the two codes differ. The state register also leaves an unknown value through the
   default branch at the first clock edge, so the reset test counts the unknown outputs
   before that edge and fails when it finds none.

Timing at 500 MHz
   The first pass through the flow ended clock tree synthesis with -0.24 ns of setup slack
   at the slow corner from the state register to the mag outputs, and -0.09 ns into the
   readout register, whose load was gated by trim_done decoded from the state and fanned
   out to 75 registers (``4_cts_final.rpt`` of the flow run by hand). trim_en and trim_done
   are now bits of the state register, the readout's load and shift enables are
   registered, and the SDC gives trim_en, sign and mag two cycles, because the search never
   counts the first decision after a change of code or of trim_en. The decision inputs are
   constrained at 0.85 ns after clk, the specification's clock-to-code delay.

   The routed block then read +0.071 ns of setup slack at the slow corner in a run by hand
   and -0.067 ns in the first ``signoff sim ... flow``, whose sources differed only in the
   fuse selection written as a conditional operator. The placement moves with such small
   changes, so the slack must leave room for the spread. Both worst paths decoded the step
   counter or the vote counter before fanning out to the 60 trial registers. The sign step,
   the bit mask and the last vote cycle are now registers of their own, which gave +0.142 ns of setup and +0.119 ns of hold slack
   (``signoff sim ... flow``). The worst path then ran from a decision input through the
   adder of the vote count, and the count is now compared with the last decision without
   an adder. The block then routed with no violation and read +0.110 ns of setup slack at
   the slow corner and +0.122 ns of hold slack at the fast corner (``signoff sim ...
   flow``), its worst path running from the state register into the trial sign registers.

   A run of the flow took 11 to 18 minutes of CPU on two cores, most of it in detailed
   routing (6 to 15 minutes).
