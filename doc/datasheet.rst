vanflash datasheet
==================

vanflash is a 4-bit flash quantizer hard macro with production offset trim, made for the
direct delta-sigma receiver of a sub-GHz radio on IHP SG13G2. Fifteen double-tail
comparators with differential-difference inputs compare the input pair against the
symmetric tap pairs of one rppd reference ladder, so slice k trips at (k - 8) x 40 mV and
the thermometer code spans 640 mV differential in 40 mV steps. Each slice trims its own
offset with switched MOS capacitors on its first-stage outputs (a sign bit and four binary
magnitude bits) and holds its bit for a whole cycle in an SR latch that drives one switch
gate of the loop's feedback DAC. In trim mode every slice compares its own tap pair against
itself, and the trim logic (``trim_search``) finds each slice's code by a five-step
successive approximation with majority votes. The codes are read out serially, written to
fuses, and the fuse codes then drive the slices.

The macro uses sg13_lv devices only and works from a single supply of 1.08 to 1.32 V at
-40 to 85 C.

Block diagram
-------------

::

   vrefp --[5 ohm]--+-- ladder: 16 x rppd, cap_cmim at t1..t15 --+--[5 ohm]-- vrefn
                                      | t_k, t_16-k
   vinp, vinn --[100 ohm]--> trim_mux[k] --> comparator[k] --> sr_latch[k] --> d[k], db[k]
                                ^               dip, din ^ clk[k], clkb[k]
   trim_en ---------------------+                  |     |
   sign[k], mag[k][3:0] ----------------> trim_array[k]  clock_tree <-- clk --[100 ohm]

   trim_search: d[15:1] in trim mode -> trial codes; fuse codes otherwise -> sign, mag
                found codes -> readout_data (serial, to the fuse programmer)

The resistors drawn at the pins are the source impedances of the benches, not part of the
macro. A slice is the comparator, its trim array and its SR latch. It is the drawn cell,
and the extracted slice is placed in all fifteen positions. The ladder, the muxes and the
clock tree are schematic cells with estimated wiring.

Pins
----

The macro (``spice/vanflash.spice``) has flat pin names, since SPICE has no buses.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Type
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, shared by the analog core and the trim logic
   * - vinp, vinn
     - analog in
     - signal pair, common mode 0.7 V, full scale +-320 mV differential
   * - vrefp, vrefn
     - analog in
     - ladder ends, 0.86 V and 0.54 V at the pins
   * - clk
     - in
     - sample clock, 500 MHz, 50 % duty
   * - trim_en
     - in
     - trim mode, ties each slice's signal inputs to its own tap pair
   * - sign1 .. sign15
     - in
     - trim sign of each slice
   * - mag1_0 .. mag15_3
     - in
     - trim magnitude of each slice, ``magk_3`` the most significant bit
   * - d1 .. d15
     - out
     - thermometer code, d_k high when vinp - vinn lies above slice k's threshold
   * - db1 .. db15
     - out
     - complement of d_k

The trim logic is a separate digital block (``rtl/trim_search.sv``). Its sign and mag
outputs drive the macro pins of the same names, and its trim_en output drives the
macro's trim_en.

.. list-table::
   :header-rows: 1
   :widths: 28 10 62

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - the macro's sample clock
   * - rst_n
     - in
     - asynchronous reset, active low
   * - trim_start
     - in
     - starts a search when raised, and ends trim mode when lowered
   * - decision[15:1]
     - in
     - d1 .. d15 of the macro
   * - fuse_sign[15:1], fuse_mag[15:1][3:0]
     - in
     - fused codes, passed to sign and mag whenever no search runs
   * - trim_en
     - out
     - high from the search's start until trim_start falls
   * - sign[15:1], mag[15:1][3:0]
     - out
     - trial codes during the search and after it, fuse codes otherwise
   * - trim_done
     - out
     - high once the search has ended, until trim_start falls
   * - readout_load, readout_clk
     - in
     - capture and shift of the found codes
   * - readout_data
     - out
     - serial found codes

Operation
---------

Code and thresholds
   Slice k compares vinp - vinn against (k - 8) x 40 mV, so the thresholds lie at 0,
   +-40 mV and so on up to +-280 mV. The output code is the number of d bits that are
   high, and code n covers the 40 mV interval centred on (n - 7.5) x 40 mV. The reference
   is defined at the vrefp and vrefn pins (0.86 V and 0.54 V), so any drop in the feeds
   ahead of the pins must be corrected by the source.

