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
schematics in `xschem/`, and the trim search is `rtl/trim_search.sv`.

## Results

Every figure below comes from the run named beside it. "Extracted" means the drawn slice's
extracted netlist in all fifteen places, with the macro's wires, wells and clock tree as
estimated loads in `spice/vanflash.spice`. The noise bench holds dip and din by sources, so it
simulates the comparator, trim array and latch schematics with the drawn slice's extracted
wiring per net lumped to ground. CI means `signoff run` in a CI run on a clean clone on
20 December 2026 (`.ci/run`). That run ended in SIGNOFF OPEN for the slice and SIGNOFF FAIL
for the macro, because the power row and a stale pending row were not yet listed right; the
pending list was then corrected, and no whole run has been made since. Rows not met stand in
`signoff/pending` with their attempts, and the design notes hold the causes.

| Row | Limit | Worst figure | View | Run | Status |
|---|---|---|---|---|---|
| Clock pin to code at 10 mV, 500 MHz | at most 0.85 ns | 1.2976 ns (ss_cold, 85 C) | extracted | CI | open, met at tt (0.772 ns) and ff_hot (0.656 ns) |
| Hold of the latched code | 0 cycles | 0 cycles (every corner) | extracted | CI | met |
| Input-referred noise (estimate from .noise) | at most 1.5 mV rms | 0.9611 mV rms (ss_cold, 85 C) | schematic with extracted wiring | CI | met |
| First-stage gain at take-over, slice 8 | at least 3 V/V | 5.117 V/V (ss_cold, 85 C) | schematic with extracted wiring | CI | met |
| First-stage gain at take-over, slices 1 and 15 | at least 2.5 V/V | 3.652 V/V (ss_cold, 85 C) | schematic with extracted wiring | CI | met |
| Threshold error after trim, 20 samples | at most 4 mV | 2.688 mV (ff_hot, sample 12) | extracted | CI | met |
| Drift, 20 samples | at most 7 mV | 5.156 mV (ff_hot, sample 15) | extracted | CI | met |
| Trim range, 20 samples | at least 20 mV | 22.75 mV (ss_cold, sample 6) | extracted | CI | met |
| Trim cover, 20 samples | at least 0 mV | 15.5 mV (ss_cold, sample 20) | extracted | CI | met |
| Untrimmed offset sigma, slice 8, 20 samples | at most 5 mV | 8.442131 mV (ff_hot, sigma of 20 samples) | extracted | CI | open |
| Untrimmed offset sigma, slice 1 | at most 5 mV | 9.968701 mV (ff_hot, sigma of 20 samples) | extracted | CI | open |
| Untrimmed offset sigma, slice 15 | at most 5 mV | 7.368262 mV (ff_hot, sigma of 20 samples) | extracted | CI | open |
| Staircase, wrong codes | 0 | 15 codes (ss_cold) | extracted | CI | open, met at tt and ff_hot |
| Conversion, wrong codes | 0 | 0 codes (tt) | extracted | CI | met |
| Power at 500 MS/s | at most 6.5 mW | 7.6673 mW (tt) | extracted | CI | open (5.60 mW on the schematic) |
| Input error at a rising edge (design review R4) | at most 1 mV | 2.197 mV (ss_cold) | extracted | CI | open, 1.088 mV at tt |
| Normal-mode shift against the three-slice bench (R3) | at most 1 mV | 3.562 mV (ff_hot) | extracted | CI | open |
| Normal-mode threshold error after trim (R3) | at most 1 mV | 5.437 mV (ff_hot) | extracted | CI | open |
| Outer thresholds at code 0 against +-280 mV (V8) | at most 2 mV | 2.281 mV (ss_cold) | extracted | CI | open |
| Outer thresholds in the delay bench (V8) | at most 2 mV | 1.875 mV (ss_cold, -40 C) | extracted | CI | met |
| Gate boost, three slices and whole quantizer | at most 1.65 V | 1.6015 V (ss_cold, sample 18) | extracted | CI | met |
| Ladder span error (R1) | at most 0.5 mV | 0.4686514 mV (ff_hot) | schematic (ladder alone) | CI | met |
| Noise at the centre slice (stretch) | at most 0.8 mV rms | 0.7377 mV rms (tt) | schematic with extracted wiring | CI | met |
| Clock pin to code at 700 MHz (stretch) | at most 0.55 ns | 0.6711 ns (tt) | extracted | CI | missed |

