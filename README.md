# vanflash

vanflash is a 4-bit flash quantizer hard macro with production offset trim, for the direct
delta-sigma receiver of a sub-GHz radio on IHP SG13G2. Fifteen double-tail comparators with
differential-difference inputs compare the input pair against the symmetric tap pairs of one
rppd ladder, so slice k trips at (k - 8) x 40 mV. Each slice trims its offset with switched MOS
capacitors on its first-stage outputs and holds its thermometer bit for a whole cycle in an SR
latch that drives the feedback DAC switch gates. In trim mode a mux ties every slice's signal
inputs to its own tap pair, and a five-step successive approximation in SystemVerilog finds each
slice's code by majority vote. The macro uses sg13_lv devices only, at 1.08 to 1.32 V and -40 to
85 C.

## Block diagram

```
 vrefp --[5 ohm]--+-- ladder: 16 x rppd, cap_cmim at t1..t15 --+-- [5 ohm]-- vrefn
                                      | t_k, t_16-k
 vinp, vinn --[100 ohm]--> trim_mux[k] --> comparator[k] --> sr_latch[k] --> d[k], db[k]
                              ^               dip, din ^ clk[k], clkb[k]
 trim_en ---------------------+                  |     |
 sign[k], mag[k][3:0] ----------------> trim_array[k]  clock_tree <-- clk --[100 ohm]

 trim_search (SystemVerilog): d[15:1] in trim mode -> trial codes; fuse codes otherwise
```

A slice is the comparator, its trim array and its latch (`xschem/slice.sch`). It is drawn in
Magic by `layout/slice.tcl`, and every macro bench but the noise bench simulates its extracted
netlist in all fifteen places. The macro is `spice/vanflash.spice`. The leaf cells are xschem
schematics in `xschem/`, and the trim search with its serial readout is `rtl/trim_search.sv`.
The real-number model for loop simulations is `model/vanflash_model.sv`, and the datasheet,
with the tester procedure and the readout format, is `doc/datasheet.rst`.

## Results

Every figure below comes from the run named beside it. "Extracted" means the drawn slice's
extracted netlist in all fifteen places, with the macro's wires, wells and clock tree as
estimated loads in `spice/vanflash.spice`. The noise bench holds dip and din by sources, so it
simulates the comparator, trim array and latch schematics with the drawn slice's extracted
wiring per net lumped to ground. CI means `signoff run` in the CI run on a clean clone of
4fa1f0a on 21 December 2026 (`.ci/run`), with the kick dummies at 1.35 um. It ended in
SIGNOFF OPEN for the slice and SIGNOFF FAIL for the macro, because the model row read 3.5 mV
against 2 mV; the model bench now takes each slice's share of the kick from all fourteen
other slices on its input pair (design notes, Model), and the model and DNL rows give the
figures of the CI run of b522c9a, which ended in SIGNOFF OPEN for both with every other
figure the same. Rows not met stand in
`signoff/pending` with their attempts, and the design notes hold the causes. signoff's own
tables (`spec/table.md`, `spec/values.csv`) label the macro's figures "schematic" although
its runs simulate the extracted slice, so the view is given here row by row.