Timing
   Each comparator decides at the rising edge of clk and resets while clk is low. The SR
   latch holds d and db through the reset half, so the code is valid from the
   clock-to-code delay after one rising edge until the same delay after the next. The
   benches change the input at the falling edge of clk, and the loop should do the same.
   The boosted gate rail of the muxes needs about two clock cycles after the clock starts,
   so the first two decisions are not valid.

Trim code
   A slice's signed code is +mag when its sign bit is 1 and -mag when it is 0. One unit
   moves the threshold by a median of 2.375 mV at the centre slice and 2.875 mV at the
   outer slices at tt (table below), and the full code reaches at least 26.5 mV either
   way at every corner. While trim_en is high the trim array adds half a unit on the side
   opposite the sign, so that the search settles on the nearest code and not the one
   below it. The half unit is absent in normal mode.

Electrical characteristics
--------------------------

Every figure comes from the CI run of 21 December 2026 (``signoff run`` of
``signoff/vanflash.toml`` and ``signoff/slice.toml`` on a clean clone of commit 4fa1f0a,
with the kick dummies at 1.35 um), except the model rows, which come from the CI run of
commit b522c9a, after the model bench's share was taken from all fourteen other slices;
every other figure of that run was the same.
Min and max are taken over the three corners (tt at 1.2 V and 27 C, ss_cold at 1.08 V and
-40 C with slow passives, ff_hot at 1.32 V and 85 C with fast passives), over both
temperature ends where a row runs at -40 and 85 C, and over the 20 fixed-seed mismatch
samples where a row has samples. Typ is the tt figure, given at -40 and 85 C where the
row runs at both ends, and as the median of the 20 samples where it has samples.
"Extracted" means the drawn slice's extracted netlist in all fifteen places with the
macro's wiring estimated. Each of d and db drives one 2 um / 0.13 um sg13_lv NMOS gate and
15 fF of wiring in every figure. A heavier load lengthens the clock-to-code delay. The noise
and gain rows hold dip and din by sources, so they simulate the slice's schematics with its
extracted wiring lumped to ground. The noise rows hold dip and din at their mean level over
the integration phase, from clk at half the supply to take-over, and add the reset and latch
terms to the integration term in rss. The run's own
table labels every figure of the macro as schematic, because its configuration is of kind
models, while its netlists hold the extracted slice. Limits marked "budget" are the
design's own allocations and not limits of the specification.