The model, its agreement row and DNL, the logic bench, the reset test and the flow rows are
not built yet, and stand in `signoff/pending` with the trim readout and two planted faults.

The drawn slice (`signoff/slice.toml`, CI run above):

| Item | Figure |
|---|---|
| size | 27.5 um by 102.4 um (2817 um2) |
| DRC, LVS | 0 errors; match, 97 devices and 16 ports |
| extracted wiring | 525 fF in all; dip and din 22.6 and 22.5 fF, outp and outn 19.5 fF, clk and clkb 17.2 and 16.6 fF |
| slice delay from clk at 10 mV, limit 0.65 ns | 0.641 ns at tt, 0.559 ns at ff_hot, 0.956 ns at ss_cold and 85 C (open) |
| planted faults | a quad finger on the wrong drain fails LVS (caught); the latch tail at a tenth moves the delay row to 2 ns, not counted while the row is open |

![slice layout](doc/slice_layout.png)

## Getting started

On a machine with the tools below:

    make          # netlists every schematic, draws the slice, builds the cosimulation library, converts at typical
    make test     # the unit tests, then signoff run on signoff/slice.toml and signoff/vanflash.toml

`make kickback` runs the whole-quantizer trim bench at tt (design review R3),
`make conversion-ss-cold` the conversion bench at ss_cold (R4), `make layout-plot` redraws the
slice's picture, and `make crossed` runs each block's shortest bench at the crossed corners of
`corners/crossed.toml`. None of these is part of CI.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off command: it runs the benches at every corner and judges each figure against the specification's limits |
| xschem | netlisting the leaf cells |
| Magic 8.3 with the kit's PCells | drawing the slice (`layout/slice.tcl`); signoff extracts it |
| KLayout's Python module | the rppd marker that Magic leaves out of the GDS (`layout/extblock.py`), and the slice's picture |
| ngspice 45 with the IHP SG13G2 models | every simulation |
| Verilator (through `ngspice vlnggen`) | the trim search inside ngspice's d_cosim |
| Tcl 8.6 with tcltest | benches, measurements and their tests |

The project needs `signoff`. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the list of open items,
`signoff/pending`, which `make test` prints.

The d_cosim shim of ngspice 45 handles ports of up to 32 bits, so the cosimulation wrapper
(`rtl/trim_search_cosim.sv`) carries the fuse and code buses as three words of five slices
each, and the Makefile checks the order of the generated port list.

## CI cost

The whole `.ci/run` on a clean clone on this machine (8 cores) took 84 minutes and
519 core-minutes (user and system time of the run), against the 200 core-minute budget,
so the cost stands in `signoff/pending`. The CPU time of the costly benches was taken with
`time` around `signoff sim signoff/vanflash.toml BENCH --corner C` on the extracted slice,
with up to ten simulations sharing the eight cores:

| Bench | Runs at tt, ss_cold, ff_hot | Core-minutes a run | Core-minutes a CI run |
|---|---|---|---|
| trim | 20, 20, 20 | 5.1 at ss_cold and at ff_hot | about 310 |
| kickback | 1, 1, 1 | 27.7 at tt, 26.6 at ss_cold | about 80 |
| delay | 3, 2, 2 | 3.5 at tt, on the drawing before the trim capacitors were widened | about 25 |
| staircase, conversion, noise, ladder | 3, 2, 7, 3 | not timed one by one | about 50 |
| slice configuration with its two faults | | | about 17 |

The trim bench holds slices 1, 8 and 15 with the whole ladder, runs the trim search through
the cosimulated logic (about 2 minutes a sample, since the event-driven elements double the
time points) and then bisects each slice's threshold at its found code, at code zero, at both
full codes and at the four supply and temperature ends (about 3.5 minutes). Bisections that
confirm a window's edges only when a result lands on one would save about a fifth of the
second part. Neither the samples nor the corners can be cut, since the locked rows name them.