| Row | Limit | Worst figure | View | Run | Status |
|---|---|---|---|---|---|
| Clock pin to code at 10 mV, 500 MHz | at most 0.85 ns | 1.1133 ns (ss_cold, 85 C) | extracted | CI | open, met at tt (0.7114 ns) and ff_hot (0.6017 ns) |
| Hold of the latched code | 0 cycles | 0 cycles (every corner) | extracted | CI | met |
| Input-referred noise (estimate from .noise) | at most 1.5 mV rms | 1.0156 mV rms (ss_cold, 85 C) | schematic with extracted wiring | CI | met |
| First-stage gain at take-over, slice 8 | at least 3 V/V | 3.603 V/V (ss_cold, -40 C) | schematic with extracted wiring | CI | met |
| First-stage gain at take-over, slices 1 and 15 | at least 2.5 V/V | 3.119 V/V (ss_cold, -40 C) | schematic with extracted wiring | CI | met |
| Threshold error after trim, trim bench's three slices, 20 samples | at most 4 mV | 2.375 mV (tt, sample 10) | extracted | CI | met |
| Threshold error after trim at the whole quantizer's shared inputs, samples 1 to 3 | at most 4 mV | 3.125 mV (tt, sample 3) | extracted | CI | met |
| The same over the specification's 20 samples (`make whole-trim`) | at most 4 mV | 3.625 mV (tt, sample 4) | extracted | signoff sim | met, 20 values from 0.875 to 3.625 mV |
| Drift, 20 samples | at most 7 mV | 7.656 mV (tt and ff_hot, sample 11) | extracted | CI | open, met at ss_cold (5.906 mV) |
| Trim range, 20 samples | at least 20 mV | 26.5 mV (ss_cold, sample 11) | extracted | CI | met |
| Trim cover, 20 samples | at least 0 mV | 15.25 mV (ss_cold, sample 7) | extracted | CI | met |
| Untrimmed offset sigma, slice 8, 20 samples | at most 5 mV | 11.93 mV (ff_hot) | extracted | CI | open |
| Untrimmed offset sigma, slice 1 | at most 5 mV | 10.41 mV (ff_hot) | extracted | CI | open |
| Untrimmed offset sigma, slice 15 | at most 5 mV | 11.40 mV (ff_hot) | extracted | CI | open |
| Staircase, wrong codes | 0 | 15 codes (ss_cold) | extracted | CI | open, met at tt and ff_hot |
| Conversion, wrong codes | 0 | 0 codes (tt) | extracted | CI | met |
| Power at 500 MS/s | at most 6.5 mW | 7.3391 mW (tt) | extracted | CI | open (7.667 mW on the first drawing) |
| Input error at a rising edge (design review R4) | at most 1 mV | 2.54 mV (ss_cold) | extracted | CI | open, 1.238 mV at tt |
| Normal-mode shift against the three-slice bench (R3) | at most 1 mV | 3.5 mV (ff_hot) | extracted | CI | open, met at tt and ss_cold (1.0 mV) |
| Normal-mode threshold error after trim (R3) | at most 1 mV | 5.625 mV (ff_hot) | extracted | CI | open, 2.25 mV at tt and 1.875 mV at ss_cold (0.875 mV there with the kick dummies at 1 um) |
| Outer thresholds at code 0 against +-280 mV (V8) | at most 2 mV | 2.125 mV (ff_hot) | extracted | CI | open, met at tt (1.5 mV) and ss_cold (1.875 mV) |
| Outer thresholds in the delay bench (V8) | at most 2 mV | 2.375 mV (ff_hot, 85 C) | extracted | CI | open, met at tt (1.625 mV), ss_cold (1.875 mV) and ff_hot at -40 C (1.875 mV) |
| Gate boost, three slices and whole quantizer | at most 1.65 V | 1.6128 V (ff_hot, staircase) | extracted | CI | met |
| Ladder span error (R1) | at most 0.5 mV | 0.4687 mV (ff_hot) | schematic (ladder alone) | CI | met |
| Noise at the centre slice (stretch) | at most 0.8 mV rms | 0.8031 mV rms (tt) | schematic with extracted wiring | CI | missed |
| Clock pin to code at 700 MHz (stretch) | at most 0.55 ns | 0.6072 ns (tt) | extracted | CI | missed |

| Row | Limit | Figure | View | Run | Status |
|---|---|---|---|---|---|
| Model thresholds against the whole quantizer, slices 1, 8 and 15 | at most 2 mV | 1.25 mV (tt) | model against extracted | CI of b522c9a | met (3.5 mV in the CI run of 4fa1f0a, before the share was taken from fourteen slices) |
| DNL after trim over 200 mismatch draws (stretch) | reported | 0.0875 LSB (tt) | model | CI | reported |
| Logic bench failures (R2, R6, R7, fuse passthrough) | 0 checks | 0 | model with the RTL | CI | met, with one listed miss (below) |
| Unknown outputs after reset | 0 | 0 | RTL | CI | met |
| Route violations, stock flow | 0 markers | 0 | routed | CI | met |
| Setup slack, slow and fast Liberty with a 5% derate | at least 0 ns | +0.110 ns (slow) | routed | CI | met |
| Hold slack, slow and fast Liberty with a 5% derate | at least 0 ns | +0.122 ns (fast) | routed | CI | met |

The model bench takes every parameter of the model from block runs at the corner and
compares the model's thresholds with the whole quantizer's in transistors. Run at the other
two corners by hand (`signoff sim`) with the kick dummies at 1 um and the share taken from
four aggressor slices, it read 2.0 mV at ss_cold and 1.0 mV at ff_hot, and a DNL of 0.163
and 0.131 LSB; it has not been run there since. The whole-trim bench runs samples 1 to 3 in
CI; over the specification's 20 samples (`make whole-trim`, 21 December) it read 0.875 to 3.625 mV, at most at sample 4, against 4 mV. The logic bench judges the vote under 1.0272 mV rms of noise by
its own transition, 0.483 mV against 0.5 mV. The spread of the trimmed threshold over the
same noise, 0.942 mV rms against the same 0.5 mV, is printed as a listed miss and stands in
`signoff/pending` (design notes, Trim logic). The planted tap pair at three quarters of the
signal pair's width gives 53 wrong codes in the conversion row at tt and moves the model's
outer thresholds to -202.6 and +200.9 mV, and the vote decided one vote short gives two
failures in the logic bench. CI counts both as caught.

The drawn slice (`signoff/slice.toml`, CI run above):

| Item | Figure |
|---|---|
| size | 27.5 um by 115.3 um (3156 um2) |
| DRC, LVS | 0 errors; match, 97 devices and 16 ports |
| extracted wiring | 515 fF in all; dip and din 20.3 and 20.4 fF, outp and outn 15.2 and 14.6 fF, clk and clkb 9.3 and 20.0 fF |
| slice delay from clk at 10 mV, limit 0.65 ns | 0.5802 ns at tt, 0.5032 ns at ff_hot, 0.8884 ns at ss_cold and 85 C (open) |
| planted faults | a quad finger on the wrong drain fails LVS (caught); the latch tail at a tenth moves the delay row to 1.057 ns at ss_cold and 85 C, four of six figures over the limit against two without it, not counted while the row is open |