.. list-table::
   :header-rows: 1
   :widths: 27 9 10 9 9 13 12 11

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - View
     - Status
   * - Clock pin to code, 10 mV overdrive, 500 MHz, opposite previous decision, slices 1, 8 and 15
     - 0.4457
     - 0.597, 0.7114
     - 1.1133
     - ns
     - at most 0.85
     - extracted
     - missed at ss_cold (0.9219 at -40 C, 1.1133 at 85 C)
   * - Clock pin to code at 700 MHz (stretch)
     -
     - 0.6072
     -
     - ns
     - at most 0.55
     - extracted
     - missed
   * - Drawn slice alone, clk to code at 10 mV
     - 0.3561
     - 0.4754, 0.5802
     - 0.8884
     - ns
     - at most 0.65 (budget)
     - extracted
     - missed at ss_cold (0.7625 and 0.8884)
   * - Held d or db straying by more than a fifth of the supply, repeated decisions at 10 mV
     - 0
     - 0, 0
     - 0
     - cycles
     - 0
     - extracted
     - met
   * - Input-referred noise, worst of slices 1, 8 and 15 (estimate from .noise)
     - 0.7044
     - 0.7047, 0.9964
     - 1.0156
     - mV rms
     - at most 1.5
     - schematic with extracted wiring
     - met
   * - Noise of the centre slice (stretch, estimate from .noise)
     -
     - 0.8031
     -
     - mV rms
     - at most 0.8
     - schematic with extracted wiring
     - missed
   * - First-stage gain at take-over, slice 8
     - 3.603
     - 22.79, 33.51
     - 271.2
     - V/V
     - at least 3 (budget)
     - schematic with extracted wiring
     - met
   * - First-stage gain at take-over, worse of slices 1 and 15
     - 3.119
     - 18.47, 25.13
     - 246.1
     - V/V
     - at least 2.5 (budget)
     - schematic with extracted wiring
     - met
   * - Threshold error after trim, slices 1, 8 and 15 of the trim bench's three-slice circuit
     - 0.375
     - 1.5
     - 2.375
     - mV
     - at most 4
     - extracted
     - met
   * - Threshold error after trim at the whole quantizer's shared inputs, slices 1, 8 and 15 (tt)
     - 0.875
     - 2.375
     - 3.625
     - mV
     - at most 4
     - extracted
     - met in 20 samples (``make whole-trim``); samples 1 to 3 in CI read 2.375 to 3.125
   * - Drift with the 27 C, 1.2 V code held over 1.08 to 1.32 V and -40 to 85 C
     - 1.531
     - 3.281
     - 7.656
     - mV
     - at most 7
     - extracted
     - missed in sample 11 at tt and ff_hot, met at ss_cold (5.906)
   * - Trim range, smaller full-code shift of either sign
     - 26.5
     - 42.5
     - 55.5
     - mV
     - at least 20
     - extracted
     - met
   * - Trim cover, reach toward the untrimmed offset less that offset
     - 15.25
     - 33.75
     - 51.75
     - mV
     - at least 0
     - extracted
     - met
   * - Trim step, slice 8, at tt
     - 2.125
     - 2.375
     - 2.875
     - mV
     - about 2 (budget)
     - extracted
     -
   * - Trim step, slices 1 and 15, at tt
     - 2.125
     - 2.875
     - 3.125
     - mV
     - at most 2.5 (budget)
     - extracted
     - missed
   * - Untrimmed offset sigma, slice 8
     - 7.472
     - 9.134
     - 11.93
     - mV
     - at most 5 (budget)
     - extracted
     - missed
   * - Untrimmed offset sigma, slice 1
     - 7.426
     - 7.994
     - 10.41
     - mV
     - at most 5 (budget)
     - extracted
     - missed
   * - Untrimmed offset sigma, slice 15
     - 7.230
     - 9.118
     - 11.40
     - mV
     - at most 5 (budget)
     - extracted
     - missed
   * - Outer thresholds at code 0 without mismatch, slices 1 and 15 alone
     - 1.375
     - 1.375, 1.625
     - 2.375
     - mV
     - at most 2 (budget)
     - extracted
     - missed at ff_hot and 85 C (2.375)
   * - Outer thresholds at code 0 in the whole quantizer
     - 1.5
     - 1.5
     - 2.125
     - mV
     - at most 2 (budget)
     - extracted
     - missed at ff_hot (2.125)
   * - Normal-mode threshold against the three-slice trim bench
     - 1.0
     - 1.0
     - 3.5
     - mV
     - at most 1 (budget)
     - extracted
     - missed at ff_hot
   * - Normal-mode threshold error after the whole quantizer's own search
     - 1.875
     - 2.25
     - 5.625
     - mV
     - at most 1 (budget)
     - extracted
     - missed at every corner
   * - Staircase, wrong codes and bubbles
     - 0
     - 0
     - 15
     - codes
     - 0
     - extracted
     - missed at ss_cold
   * - Conversion, 64 cycles of a random walk, wrong codes and bubbles (tt only)
     -
     - 0
     -
     - codes
     - 0
     - extracted
     - met
   * - Power at 500 MS/s, with the ladder current (tt only)
     -
     - 7.339
     -
     - mW
     - at most 6.5
     - extracted
     - missed
   * - Input error at a rising edge, four-code steps (tt and ss_cold)
     - 1.238
     - 1.238
     - 2.54
     - mV
     - at most 1 (budget)
     - extracted
     - missed
   * - Boosted mux gate, three-slice trim bench over supply and temperature
     - 1.5981
     - 1.6017
     - 1.6075
     - V
     - at most 1.65
     - extracted
     - met
   * - Boosted mux gate, whole quantizer during the staircase
     - 1.3239
     - 1.4724
     - 1.6128
     - V
     - at most 1.65
     - extracted
     - met
   * - Ladder span t15 - t1 against 280 mV
     - 0.0007
     - 0.0007
     - 0.4687
     - mV
     - at most 0.5 (budget)
     - schematic (ladder alone)
     - met
   * - Model thresholds against the transistors, slices 1, 8 and 15 (tt)
     - 1.25
     - 1.25
     - 1.25
     - mV
     - at most 2
     - model and extracted
     - met
   * - DNL after trim over mismatch (stretch, tt)
     - 0.0875
     - 0.0875
     - 0.0875
     - LSB
     - none
     - model
     - reported
   * - Logic bench failures
     - 0
     - 0
     - 0
     - checks
     - 0
     - model with the RTL
     - met
   * - Unknown outputs after reset
     - 0
     - 0
     - 0
     - outputs
     - 0
     - RTL
     - met
   * - Route violations of trim_search in the stock flow
     - 0
     - 0
     - 0
     - markers
     - 0
     - routed
     - met
   * - Setup slack, slow and fast Liberty with a 5 % derate
     - +0.110
     - +0.110
     - +0.110
     - ns
     - at least 0
     - routed
     - met
   * - Hold slack, slow and fast Liberty with a 5 % derate
     - +0.122
     - +0.122
     - +0.122
     - ns
     - at least 0
     - routed
     - met

