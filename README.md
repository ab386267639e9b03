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

The CPU time of each bench was measured on 20 December 2026 with `time` around `signoff sim
signoff/vanflash.toml BENCH --corner C -j 1`, or around the trim bench's own command for
one mismatch sample. Up to seven simulations shared the machine's eight cores during these
runs, so the times are likely higher than on an idle machine. A figure marked "not run" was
not measured in this round.

| Bench | Runs at tt, ss_cold, ff_hot | CPU minutes a run at tt, ss_cold, ff_hot | Core-minutes a CI run |
|---|---|---|---|
| delay | 3, 2, 2 | 2.2, not run, not run | about 15 at the tt rate |
| noise | 3, 2, 2 | not run | 3.2 in the first CI run |
| trim | 20, 20, 20 | 4.6, not run, 4.4 (sample 1 each) | about 270 |
| staircase | 1, 1, 1 | 8.5, 8.6, 9.0 | 26.1 |
| conversion | 1, 1, 0 | not run, 9.3, none | about 19 |
| ladder | 1, 1, 1 | below 0.1 in the first CI run | below 0.3 |
| kickback | 1, 1, 1 | 25.1, 23.3, not run | about 72 |
| total | | | about 405 |

Where a corner was not run, its total takes the rate of the corners that were.

A whole CI run holds about 405 core-minutes of schematic benches at these rates,
against the 120 core-minutes that the macro's schematic run may take once the drawn slice
is added. The trim bench is two thirds of it. KLU took 5 to 12 % off the trim and
staircase benches and nothing off the delay bench, whose circuit is smaller. The kickback
bench now runs with gear integration, which costs more than trapezoidal integration at tt
but finishes at ss_cold, where trapezoidal integration stopped after 39 minutes.
