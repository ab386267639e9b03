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

RESULTS_TABLE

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

CI_COST_TABLE