The model row bisects slices 1, 8 and 15 to 0.25 mV in the model, whose parameters come
from block runs at the same corner, and in the whole quantizer in transistors. Run by hand
at ss_cold and ff_hot (``signoff sim``) with the kick dummies at 1 um and the share taken
from four aggressor slices, the same bench read 2.0 and 1.0 mV; it has not been run there
since. DNL is the
worst over 200 mismatch draws in the model, each trimmed by the search running on the model.
The logic bench counts its failed checks. It also prints the spread of the trimmed
threshold under 1.0272 mV rms of decision noise, 0.942 mV rms, as a listed miss against
0.5 mV that it does not count, while the vote's own error reads 0.483 mV against 0.5 mV.
The slack figures are the worst over the flow's slow and fast Liberty corners.

The trim rows come from the trim bench, which holds slices 1, 8 and 15 with their muxes on
the whole ladder, runs the search in the cosimulated logic at 27 C and 1.2 V and then
bisects each threshold at the fused code. It injects no noise, because in trim mode the
signal pair and the tap pair share their nodes and any noise from the bench cancels. The
threshold error is the worse of the thresholds found after a decision of 0 and after a
decision of 1. The trim step is the shift from code 0 to code 1, printed only at tt.
The offset figures below are drawn from the same runs. Each slice of the trim bench has an
input pair of its own, so its threshold error leaves out the kick that the other fourteen
slices put on the shared vinp and vinn. The whole-trim bench measures the same row as the
product is used: the whole quantizer trimmed by its own logic at 27 C and 1.2 V, the found
codes fused and trim_en low, and slices 1, 8 and 15 bisected at the shared inputs through
100 ohm each, after a 0 and after a 1. CI runs mismatch samples 1 to 3 at tt, and
``make whole-trim`` the specification's 20 (run by hand on 21 December 2026).

.. image:: datasheet_offset.png

The plot shows each sample's threshold of slices 1, 8 and 15 less (k - 8) x 40 mV, at
code 0 before trim and at the fused code after it (the threshold after a decision of 0).
Before trim the sample sigma is 7.99 to 9.13 mV at tt, 7.23 to 7.47 mV at ss_cold and
10.41 to 11.93 mV at ff_hot, with single offsets up to 28.25 mV. After trim the largest
deviation is 2.12 mV at every corner. These are the trim bench's three slices, each with an
input pair of its own.

The staircase bench steps the whole quantizer through the sixteen code centres from -300
to +300 mV, four cycles each at 500 MS/s, and the plot below shows the code read
0.85 ns after each clock edge. At ss_cold the first reading after each step is not yet a
valid level, because the slice decides later than 0.85 ns there.

.. image:: datasheet_staircase.png

The plots are made by ``make datasheet-plots``, which reads a build folder
(``DATASHEET_BUILD``, by default ``build/signoff/vanflash/spec``) and writes the plots
named in ``PLOTS`` (offset, staircase and delay). The delay plot draws the clock-to-code
delay against overdrive of slices 1, 8 and 15 from the model bench's runs at tt, ss_cold
and ff_hot, and the script stops with the missing folder named when those runs are
absent.

.. image:: datasheet_delay.png

The delay plot was made from ``signoff sim signoff/vanflash.toml model --corner
tt,ss_cold,ff_hot`` on 21 December 2026 with the kick dummies at 1 um (not run again since
they were widened), with the extracted slices held on the whole
ladder, each corner at its own supply and temperature (ss_cold at -40 C, ff_hot at 85 C).
Each point is the slower of the rising and falling decision at code 0 after the opposite
decision, plus the clock tree's own delay from a run of the tree alone. The full codes and
ss_cold at 85 C, where the delay row finds its worst figure (1.1133 ns), are not in it. At
10 mV the model bench reads 0.56 ns at tt, 0.81 to 0.83 ns at ss_cold and 0.54 to 0.55 ns
at ff_hot.