![slice layout](doc/slice_layout.png)

`signoff run signoff/slice.toml --release` was tried once, on a clean clone of 951fb27. Its
last line was `SIGNOFF FAIL slice (not signed off): 4 passed; failed: spec, faults; not
applicable: lef, rebuilt, goals`, because the slice delay row and its fault are open. The
macro's release run was not made, since it costs a whole CI run and its open rows would fail
it in the same way.

## Getting started

On a machine with the tools below:

    make          # netlists every schematic, draws the slice, builds the cosimulation library, converts at typical
    make test     # the unit tests, then signoff run on signoff/slice.toml and signoff/vanflash.toml

`make kickback` runs the whole-quantizer trim bench at tt (design review R3), `make
whole-trim` the whole quantizer's threshold error after its own search over the
specification's 20 samples at tt,
`make conversion-ss-cold` the conversion bench at ss_cold (R4), `make layout-plot` redraws the
slice's picture, and `make crossed` runs each block's shortest bench at the crossed corners of
`corners/crossed.toml`. `make model`, `make logic` and `make flow` run the model, logic and
flow benches alone, and `make datasheet-plots DATASHEET_BUILD=DIR` redraws the datasheet's
curves from a build folder (ImageMagick, outside CI). None of these is part of CI.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off command: it runs the benches at every corner and judges each figure against the specification's limits |
| xschem | netlisting the leaf cells |
| Magic 8.3 with the kit's PCells | drawing the slice (`layout/slice.tcl`); signoff extracts it |
| KLayout's Python module | the rppd marker that Magic leaves out of the GDS (`layout/extblock.py`), and the slice's picture |
| ngspice 45 with the IHP SG13G2 models | every simulation |
| Verilator (through `ngspice vlnggen`) | the trim search inside ngspice's d_cosim |
| Icarus Verilog 13 | the model, the logic bench and the reset test |
| OpenROAD-flow-scripts with Yosys (read_slang) and OpenROAD | the trim search through the kit's stock flow (`flow/`) |
| ImageMagick | the datasheet's plots, outside CI |
| Tcl 8.6 with tcltest | benches, measurements and their tests |

The project needs `signoff`. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the list of open items,
`signoff/pending`, which `make test` prints.

The d_cosim shim of ngspice 45 handles ports of up to 32 bits, so the cosimulation wrapper
(`rtl/trim_search_cosim.sv`) carries the fuse and code buses as three words of five slices
each, and the Makefile checks the order of the generated port list.

## CI cost

The whole `.ci/run` on a clean clone of b522c9a on this machine (8 cores) on 21 December 2026,
alone on the machine, took 35 minutes and 221 core-minutes (user and system time of the
run), against the 200 core-minute budget, so the cost stands in `signoff/pending`. It ended
in SIGNOFF OPEN for the slice and the macro, with the model row at 1.25 mV; every other
figure equalled that of the run of 4fa1f0a, which shared the machine with a 20-sample
whole-trim run of three simulations and took 70 minutes and 359 core-minutes. The run of
47f5f9b in an earlier session, without the whole-trim bench, took 516 core-minutes, read the
same way. The table gives each bench's time from its run folders (the time from a run's first
file to its last, eight runs sharing the cores), from the run of 47f5f9b unless a row says
otherwise:

| Bench | Runs at tt, ss_cold, ff_hot | Minutes a run | Minutes a CI run |
|---|---|---|---|
| trim | 20, 20, 20 | 3.6 to 8.1 | 311 |
| kickback | 1, 1, 1 | 22 to 25 (17 to 19 in the run of 4fa1f0a) | 69 |
| whole_trim (run of 4fa1f0a) | 3 samples, 0, 0 | 14 to 15 | 44 |
| staircase | 1, 1, 1 | about 9.5 | 28 |
| delay | 3, 2, 2 | 2 to 5 | 27 |
| conversion | 1, 1, 0 | about 10 | 20 |
| model | 1, 0, 0 | 15 | 15 |
| flow (two cores) | 1 | 7.2 | about 14 |
| noise | 3, 2, 2 | about 1 | 7 |
| logic | 1 | 4.5 | 4.5 |
| ladder | 1, 1, 1 | under 0.1 | 0 |
| faults tap_pair (conversion at tt) and vote_short (logic) | | 8.8 and 4.8 | 14 |
| slice configuration, its bench and two faults | | | about 17 |

The trim bench holds slices 1, 8 and 15 with the whole ladder, runs the trim search through
the cosimulated logic (about a minute and a half a sample at tt, since the event-driven
elements double the time points) and then bisects each slice's threshold at its found code,
at code zero, at both full codes and at the four supply and temperature ends. A bisection
now probes the ends of its window only when it closes on one, which took a tt sample from
129 to 102 cycles. The time goes into device evaluation, about 6 ms a Newton iteration for
the three extracted slices, and looser tolerances traded time points for iterations without
a saving (design notes, Benches). Neither the samples nor the corners can be cut, since the
locked rows name them.
