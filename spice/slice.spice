* comparator slice: comparator, trim array and SR latch, the cell that is drawn
.subckt slice inp inn refp refn clk clkb sign mag0 mag1 mag2 mag3 trim_en d db vdd vss
xcomparator inp inn refp refn clk clkb dip din outp outn vdd vss comparator
xtrim dip din sign mag0 mag1 mag2 mag3 trim_en vdd vss trim_array
xlatch outp outn d db vdd vss sr_latch

* estimated wiring until the slice is drawn, 0.1 fF/um
* dip and din: 20 um in the comparator, 15 um through the trim array, 10 um to it
xwire_dip dip vss cparasitic C=4.5f
xwire_din din vss cparasitic C=4.5f
* outp and outn: 10 um in the comparator, 8 um to the latch
xwire_outp outp vss cparasitic C=1.8f
xwire_outn outn vss cparasitic C=1.8f
* inputs and clocks inside the cell
xwire_inp inp vss cparasitic C=1f
xwire_inn inn vss cparasitic C=1f
xwire_refp refp vss cparasitic C=1f
xwire_refn refn vss cparasitic C=1f
xwire_clk clk vss cparasitic C=2f
xwire_clkb clkb vss cparasitic C=2f
.ends slice