Trim search
-----------

The search trims all fifteen slices at once. Its first step votes each slice at code 0
(sign 0, magnitude 0) and takes the majority as the sign. Each of the four following steps
sets one magnitude bit, from mag[3] down, and keeps it while the slice's vote still agrees
with the first vote. Every step spends one settling cycle and then counts seven decisions,
and four of seven decide the vote. The decision that the logic samples at a rising edge is
the one made at the edge before, since d is held for a whole cycle, so the settling cycle
also discards the last decision taken at the previous code.

.. list-table:: Trim timing at 500 MHz
   :header-rows: 1

   * - Interval
     - Cycles
     - Time
   * - settling after a code change
     - 1
     - 2 ns
   * - one vote (seven decisions)
     - 7
     - 14 ns
   * - one step
     - 8
     - 16 ns
   * - whole search, from the edge that registers trim_start to the edge that asserts trim_done
     - 40
     - 80 ns

trim_en rises after the first rising edge of clk at which trim_start is high, and falls
after the first rising edge at which it is low. Lowering trim_start at any time ends the
search, and the slices then take the fuse codes. While trim_start stays high after the
search, trim_done stays high and the found codes remain on sign and mag.

Tester procedure
----------------

The trim must run at 27 C and 1.2 V, because the threshold error is specified there and the
drift limit holds the code found there.

1. Power-up. Apply vdd, set vrefp and vrefn to 0.86 V and 0.54 V at the pins and start clk
   at 500 MHz. Hold trim_start low and the fuse inputs at code 0. The inputs vinp and vinn
   may stay at any level within the common-mode range, since trim mode disconnects them.
2. Reset. Hold rst_n low over at least one rising edge of clk and release it. The logic is
   then idle, trim_en is low and the fuse codes drive the slices.
3. Trim start. Wait two clock cycles for the mux gate rail, then raise trim_start. trim_en
   rises after the next rising edge and every slice sees its own tap pair.
4. Votes. The logic runs its five steps for 40 cycles without any action from the tester.
5. Done. Check that trim_done is high 44 cycles after trim_start rose, as the trim bench
   does. A search that has not ended by then has failed.
6. Readout. With trim_start still high, pulse readout_load once and then apply 75 pulses
   on readout_clk, taking readout_data after each rising edge in the order given below.
7. Fuse write. Program the 75 bits into the fuses, so that fuse_sign and fuse_mag carry
   the found codes.
8. Trim end. Lower trim_start. trim_en falls after the next rising edge and the slices
   run on the fuse codes.
9. Verification. Check each slice's threshold at the macro inputs against
   (k - 8) x 40 mV within the 4 mV limit, with the fused code in place and trim_en low.

The trim bench follows the same sequence in simulation, except that it reads the found
codes directly from sign and mag and drives the fuse inputs from sources. It fails when a
slice holds a code other than its fused code or when trim_en stays high after trim_start
has fallen.

Readout format
~~~~~~~~~~~~~~

readout_load and readout_clk come from the tester and need no relation to clk. The logic
samples both through two flip-flops on clk and uses readout_clk only as a strobe whose
rising edge it detects. readout_load must stay high for at least three clk cycles while
trim_done is asserted, and then low for at least three cycles before the first rising
edge of readout_clk. Each high and each low level of readout_clk must last at least five
clk cycles (10 ns at 500 MHz). A load while trim_done is low leaves the register as it
was. Every rising edge of readout_clk shifts the next bit onto readout_data within five
clk cycles, where it stays until the next rising edge. The first rising edge brings bit 1, so the tester takes each
bit before it raises readout_clk again. The 75 bits leave slice by slice, slice 1 first,
and within a slice the sign comes first and then mag[3] down to mag[0].

.. list-table::
   :header-rows: 1

   * - Bit
     - Content
   * - 5(k - 1) + 1
     - sign of slice k
   * - 5(k - 1) + 2 to 5(k - 1) + 5
     - mag[3] to mag[0] of slice k

For example, slice 1 at code +1 sends 1, 0, 0, 0, 1 as bits 1 to 5, and slice 15 at
code -14 sends 0, 1, 1, 1, 0 as bits 71 to 75.

Layout
------

