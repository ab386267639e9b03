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

A slice is the comparator, its trim array and its latch (`spice/slice.spice`); the macro is
`spice/vanflash.spice`. The leaf cells are xschem schematics in `xschem/`, and the trim search is
`rtl/trim_search.sv`.

## Results

All figures are from the schematic, with estimated wire loads. Unless a row says otherwise,
they come from `signoff run signoff/vanflash.toml` in a CI run on a clean clone on 20 December
2026, which ended in SIGNOFF OPEN. Figures marked by hand come from the make targets below,
run on the same day.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| Clock pin to code at 10 mV, 500 MHz | at most 0.85 ns | 0.535 ns | tt, 85 C | met at tt and ff_hot |
| | | no value | ss_cold | open: slice 1 takes the wrong level |
| Input-referred noise (estimate from .noise) | at most 1.5 mV rms | 1.505 mV rms | ss_cold, 85 C | open |
| Threshold error after trim, 20 samples | at most 4 mV | 2.69 mV | tt, sample 16 | met |
| Drift, 20 samples | at most 7 mV | 14.1 mV | tt, sample 6 | open, 10 of 20 samples over |
| Drift without mismatch | at most 7 mV | 7.88 mV | ss_cold | open |
| Trim range, 20 samples | at least 20 mV | 27.4 mV | tt, sample 3 | met |
| Trim range without mismatch | at least 20 mV | 22.9 mV | ss_cold | met |
| Trim cover, 20 samples | at least 0 mV | 7.56 mV | tt, sample 7 | met |
| Staircase, wrong codes | 0 | 7 | ss_cold | open, met at tt and ff_hot |
| Conversion, wrong codes | 0 | 0 | tt | met |
| Power at 500 MS/s | at most 6.5 mW | 3.76 mW | tt | met |
| Input error at a rising edge (design review R4) | 1 mV budget | 0.55 mV | tt | met |
| | | 7.8 mV | ss_cold, by hand | open |
| Ladder span error (design review R1) | at most 0.5 mV | 0.469 mV | ff_hot | met |
| Normal-mode shift beyond half a step (design review R3) | 1 mV budget | 2.1 mV | tt, slice 15, by hand | open |
| Noise at the centre slice (stretch) | at most 0.8 mV rms | 1.10 mV rms | tt | missed |
| Clock pin to code at 700 MHz (stretch) | at most 0.55 ns | 0.521 ns | tt | met |

The model, its agreement row and DNL, the logic bench, the reset test and the flow rows are
not built yet. These, the open rows above, the slice layout, the trim readout and the four
planted faults stand in `signoff/pending`, and the causes found so far are in
`doc/design_notes.rst`.

## Getting started

On a machine with the tools below:

    make          # netlists every schematic, builds the cosimulation library, converts at typical
    make test     # the unit tests of the measurements, then signoff run on signoff/vanflash.toml

`make kickback` bisects slices 1, 8 and 15 of the whole quantizer after trim (design review
R3), and `make conversion-ss-cold` runs the conversion bench at ss_cold (R4). Neither is part of
CI.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off command: it runs the benches at every corner and judges each figure against the specification's limits |
| xschem | netlisting the leaf cells |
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

The first whole CI run after the clock tree was sized for its loads took 15.0 minutes on 8
cores and 90 core-minutes in all (user and system time of `.ci/run`). The CPU time of each
bench was sampled from its ngspice processes every 5 s, so each run may be short by up to
5 s.

| Bench | Runs | Core-minutes, plan | Core-minutes, CI run |
|---|---|---|---|
| delay | 7 | 4 | 26.1 |
| noise | 7 | 5 | 3.2 |
| trim | 22 | 80 | 40.2 |
| staircase | 3 | 16 | 14.0 |
| conversion | 1 | 5 | 4.0 |
| ladder | 3 | | below 0.1 |
| build and unit tests | | | about 2.5 |
| model, logic and flow, layout checks and faults | | 30 | not built yet |
| total | | about 140 | 90 |

The delay bench costs six times its plan, because it bisects every slice's threshold at
each code and rate before it measures, at reltol 1e-4. The trim bench runs 22 times and not
60, because the sampled rows draw their mismatch samples at tt only, and the other two
process corners run once each without mismatch.
