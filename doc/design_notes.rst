Design notes
============

Each note records a design failure met while building the first cut, with its cause and
the fix taken. Figures name the deck and corner that made them. Development decks are not
kept in the repository, and their figures were not rerun after the fix unless a project
bench is named.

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
   settled to 4.9 mV at ss_cold (development settling deck). The gates are now driven
   statically.

PMOS well on vdd
   With the PMOS wells on vdd, the PMOS was weak below 0.66 V, and switches wide enough to
   compensate put about 1.7 pF on each input line (7.4 mV settling error at tt, development
   settling deck). Each PMOS well is now tied to the node it switches, which removes the
   body effect and gives 2.5 times the conductance at 0.62 V at ss_cold.

Narrow NMOS fingers
   At ss_cold the lv NMOS is much weaker in narrow fingers (106 kohm um at 0.62 V with
   1.25 um fingers against 31 kohm um at 10 um, development on-resistance deck). The normal
   path NMOS is drawn as one finger, 2.5 um wide at 0.35 um, which gives at most 4.03 kohm
   over 0.54 to 0.86 V at ss_cold.

A static gate drive above vdd, the other candidate for the switch, needs a clock or a
boosted supply that the mux does not have, and was not tried.