The slice is drawn in Magic from the kit's device generators (``layout/slice.tcl``). It is
27.5 um wide and 115.3 um high (3156 um2), contains 97 devices and 16 ports, has no DRC
error and matches its schematic in LVS. Its extracted wiring totals 515 fF, of which dip
and din carry 20.3 and 20.4 fF. The input quad is common-centroid. The macro is planned as
a column of fifteen slices at their 27.5 um pitch beside the ladder, with the wiring of the
input lines, taps and clock estimated from that floorplan. The ladder, muxes and clock
tree stay schematic cells.

.. image:: slice_layout.png

Model for loop simulation
-------------------------

``model/vanflash_model.sv`` (module ``vanflash_model``) is a real-number SystemVerilog
model of the quantizer for loop simulations in Icarus 13 with ``-g2012``. It carries each
slice's offset, trim step, input-referred noise, memory, share of the other slices' kick
on the shared input pair and delay against overdrive, and the ladder's tap voltages.

.. list-table::
   :header-rows: 1
   :widths: 18 26 56

   * - Port
     - Type
     - Function
   * - vinp, vinn
     - input real (V)
     - signal pair at the macro pins
   * - clk
     - input logic
     - sample clock, every slice decides at the rising edge
   * - trim_en
     - input logic
     - trim mode, each slice sees its own tap pair at both inputs and the half unit is added
   * - sign
     - input logic [15:1]
     - trim sign of each slice
   * - mag
     - input logic [15:1][3:0]
     - trim magnitude of each slice
   * - d, db
     - output logic [15:1]
     - thermometer code and complement, held for a whole cycle

The parameters are read at time 0 from the file named by ``+model_parameters=PATH``, one
``name value`` pair a line, with ``#`` starting a comment. The model bench measures them at
a corner from block runs (the ladder alone, slices 1, 8 and 15 held on the whole ladder,
each of those slices sharing an input pair with the other fourteen slices on their own tap
pairs, and the clock tree alone; the
slices between are interpolated in their distance from the centre) and writes the file
into its run folder, so a loop simulation at that corner takes the file from there. A
missing file, a missing or unknown name or a value that is not a number ends the run with
``$fatal``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Name
     - Meaning
   * - vrefp_source_v, vrefn_source_v
     - ladder end sources (V)
   * - end_ohm
     - source resistance at each end (ohm)
   * - segment_ohm_1 .. segment_ohm_16
     - ladder segments, segment j between taps j - 1 and j, tap 0 at the vrefn end (ohm)
   * - offset_mv_k
     - threshold of slice k at code 0 less its tap difference (mV)
   * - step_mv_k
     - threshold shift per unit of signed code, signed as the transistors show it (mV)
   * - noise_mv_k
     - input-referred rms noise (mV)
   * - memory_mv_k
     - threshold after a decision of 1 less that after a 0 (mV)
   * - share_mv_k
     - threshold shift from the other fourteen slices' kick on the shared input pair, in
       normal mode only (mV)
   * - overdrive_mv_1 .. overdrive_mv_5
     - overdrives of the delay table (mV)
   * - delay_ns_k_i
     - clock edge to d or db of slice k at overdrive i (ns)

In normal mode slice k decides on vinp - vinn against its tap difference plus
offset_mv_k, the signed code times step_mv_k, memory_mv_k after a decision of 1,
share_mv_k and noise. While trim_en is high its input is its own tap difference, and half of step_mv_k
is added against the direction of the sign, as the trim array does. Noise is drawn with
``$dist_normal`` once per decision and slice, from the seed given by ``+model_seed=N``
(1 by default), so the same seed gives the same noise.

After time 0 the per-slice parameters sit in real arrays indexed 1 to 15
(``offset_mv``, ``step_mv``, ``noise_mv``, ``memory_mv`` and ``share_mv``). A testbench may overwrite
them by hierarchical reference once time has advanced, and the model uses the new values
from the next clock edge. This is how a mismatch sample or a planted offset is set in a
loop simulation.

.. code-block:: systemverilog

   vanflash_model quantizer (
       .vinp(loop_p), .vinn(loop_n), .clk(clk), .trim_en(trim_en),
       .sign(sign), .mag(mag), .d(d), .db(db));

   initial begin
       #1 quantizer.offset_mv[8] = 3.0;
   end

::

   iverilog -g2012 -o loop.vvp model/vanflash_model.sv loop_tb.sv
   vvp loop.vvp +model_parameters=PATH +model_seed=7

Note that vvp exits with status 0 after ``$finish`` even when a check has printed a
failure, so a self-checking testbench must end with ``$fatal(1, ...)`` on failure.
